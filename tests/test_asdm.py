import re
from pathlib import Path

import klayout.db as db
import pytest

from lavtrimcells.cells import asdm, asdm_devices, bias_devices, comparator, feedback_devices, integrator_devices
from lavtrimcells.layout import route, tech

needs_magic = pytest.mark.usefixtures("magic_installed")

BLOCKS = [name for name, _ in asdm.UPPER + asdm.LOWER]


def stand_in(folder, name, ports=None, blocker=None, offset=0.0, shared=None):
    """A block of the given name with a met4 spine for each port, labelled, in a channel at its left edge.

    The port blocker gets met4 above and below its spine, its left edge offset from the spine's middle.
    """
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    ports = list(asdm.CONNECTIONS[name]) if ports is None else ports
    for index, port in enumerate(ports):
        x = index * 0.74
        route.vwire(cell, "met4", x, 10.0, 20.0, 0.34)
        route.label(cell, "met4", x, 15.0, port)
        if port == blocker:
            route.rect(cell, "met4", x + offset, 2.0, x + offset + 0.3, 4.0)
            route.rect(cell, "met4", x + offset, 26.0, x + offset + 0.3, 28.0)
    route.rect(cell, "met1", -1.0, 0.0, len(ports) * 0.74 + 20.0, 30.0)
    if shared is not None:
        child = layout.create_cell("shared")
        route.rect(child, "met1", 0.0, 0.0, shared, 1.0)
        route.place(cell, child, 5.0, 5.0)
    layout.write(str(Path(folder) / f"{name}.gds"))


@pytest.fixture
def blocks(tmp_path):
    folder = tmp_path / "blocks"
    folder.mkdir()
    for name in BLOCKS:
        stand_in(folder, name)
    return folder


def labels(path, metal="met3"):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    texts = {shape.text.string for shape in top.shapes(layout.layer(*tech.LABELS[metal])).each() if shape.is_text()}
    return layout, top, texts


def test_ports_are_those_of_the_schematic():
    expanded = []
    for name, _ in asdm_devices.PORTS:
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        expanded += [f"{bus[1]}[{bit}]" for bit in range(int(bus[2]), int(bus[3]) - 1, -1)] if bus else [name]
    assert asdm.PORTS == expanded
    assert sorted(asdm.PORTS) == sorted(net for net in asdm.TRUNKS if not net.startswith("ibias_"))


def test_every_block_port_is_wired():
    for name, ports in (("asdm_bias", bias_devices.PORTS), ("asdm_integrator", integrator_devices.PORTS),
                        ("asdm_feedback", feedback_devices.PORTS)):
        assert set(asdm.CONNECTIONS[name]) == {port for port, _ in ports}, name
    assert set(asdm.CONNECTIONS["asdm_comparator"]) == set(comparator.PORTS)
    assert {net for nets in asdm.CONNECTIONS.values() for net in nets.values()} == set(asdm.TRUNKS)


def test_stand_in_blocks_give_every_port_and_the_four_blocks(blocks, tmp_path):
    path = asdm.build(str(tmp_path), str(blocks))
    layout, top, texts = labels(path)
    assert top.name == "asdm"
    assert texts == set(asdm.PORTS)
    assert sorted(layout.cell(index).name for index in top.each_child_cell()) == sorted(BLOCKS)


def test_missing_block_fails_with_its_name(blocks, tmp_path):
    (blocks / "asdm_feedback.gds").unlink()
    with pytest.raises(FileNotFoundError, match=r"asdm_feedback\.gds is missing"):
        asdm.build(str(tmp_path), str(blocks))


def test_garbled_block_fails(blocks, tmp_path):
    (blocks / "asdm_bias.gds").write_text("not a stream")
    with pytest.raises(ValueError, match=r"asdm_bias\.gds: unreadable GDS"):
        asdm.build(str(tmp_path), str(blocks))


def test_block_without_a_port_label_fails(blocks, tmp_path):
    stand_in(blocks, "asdm_comparator", ports=[port for port in asdm.CONNECTIONS["asdm_comparator"] if port != "trim[3]"])
    with pytest.raises(ValueError, match=r"asdm_comparator: ports \['trim\[3\]'\] have no label"):
        asdm.build(str(tmp_path), str(blocks))


def test_blocked_column_fails(blocks, tmp_path):
    stand_in(blocks, "asdm_feedback", blocker="vintn", offset=-0.15)
    with pytest.raises(RuntimeError, match="column of port vintn is not free up"):
        asdm.build(str(tmp_path), str(blocks))


@pytest.mark.parametrize("offset, free", [(0.47, True), (0.465, False)])
def test_column_clearance_is_half_the_branch_and_the_met4_space(blocks, tmp_path, offset, free):
    ports = list(asdm.CONNECTIONS["asdm_feedback"])
    stand_in(blocks, "asdm_feedback", blocker=ports[-1], offset=offset)
    if free:
        asdm.build(str(tmp_path), str(blocks))
    else:
        with pytest.raises(RuntimeError, match=f"column of port {re.escape(ports[-1])} is not free up"):
            asdm.build(str(tmp_path), str(blocks))


@pytest.mark.parametrize("apart, meet", [(0.64, False), (0.635, True)])
def test_branches_of_the_two_rows_in_one_column_fail(apart, meet):
    high = asdm.Branch("asdm_comparator", "outp", "outp", 10.0, 50.0, False)
    low = asdm.Branch("asdm_feedback", "vintp", "vintp", 10.0 + apart, 0.0, True)
    heights = {"outp": 20.0, "vintp": 30.0}
    if meet:
        with pytest.raises(RuntimeError, match="branches of asdm_comparator outp and asdm_feedback vintp meet"):
            asdm.clash([high], [low], heights, 0.165)
    else:
        asdm.clash([high], [low], heights, 0.165)
    asdm.clash([high], [low], {"outp": 30.0, "vintp": 20.0}, 0.165)


@pytest.mark.parametrize("above, meet", [(20.63, False), (20.625, True)])
def test_branches_in_one_column_keep_the_met4_space_between_their_ends(above, meet):
    high = asdm.Branch("asdm_comparator", "outp", "outp", 10.0, 50.0, False)
    low = asdm.Branch("asdm_feedback", "vintp", "vintp", 10.0, 0.0, True)
    heights = {"outp": above, "vintp": 20.0}
    if meet:
        with pytest.raises(RuntimeError, match="meet at x = 10"):
            asdm.clash([high], [low], heights, 0.165)
    else:
        asdm.clash([high], [low], heights, 0.165)


def test_like_named_cells_are_shared_only_when_equal(blocks, tmp_path):
    stand_in(blocks, "asdm_comparator", shared=2.0)
    stand_in(blocks, "asdm_bias", shared=2.0)
    stand_in(blocks, "asdm_feedback", shared=3.0)
    layout, _, _ = labels(asdm.build(str(tmp_path), str(blocks)))
    names = {cell.name for cell in layout.each_cell()}
    assert {"shared", "asdm_feedback_shared"} <= names
    assert "asdm_bias_shared" not in names


@needs_magic
def test_layout_of_the_drawn_blocks(tmp_path):
    from lavtrimcells.cells import bias, feedback, integrator
    for module in (integrator, comparator, feedback, bias):
        module.build(str(tmp_path))
    layout, top, texts = labels(asdm.build(str(tmp_path)))
    assert texts == set(asdm.PORTS)
    assert sorted(layout.cell(index).name for index in top.each_child_cell()) == sorted(BLOCKS)
