from pathlib import Path

import pytest
from conftest import primitives_limit, run_with_standin
import klayout.db as db

from lavtrimcells import schematic
from lavtrimcells.cells import common, primitives
from lavtrimcells.layout import channel, mim, route, tech

ROOT = Path(__file__).resolve().parents[1]

needs_magic = pytest.mark.usefixtures("magic_installed")
needs_ngspice = pytest.mark.usefixtures("ngspice_installed")

C_INT = {"a": ("vintp", "vintn", 12), "b": ("vintn", "vintp", 12)}
C_INT_SIDE = 28.7


@pytest.fixture(scope="module", autouse=True)
def device_cache(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        folder = tmp_path_factory.mktemp("devices")
        patch.setenv("LAVTRIMCELLS_CACHE", str(folder))
        yield folder


def centroid(layout_plan, label):
    places = [(row, column) for row, labels in enumerate(layout_plan) for column, item in enumerate(labels)
              if item == label]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


def distance(position, grid):
    return (2 * position[0] - grid[0] + 1) ** 2 + (2 * position[1] - grid[1] + 1) ** 2


# plan

CASES = [
    ({"a": 12, "b": 12}, (5, 5)),
    ({"a": 2, "b": 2}, (2, 2)),
    ({"a": 4, "b": 4}, (3, 3)),
    ({"a": 1, "b": 4, "c": 4}, (3, 3)),
    ({"a": 3, "b": 2}, (3, 3)),
    ({"a": 6, "b": 4}, (2, 5)),
    ({"a": 8, "b": 8}, (4, 4)),
    ({"a": 2, "b": 6, "c": 8}, (4, 4)),
    ({"a": 5, "b": 10}, (3, 5)),
    ({"a": 2, "b": 2}, (3, 4)),
    ({"a": 7}, (3, 3)),
]


@pytest.mark.parametrize("counts, grid", CASES)
def test_plan_is_point_symmetric(counts, grid):
    layout_plan = mim.plan(counts, grid)
    rows, columns = grid
    assert len(layout_plan) == rows and all(len(labels) == columns for labels in layout_plan)
    for row in range(rows):
        for column in range(columns):
            assert layout_plan[row][column] == layout_plan[rows - 1 - row][columns - 1 - column]


@pytest.mark.parametrize("counts, grid", CASES)
def test_plan_puts_every_centroid_at_the_centre(counts, grid):
    layout_plan = mim.plan(counts, grid)
    for label, count in counts.items():
        assert sum(labels.count(label) for labels in layout_plan) == count
        assert centroid(layout_plan, label) == ((grid[0] - 1) / 2, (grid[1] - 1) / 2)


@pytest.mark.parametrize("counts, grid", CASES)
def test_plan_leaves_the_outermost_positions_unused(counts, grid):
    layout_plan = mim.plan(counts, grid)
    centre = ((grid[0] - 1) // 2, (grid[1] - 1) // 2) if grid[0] * grid[1] % 2 else None
    used = [distance((row, column), grid) for row, labels in enumerate(layout_plan)
            for column, label in enumerate(labels) if label is not None]
    unused = [distance((row, column), grid) for row, labels in enumerate(layout_plan)
              for column, label in enumerate(labels) if label is None and (row, column) != centre]
    if unused:
        assert max(used) <= min(unused)


@pytest.mark.parametrize("counts, grid, label", [
    ({"a": 1, "b": 4, "c": 4}, (3, 3), "a"),
    ({"a": 3, "b": 2}, (3, 3), "a"),
    ({"a": 4, "b": 5}, (3, 3), "b"),
    ({"a": 2, "b": 9}, (3, 5), "b"),
])
def test_an_odd_count_takes_the_centre(counts, grid, label):
    layout_plan = mim.plan(counts, grid)
    assert layout_plan[(grid[0] - 1) // 2][(grid[1] - 1) // 2] == label


def test_an_odd_grid_with_even_counts_leaves_the_centre_a_dummy():
    assert mim.plan({"a": 12, "b": 12}, (5, 5))[2][2] is None


def test_the_integrating_capacitor_plan_alternates_its_labels():
    layout_plan = mim.plan({"a": 12, "b": 12}, (5, 5))
    for row in range(5):
        for column in range(5):
            for other_row, other_column in ((row + 1, column), (row, column + 1)):
                if other_row < 5 and other_column < 5 and layout_plan[row][column] is not None:
                    assert layout_plan[row][column] != layout_plan[other_row][other_column]


@pytest.mark.parametrize("counts, grid", [({"a": 4, "b": 2}, (3, 3)), ({"b": 2, "a": 4}, (3, 3)),
                                          ({"a": 6, "b": 6, "c": 2}, (4, 4)), ({"c": 2, "b": 6, "a": 6}, (4, 4))])
def test_plan_does_not_depend_on_the_order_of_counts(counts, grid):
    assert mim.plan(counts, grid) == mim.plan(dict(sorted(counts.items())), grid)


@pytest.mark.parametrize("counts, grid, message", [
    ({"a": 1, "b": 3}, (3, 3), "more than one odd"),
    ({"a": 3, "b": 5, "c": 1}, (3, 3), "more than one odd"),
    ({"a": 1, "b": 2}, (2, 2), "centre"),
    ({"a": 3}, (2, 4), "centre"),
    ({"a": 6, "b": 4}, (3, 3), "do not fit"),
    ({"a": 2, "b": 0}, (2, 2), "positive whole"),
    ({"a": 2, "b": -2}, (2, 2), "positive whole"),
    ({"a": 2.0}, (2, 2), "positive whole"),
    ({"a": "2"}, (2, 2), "positive whole"),
    ({}, (2, 2), "no capacitors"),
    ({"a": 2}, (0, 2), "positive integers"),
    ({"a": 2}, (2, 2.5), "positive integers"),
])
def test_plan_refuses(counts, grid, message):
    with pytest.raises(ValueError, match=message):
        mim.plan(counts, grid)


def test_plan_fills_a_grid_exactly():
    layout_plan = mim.plan({"a": 5, "b": 4}, (3, 3))
    assert all(label is not None for labels in layout_plan for label in labels)


# capacitor list

def test_capacitor_list_follows_the_plan():
    found = mim.capacitors(C_INT, C_INT_SIDE, (5, 5))
    assert len(found) == 49
    assert len({capacitor.name for capacitor in found}) == 49
    nets = [(capacitor.top, capacitor.bottom) for capacitor in found]
    assert nets.count(("vintp", "vintn")) == 12
    assert nets.count(("vintn", "vintp")) == 12
    assert nets.count(("vss", "vss")) == 25
    assert {(capacitor.width, capacitor.length) for capacitor in found} == {(28.7, 28.7)}
    _, placed = mim.positions(C_INT, (5, 5))
    assert nets == [(top, bottom) for top, bottom, _ in placed.values()]
    assert placed[(2, 2)] == ("vss", "vss", None)


def test_capacitor_list_without_a_ring_holds_the_grid_only():
    found = mim.capacitors({"a": ("x", "y", 4), "b": ("y", "z", 4)}, 5, (3, 3), ring=False)
    assert len(found) == 9
    assert [capacitor.name for capacitor in found].count("Cdummy1") == 1


@pytest.mark.parametrize("caps, message", [
    ({"a": ("x", "x", 2), "b": ("y", "z", 2)}, "both plates"),
    ({"a": ("x", "y"), "b": ("y", "z", 2)}, "top net, bottom net"),
    ({"a": ("x", "", 2), "b": ("y", "z", 2)}, "top and a bottom"),
    ({"a": ("x", "y", 1), "b": ("y", "z", 1)}, "more than one odd"),
])
def test_capacitor_list_refuses_garbled_caps(caps, message):
    with pytest.raises(ValueError, match=message):
        mim.capacitors(caps, 5, (2, 2))


# schematic

def test_capacitor_netlist_line_has_the_top_plate_first():
    text = schematic.spice("c", [("p", "inout"), ("n", "inout")], [schematic.Capacitor("C1", "p", "n", 28.7, 28.7)])
    assert text.splitlines()[1] == "XC1 p n sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 MF=1 m=1"


def test_capacitor_schematic_uses_the_kit_symbol_with_the_top_plate_on_c0():
    text = schematic.schematic([schematic.Capacitor("C1", "p", "n", 5, 5)], [("p", "inout"), ("n", "inout")], "pair")
    assert "C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1" in text
    assert "N 200 70 200 40 {lab=p}" in text
    assert "N 200 130 200 160 {lab=n}" in text
    assert "spiceprefix=X" in text


@pytest.mark.parametrize("width, length", [(0, 5), (5, -1)])
def test_capacitor_of_no_size_fails(width, length):
    with pytest.raises(ValueError, match="positive"):
        schematic.Capacitor("C1", "p", "n", width, length)


def test_capacitor_names_used_twice_fail():
    twice = [schematic.Capacitor("C1", "p", "n", 5, 5), schematic.Capacitor("C1", "p", "n", 5, 5)]
    with pytest.raises(ValueError, match="used twice"):
        schematic.spice("c", [("p", "inout")], twice)


@pytest.mark.parametrize("name", sorted(primitives.MIM_PAIRS))
def test_committed_test_cell_netlist_is_the_generated_one(name):
    assert (ROOT / "spice" / f"{name}.spice").read_text() == primitives.mim_netlist(name)


# unit

@pytest.mark.parametrize("side", [mim.MIN_SIDE - 0.005, mim.MAX_SIDE + 0.005, 0.0])
def test_unit_outside_the_generator_range_fails(side):
    with pytest.raises(ValueError, match="outside"):
        mim.load(common.new_layout(), side)


def test_unit_without_a_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("LAVTRIMCELLS_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="Magic set-up"):
        mim.load(common.new_layout(), 6.0)


@needs_magic
@pytest.mark.parametrize("side", [mim.MIN_SIDE, mim.MAX_SIDE])
def test_unit_at_the_ends_of_the_generator_range(side):
    unit = mim.load(common.new_layout(), side)
    assert unit.side == side
    assert unit.top[2] - unit.top[0] < side


@needs_magic
def test_unit_is_one_generated_capacitor_with_its_contact_on_the_right():
    layout = common.new_layout()
    unit = mim.load(layout, 5)
    assert unit.cell.name == "mim_s5"
    assert unit.plate[:2] == pytest.approx((-0.2, -0.2))
    assert unit.end > unit.contact[2] - unit.side > unit.contact[0] - unit.side > 0
    assert unit.top[0] > 0 and unit.top[2] < unit.side
    assert mim.load(layout, 5).cell.cell_index() == unit.cell.cell_index()


# drawn array

@pytest.fixture(scope="module")
def integrating():
    layout = common.new_layout()
    block = mim.array(layout, "c_int", C_INT, C_INT_SIDE, (5, 5))
    yield layout, block


def own_shapes(block, name):
    index = block.cell.layout().find_layer(*tech.LAYERS[name])
    return db.Region(block.cell.shapes(index)) if index is not None else db.Region()


def capm_boxes(block):
    side = route.dbu(block.unit.side)
    return {position: db.Box(route.dbu(x), route.dbu(y), route.dbu(x) + side, route.dbu(y) + side)
            for position, (x, y) in block.origins.items()}


@needs_magic
def test_array_terminals_leave_on_the_right_edge_apart(integrating):
    _, block = integrating
    x1, y1, x2, y2 = block.bbox
    assert set(block.terminals) == {"vintp", "vintn", "vss"}
    heights = []
    for net, points in block.terminals.items():
        assert len(points) == 1
        x, y = points[0]
        assert x == pytest.approx(x2)
        assert y1 < y < y2
        heights.append(y)
    heights.sort()
    assert min(high - low for low, high in zip(heights, heights[1:])) >= 0.64


@needs_magic
def test_array_terminals_lie_on_met3(integrating):
    _, block = integrating
    metal3 = own_shapes(block, "met3")
    for (x, y), in block.terminals.values():
        probe = db.Region(route.box(x - 0.01, y - 0.01, x, y + 0.01))
        assert (probe - metal3).is_empty()


@needs_magic
def test_array_size_of_the_integrating_capacitor(integrating):
    _, block = integrating
    x1, y1, x2, y2 = block.bbox
    assert block.bbox == pytest.approx(route.bbox_um(block.cell.bbox()))
    assert 220 < x2 - x1 < 240
    assert 215 < y2 - y1 < 230
    assert len(block.origins) == 49


@needs_magic
def test_array_unit_centroids_sit_at_the_grid_centre(integrating):
    _, block = integrating
    half = block.unit.side / 2
    inner = {position: origin for position, origin in block.origins.items()
             if 0 <= position[0] < 5 and 0 <= position[1] < 5}
    centre_x = (inner[(0, 0)][0] + inner[(4, 4)][0]) / 2 + half
    centre_y = (inner[(0, 0)][1] + inner[(4, 4)][1]) / 2 + half
    for nets in (("vintp", "vintn"), ("vintn", "vintp")):
        places = [origin for position, origin in inner.items() if block.nets[position] == nets]
        assert len(places) == 12
        assert sum(x + half for x, _ in places) / 12 == pytest.approx(centre_x, abs=1e-6)
        assert sum(y + half for _, y in places) / 12 == pytest.approx(centre_y, abs=1e-6)


@needs_magic
def test_array_nets_follow_the_capacitor_list(integrating):
    _, block = integrating
    listed = [(capacitor.top, capacitor.bottom) for capacitor in mim.capacitors(C_INT, C_INT_SIDE, (5, 5))]
    assert [block.nets[position] for position in block.origins] == listed


@needs_magic
def test_array_lines_keep_off_every_capm(integrating):
    _, block = integrating
    capm = db.Region()
    for box in capm_boxes(block).values():
        capm.insert(box)
    clearance = route.dbu(mim.CLEARANCE)
    for name, keep in (("met3", clearance), ("met4", 0)):
        wire = route.dbu(mim.WIRE)
        lines = [polygon for polygon in own_shapes(block, name).each()
                 if min(polygon.bbox().width(), polygon.bbox().height()) == wire]
        assert lines
        for polygon in lines:
            near = db.Region(polygon.bbox().enlarged(keep, keep)) & capm
            assert near.is_empty(), f"{name} line {polygon.bbox()} reaches a capm"


@needs_magic
def test_array_stubs_reach_only_their_own_unit(integrating):
    _, block = integrating
    boxes = capm_boxes(block)
    stub = route.dbu(mim.STUB)
    for name in ("met3", "met4"):
        for polygon in own_shapes(block, name).each():
            box = polygon.bbox()
            if min(box.width(), box.height()) != stub:
                continue
            touched = [position for position, capm in boxes.items() if capm.overlaps(box)]
            assert len(touched) == 1
            assert all(0 <= index < 5 for index in touched[0])


@needs_magic
def test_array_terminals_feed_a_routing_channel(integrating):
    layout, block = integrating
    top = layout.create_cell("c_int_channel")
    route.place(top, block.cell, 0, 0)
    spines = channel.route_nets(top, block.terminals, block.bbox[2] + 4.0, ["vss", "vintp", "vintn"])
    assert set(spines) == {"vss", "vintp", "vintn"}
    assert all(x > block.bbox[2] for x, _, _ in spines.values())


@needs_magic
@pytest.mark.parametrize("caps, lines", [
    ({"a": ("p", "z", 1), "b": ("q", "z", 4), "c": ("r", "z", 4)}, 2),
    ({"a": ("z", "p", 1), "b": ("z", "q", 4), "c": ("z", "r", 4)}, 3),
])
def test_array_ring_gaps_match_on_both_sides(caps, lines):
    block = mim.array(common.new_layout(), "gaps", caps, 5, (3, 3))
    origins, side = block.origins, block.unit.side
    left = origins[(0, 0)][0] - origins[(0, -1)][0] - side
    right = origins[(0, 3)][0] - origins[(0, 2)][0] - side
    bottom = origins[(0, 0)][1] - origins[(-1, 0)][1] - side
    top = origins[(3, 0)][1] - origins[(2, 0)][1] - side
    assert left == pytest.approx(right)
    assert left == pytest.approx(mim._vertical_gap(block.unit, lines))
    assert bottom == pytest.approx(top)
    assert top == pytest.approx(mim._exit_gap(block.unit, 5))


@needs_magic
def test_array_without_a_ring_has_the_grid_alone():
    caps = {"a": ("x", "y", 4), "b": ("y", "z", 4)}
    block = mim.array(common.new_layout(), "bare", caps, 5, (3, 3), ring=False)
    assert sorted(block.origins) == [(row, column) for row in range(3) for column in range(3)]
    assert set(block.terminals) == {"vss", "x", "y", "z"}
    assert all(x == pytest.approx(block.bbox[2]) for (x, _), in block.terminals.values())


def test_array_refuses_a_rail_of_no_name():
    with pytest.raises(ValueError, match="rail"):
        mim.array(common.new_layout(), "norail", C_INT, 5, (5, 5), rail="")


@needs_magic
def test_mim_test_cell_labels_every_port(tmp_path):
    primitives.build(["prim_mim_pair_small"], folder=str(tmp_path))
    layout = db.Layout()
    layout.read(str(tmp_path / "prim_mim_pair_small.gds"))
    texts = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(*tech.LABELS["met3"])).each()}
    assert texts == set(primitives.MIM_PORTS)


# ratio bench

def run_mim_bench(folder, first, second, cell="prim_mim_pair_large"):
    """Run the bench deck on a stand-in pair of ideal capacitors; None leaves a side open."""
    sides = [f"c{name} {name}_top {name}_bot {value}" for name, value in (("a", first), ("b", second))
             if value is not None]
    standin = "\n".join([f".subckt {cell} a_top a_bot b_top b_bot vss", *sides,
                         "ra a_bot vss 1g", "rb b_bot vss 1g", ".ends"])
    return run_with_standin(folder, "benches/mim/mim.sp", standin)


@needs_ngspice
@pytest.mark.parametrize("first, second, signed", [("1.01p", "1p", 1.0), ("1p", "1.01p", -0.990099), ("2p", "2p", 0.0)])
def test_mim_bench_prints_magnitude_and_sign(tmp_path, first, second, signed):
    code, figures = run_mim_bench(tmp_path, first, second)
    assert code == 0
    assert figures["ratio_error_signed_pct"] == pytest.approx(signed, abs=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx(abs(signed), abs=1e-5)


@needs_ngspice
def test_mim_bench_prints_each_side_in_pf(tmp_path):
    code, figures = run_mim_bench(tmp_path, "3.25p", "1.5p")
    assert code == 0
    assert figures["ca_pf"] == pytest.approx(3.25, rel=1e-6)
    assert figures["cb_pf"] == pytest.approx(1.5, rel=1e-6)


@needs_ngspice
@pytest.mark.parametrize("first, second", [("1.00405p", "1p"), ("1p", "1.00405p")])
def test_mim_bench_just_past_the_limit(tmp_path, first, second):
    code, figures = run_mim_bench(tmp_path, first, second)
    assert code == 0
    assert 1.0 < figures["ratio_error_pct"] / primitives_limit("mim.ratio_error_pct") < 1.02


@needs_ngspice
@pytest.mark.parametrize("first, second", [(None, "1p"), ("1p", None)])
def test_mim_bench_with_an_open_side_prints_no_figures(tmp_path, first, second):
    code, figures = run_mim_bench(tmp_path, first, second)
    assert "ratio_error_pct" not in figures
    assert "ratio_error_signed_pct" not in figures


@needs_ngspice
def test_mim_bench_without_its_cell_fails(tmp_path):
    code, figures = run_mim_bench(tmp_path, "1p", "1p", cell="prim_mim_nokit")
    assert code != 0
    assert "ratio_error_pct" not in figures
