from pathlib import Path

import pytest
from conftest import primitives_limit, require, run_with_standin
import klayout.db as db

from lavtrimcells.cells import common, primitives
from lavtrimcells.checks import guardring
from lavtrimcells.layout import channel, devices, group, mirror, pair, route, row, tech

ROOT = Path(__file__).resolve().parents[1]

needs_magic = pytest.mark.usefixtures("magic_installed")
needs_ngspice = pytest.mark.usefixtures("ngspice_installed")


@pytest.fixture(scope="module", autouse=True)
def device_cache(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        folder = tmp_path_factory.mktemp("devices")
        patch.setenv("LAVTRIMCELLS_CACHE", str(folder))
        yield folder


def centre(order, label):
    places = [index for index, item in enumerate(order) if item == label]
    return sum(places) / len(places)


# centroid order

@pytest.mark.parametrize("counts", [{"a": 1, "b": 4}, {"a": 2, "b": 4}, {"a": 4, "b": 4}, {"a": 2, "b": 6, "c": 4},
                                    {"a": 3, "b": 2}, {"a": 2, "b": 5, "c": 2}])
def test_centroid_order_is_symmetric(counts):
    order = mirror.centroid_order(counts)
    assert order == order[::-1]
    assert {label: order.count(label) for label in counts} == counts
    middle = (len(order) - 1) / 2
    for label in counts:
        assert centre(order, label) == middle


def test_centroid_order_puts_the_odd_count_in_the_middle():
    assert mirror.centroid_order({"a": 1, "b": 4}) == ["b", "b", "a", "b", "b"]
    assert mirror.centroid_order({"a": 4, "b": 1}) == ["a", "a", "b", "a", "a"]
    assert mirror.centroid_order({"b": 4, "a": 1}) == mirror.centroid_order({"a": 1, "b": 4})


@pytest.mark.parametrize("counts", [{"a": 1, "b": 3}, {"a": 3, "b": 5, "c": 2}, {"a": 1, "b": 1, "c": 1}])
def test_centroid_order_with_two_odd_counts_fails(counts):
    with pytest.raises(ValueError, match="odd"):
        mirror.centroid_order(counts)


def test_mirror_needs_a_net_for_every_branch():
    with pytest.raises(ValueError, match="one net"):
        mirror.mirror(common.new_layout(), "m", "nfet", 1.0, 2.0, (1, 4), ("ref",), "vss")


# rows

def test_interdigitated_shares_drains_between_sources():
    stripes, gates = row.interdigitated(["a", "b", "b", "a"])
    assert stripes == ["source", "a", "source", "b", "source", "b", "source", "a", "source"]
    assert gates == ["a", "a", "b", "b", "b", "b", "a", "a"]
    assert len(stripes) == len(gates) + 1


def test_dummies_share_the_diffusion_when_the_source_is_the_rail():
    stripes, gates = ["vss", "out", "vss"], ["g", "g"]
    segments = row.with_dummies(stripes, gates, "vss", "vss", dummies=2)
    assert segments == [(["vss", "vss", "vss", "out", "vss", "vss", "vss"], ["vss", "vss", "g", "g", "vss", "vss"])]


def test_dummies_stand_apart_when_the_source_is_not_the_rail():
    stripes, gates = ["tail", "out", "tail"], ["g", "g"]
    segments = row.with_dummies(stripes, gates, "vss", "tail")
    assert segments == [(["vss", "vss"], ["vss"]), (stripes, gates), (["vss", "vss"], ["vss"])]
    for dummy_stripes, dummy_gates in (segments[0], segments[2]):
        assert set(dummy_stripes) | set(dummy_gates) == {"vss"}


def test_no_dummies_leaves_the_row_alone():
    assert row.with_dummies(["s", "d", "s"], ["g", "g"], "vss", "s", dummies=0) == [(["s", "d", "s"], ["g", "g"])]


def test_row_with_wrong_stripe_count_fails():
    with pytest.raises(ValueError, match="stripe nets"):
        row.build(common.new_layout(), "r", "nfet", 1.0, 1.0, [(["s", "d"], ["g", "g"])], "s")


def test_pair_style_and_unit_count_are_checked():
    nets = ({"a": "inp", "b": "inn"}, {"a": "outn", "b": "outp"})
    with pytest.raises(ValueError, match="even number"):
        pair.pair(common.new_layout(), "p", "nfet", 1.0, 1.0, 3, *nets, "tail", "vss")
    with pytest.raises(ValueError, match="unknown pair style"):
        pair.pair(common.new_layout(), "p", "nfet", 1.0, 1.0, 2, *nets, "tail", "vss", style="spiral")


# grid

@pytest.mark.parametrize("value, expected", [(0.0, 0), (0.0024, 0), (0.0026, 5), (0.0049, 5), (0.0076, 10),
                                             (1.2346, 1235), (-0.0076, -10), (-1.2346, -1235)])
def test_dbu_lands_on_the_grid(value, expected):
    assert route.dbu(value) == expected
    assert route.dbu(value) % round(tech.GRID / tech.DBU) == 0


def test_snap_returns_um_on_the_grid():
    assert route.snap(0.0026) == pytest.approx(0.005)
    assert route.snap(1.2346) == pytest.approx(1.235)
    assert route.snap(0.3) == pytest.approx(0.3)


def test_box_orders_its_corners():
    assert route.box(1.0, 2.0, 0.0, 0.5) == route.box(0.0, 0.5, 1.0, 2.0)


# devices

@pytest.mark.parametrize("kind, w, l, nf", [
    ("nokit", 1.0, 1.0, 1),
    ("nfet", 0.41, 1.0, 1),
    ("pfet", 1.0, 0.49, 1),
    ("nfet", 1.0, 1.0, 0),
])
def test_load_refuses_bad_kind_and_sizes(kind, w, l, nf):
    with pytest.raises(ValueError):
        devices.load(common.new_layout(), kind, w, l, nf)


def test_load_without_a_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        devices.magic_rc()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="Magic set-up"):
        devices.load(common.new_layout(), "nfet", 0.5, 0.6, 1)


@needs_magic
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_load_at_the_minimum_size(kind):
    device = devices.load(common.new_layout(), kind, devices.MIN_W, devices.MIN_L, 2)
    assert len(device.stripes) == 3
    assert len(device.gates) == 2
    assert device.diff.height() == route.dbu(devices.MIN_W)


@needs_magic
def test_row_with_source_on_no_stripe_fails():
    with pytest.raises(ValueError, match="source net"):
        row.build(common.new_layout(), "r", "nfet", 1.0, 1.0, [(["d", "d"], ["g"])], "s")


# a built cell

@needs_magic
def test_built_device_cell_passes_the_guard_ring_check(tmp_path, capsys):
    primitives.build(["prim_device_n_small"], folder=str(tmp_path))
    code = guardring.main([str(tmp_path / "prim_device_n_small.gds")])
    assert code == 0
    assert capsys.readouterr().out.strip() == "guardring: PASS 2 gates guarded in prim_device_n_small"


# mirror bench

def run_mirror_bench(folder, gain, cell="prim_mirror_n4_large"):
    """Run the bench deck on a stand-in mirror whose output is gain times the diode current."""
    standin = f""".subckt {cell} ref out vss
vdiode ref vss 0.9
fout out vss vdiode {gain}
.ends
"""
    return run_with_standin(folder, "benches/mirror/mirror.sp", standin)


@needs_ngspice
@pytest.mark.parametrize("gain, signed", [(3.96, -1.0), (4.04, 1.0), (4.0, 0.0)])
def test_mirror_bench_prints_magnitude_and_sign(tmp_path, gain, signed):
    code, figures = run_mirror_bench(tmp_path, gain)
    assert code == 0
    assert figures["ratio_error_signed_pct"] == pytest.approx(signed, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(abs(signed), abs=1e-6)


@needs_ngspice
@pytest.mark.parametrize("gain", [3.9596, 4.0404])
def test_mirror_bench_just_past_the_limit(tmp_path, gain):
    code, figures = run_mirror_bench(tmp_path, gain)
    assert code == 0
    assert 1.0 < figures["ratio_error_pct"] / primitives_limit("mirror.ratio_error_pct") < 1.02


@needs_ngspice
def test_mirror_bench_with_open_output_reads_full_error(tmp_path):
    code, figures = run_mirror_bench(tmp_path, 0)
    assert figures["ratio_error_pct"] == pytest.approx(100.0)


@needs_ngspice
def test_mirror_bench_without_its_cell_fails(tmp_path):
    code, figures = run_mirror_bench(tmp_path, 4.0, cell="prim_mirror_nokit")
    assert code != 0
    assert "ratio_error_pct" not in figures


@pytest.fixture
def channel_cell():
    # the fixture holds the layout, which the cell needs alive
    layout = db.Layout()
    layout.dbu = 0.001
    yield layout.create_cell("channel")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_channel_terminals_a_clearance_apart_pass(order, channel_cell):
    terminals = {order[0]: [(5.0, 0.0)], order[1]: [(5.0, 0.64)]}
    spines = channel.route_nets(channel_cell, terminals, 0.0, ["a", "b"])
    assert set(spines) == {"a", "b"}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_channel_terminals_just_closer_fail(order, channel_cell):
    terminals = {order[0]: [(5.0, 0.0)], order[1]: [(5.0, 0.635)]}
    with pytest.raises(ValueError, match="closer than"):
        channel.route_nets(channel_cell, terminals, 0.0, ["a", "b"])


def test_channel_terminals_of_one_net_may_be_close(channel_cell):
    spines = channel.route_nets(channel_cell, {"a": [(5.0, 0.0), (5.0, 0.3)]}, 0.0, ["a"])
    assert spines["a"][1] == pytest.approx(-0.5)


def test_channel_net_without_an_order_fails(channel_cell):
    with pytest.raises(ValueError, match="no spine ordered"):
        channel.route_nets(channel_cell, {"a": [(5.0, 0.0)], "b": [(5.0, 2.0)]}, 0.0, ["a"])


# row options

@needs_magic
def test_a_stripe_of_no_net_gets_no_track():
    built = row.build(common.new_layout(), "r", "pfet", 0.45, 0.5, [(["s", None, "d"], ["g", "g"])], "s")
    assert set(built.tracks) == {("drain", "d"), ("gate", "g")}


@needs_magic
def test_local_gates_join_their_stripe_and_get_no_track():
    segments = [(["s", "d", "s", "e", "s"], ["d", "d", "g", "g"])]
    built = row.build(common.new_layout(), "r", "pfet", 0.5, 0.5, segments, "s", local=("d",))
    assert set(built.tracks) == {("drain", "d"), ("drain", "e"), ("gate", "g")}
    plain = row.build(common.new_layout(), "q", "pfet", 0.5, 0.5, segments, "s")
    assert ("gate", "d") in plain.tracks


@needs_magic
def test_local_gate_without_its_stripe_beside_fails():
    with pytest.raises(ValueError, match="no stripe of its net beside it"):
        row.build(common.new_layout(), "r", "pfet", 0.5, 0.5, [(["s", "e", "s"], ["d", "d"])], "s", local=("d",))


@needs_magic
def test_pair_rows_of_each_style():
    nets = ({"a": "inp", "b": "inn"}, {"a": "outn", "b": "outp"})
    assert len(pair.rows(common.new_layout(), "p", "nfet", 1.0, 1.0, 2, *nets, "tail", "vss")) == 1
    assert len(pair.rows(common.new_layout(), "q", "nfet", 1.0, 1.0, 1, *nets, "tail", "vss", style="cross")) == 2


@needs_magic
def test_preamp_rows_put_the_loads_on_the_pair_outputs():
    built = pair.preamp_rows(common.new_layout(), "a", 1.0, 1.0, 2, 0.5, 2.0, {"a": "inp", "b": "inn"},
                             {"a": "outn", "b": "outp"}, "tail", "vdd", "vss")
    assert [source for _, source in built] == ["tail", "vdd"]
    loads = built[1][0]
    assert {net for side, net in loads.tracks if side == "drain"} == {"outn", "outp", "vss"}
    assert {net for side, net in loads.tracks if side == "gate"} == {"vdd", "vss"}


@needs_magic
@pytest.mark.parametrize("join, columns", [(True, 1), (False, 0)])
def test_group_joins_the_tracks_of_a_net_only_when_asked(join, columns):
    layout = common.new_layout()
    rows = [(row.build(layout, f"s{index}", "pfet", 0.5, 0.5, [(["vdd", "d", "vdd"], ["g", "g"])], "vdd"), "vdd") for index in range(2)]
    block = group.new(layout, "h", "pfet", "vdd")
    block.stack(rows)
    finished = block.finish(join=join)
    assert len(finished.terminals["d"]) == 2
    met2 = db.Region(finished.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met2"])))
    outside = met2 & db.Region(route.box(finished.bbox[0], finished.bbox[1], finished.ring.outer[0], finished.bbox[3]))
    assert (outside.count() > 0) == bool(columns)


def test_channel_slot_of_no_net_stays_empty(channel_cell):
    terminals = {"a": [(5.0, 0.0)], "b": [(5.0, 2.0)]}
    packed = channel.route_nets(channel_cell, terminals, 0.0, ["a", "b"])
    spaced = channel.route_nets(channel_cell, terminals, 0.0, ["a", None, "b"])
    assert spaced["b"][0] == packed["b"][0]
    assert spaced["a"][0] == pytest.approx(packed["a"][0] - channel.SPINE_PITCH)


def test_channel_slot_shared_by_nets_apart_along_it(channel_cell):
    terminals = {"a": [(5.0, 0.0)], "b": [(5.0, 2.0)], "c": [(5.0, 1.0)]}
    spines = channel.route_nets(channel_cell, terminals, 0.0, [("a", "b"), "c"])
    assert spines["a"][0] == spines["b"][0] != spines["c"][0]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_channel_slot_shared_by_overlapping_nets_fails(order, channel_cell):
    terminals = {"a": [(5.0, 0.0), (5.0, 3.0)], "b": [(5.0, 1.0)]}
    with pytest.raises(ValueError, match="overlap in their shared slot"):
        channel.route_nets(channel_cell, terminals, 0.0, [order])


@pytest.mark.parametrize("gap, fails", [(1.245, True), (1.25, False)])
def test_channel_shared_slot_needs_a_metal_space_between_spines(gap, fails, channel_cell):
    # each spine reaches 0.5 um past its last terminal, and met4 needs 0.3 um between them
    terminals = {"a": [(5.0, 0.0)], "b": [(5.0, gap + 0.05)]}
    if fails:
        with pytest.raises(ValueError, match="overlap"):
            channel.route_nets(channel_cell, terminals, 0.0, [("a", "b")])
    else:
        assert channel.route_nets(channel_cell, terminals, 0.0, [("a", "b")])["b"][1] == pytest.approx(gap - 0.45)


def test_channel_net_missing_from_a_shared_slot_fails(channel_cell):
    with pytest.raises(ValueError, match="no spine ordered"):
        channel.route_nets(channel_cell, {"a": [(5.0, 0.0)], "b": [(5.0, 2.0)]}, 0.0, [("a", None)])


@needs_magic
@needs_magic
def test_internal_net_gets_a_track_that_stays_in_the_row():
    segments = [(["s", "m", "d", "m"], ["g", "g", "g"])]
    kept = row.build(common.new_layout(), "r", "pfet", 0.5, 0.5, segments, "s")
    inner = row.build(common.new_layout(), "q", "pfet", 0.5, 0.5, segments, "s", internal=("m",))
    assert ("drain", "m") in kept.tracks and ("drain", "m") not in inner.tracks
    assert ("drain", "m") not in inner.ends and ("drain", "d") in inner.tracks
    # the track is still drawn, so the row is as tall as with the net brought out
    assert inner.region == kept.region


@needs_magic
def test_single_finger_pair_row_is_abba_around_one_shared_drain():
    built = pair.rows(common.new_layout(), "s", "nfet", 1.0, 1.0, 1, {"a": "inp", "b": "inn"}, {"a": "outn", "b": "outp"},
                      "tail", "vss", style="single", dummies=0)
    assert len(built) == 1
    assert pair.single_abba({"a": "inp", "b": "inn"}, {"a": "outn", "b": "outp"}, "tail") == (
        ["outn", "tail", "outp", "tail", "outn"], ["inp", "inn", "inn", "inp"])
    assert {net for side, net in built[0][0].tracks if side == "gate"} == {"inp", "inn"}


def test_single_finger_pair_holds_one_unit_a_side():
    with pytest.raises(ValueError, match="one unit"):
        pair.rows(common.new_layout(), "s", "nfet", 1.0, 1.0, 2, {"a": "inp", "b": "inn"}, {"a": "outn", "b": "outp"},
                  "tail", "vss", style="single")


def test_partial_tracks_end_at_their_last_via():
    segments = [(["s", "d", "s"], ["g", "g"]), (["s", "e", "s"], ["h", "h"])]
    full = row.build(common.new_layout(), "r", "pfet", 0.5, 0.5, segments, "s")
    short = row.build(common.new_layout(), "q", "pfet", 0.5, 0.5, segments, "s", partial=True)
    assert full.ends[("gate", "g")] == full.right == full.ends[("gate", "h")]
    assert short.ends[("gate", "g")] < short.ends[("gate", "h")] <= short.right
    assert short.ends[("drain", "d")] < short.ends[("gate", "h")]


@pytest.mark.parametrize("terminal_x", [-5.0, 5.0])
def test_channel_stub_covers_the_via_from_either_side(terminal_x, channel_cell):
    spines = channel.route_nets(channel_cell, {"a": [(terminal_x, 0.0)]}, 0.0, ["a"])
    x = spines["a"][0]
    met3 = db.Region(channel_cell.shapes(channel_cell.layout().layer(70, 20))).merged()
    via = db.Region(channel_cell.shapes(channel_cell.layout().layer(70, 44)))
    assert via.count() == 1
    # the via's met3 enclosure and the stub form one shape that reaches the terminal
    assert met3.count() == 1
    box = met3.bbox()
    assert box.left * 0.001 <= min(x, terminal_x) + 1e-9 and box.right * 0.001 >= max(x, terminal_x) - 1e-9


# missing tool

def test_missing_tool_fails_by_name():
    with pytest.raises(pytest.fail.Exception, match="^lavtrimcells-no-such-tool is not installed"):
        require("lavtrimcells-no-such-tool")
