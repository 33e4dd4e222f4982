from dataclasses import replace
from pathlib import Path

import pytest

from lavtrimcells.cells import common, comparator
from lavtrimcells.cells import comparator_devices as sizes

ROOT = Path(__file__).resolve().parents[1]

needs_magic = pytest.mark.usefixtures("magic_installed")


def test_committed_schematic_is_the_generated_one(tmp_path):
    sizes.write(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (ROOT / "xschem").glob("asdm_comparator*.s[cy][hm]"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_ports_carry_every_trim_bit():
    assert ("trim[7:0]", "in") in sizes.ports(sizes.COMPARATOR.bits)
    assert comparator.PORTS[5:13] == [f"trim[{bit}]" for bit in range(7, -1, -1)]


def test_trim_groups_are_ladders_of_one_finger_size():
    trim = sizes.COMPARATOR.trim
    assert [group.levels for group in trim] == [(1,) * 5, (1,) * 3, (2, 1), (1,), (2,), (4,), (8,), (20,)]
    finger = (sizes.FINGER.width, sizes.FINGER.length)
    assert {(group.width, group.length) for group in trim} == {finger}
    for size in (sizes.COMPARATOR.diode, sizes.COMPARATOR.cross):
        assert (round(size.width / size.fingers, 6), size.length) == finger


def test_a_ladder_names_its_levels_and_middle_nodes():
    chain = sizes.ladder("MF", "loadp", "g", sizes.Ladder(1.6, 0.5, (2, 1)), "mid")
    assert [(device.name, device.drain, device.source) for device in chain] == [
        ("MF_s0_0", "loadp", "mid_1"), ("MF_s0_1", "loadp", "mid_1"), ("MF_s1", "mid_1", "vdd")]
    assert [device.name for device in sizes.ladder("MF", "loadp", "g", sizes.Ladder(1.6, 0.5, (3,)), "mid")] == ["MF_0", "MF_1", "MF_2"]
    assert [device.name for device in sizes.ladder("MF", "loadp", "g", sizes.Ladder(1.6, 0.5, (1,)), "mid")] == ["MF"]


@pytest.mark.parametrize("levels", [(), (1, 0), (0,)])
def test_a_ladder_with_an_empty_level_fails(levels):
    with pytest.raises(ValueError, match="every level"):
        sizes.Ladder(1.6, 0.5, levels)


def test_a_stacked_group_is_a_chain_of_unit_devices():
    chain = sizes.stack("MF", "loadp", "g", sizes.Size(0.45, 0.5, 1, series=3), "mid")
    assert [(device.drain, device.source) for device in chain] == [("loadp", "mid_1"), ("mid_1", "mid_2"), ("mid_2", "vdd")]
    assert {(device.width, device.length, device.gate) for device in chain} == {(0.45, 0.5, "g")}


def test_a_plain_group_is_one_device():
    assert [device.name for device in sizes.stack("MF", "loadp", "g", sizes.Size(0.9, 0.5, 2), "mid")] == ["MF"]


def test_a_stacked_group_of_several_fingers_fails():
    with pytest.raises(ValueError, match="one finger"):
        sizes.stack("MF", "loadp", "g", sizes.Size(0.9, 0.5, 2, series=2), "mid")


def test_every_trim_finger_of_the_schematic_is_in_one_group():
    fingers = [device for device in sizes.devices(sizes.COMPARATOR) if device.name.startswith("MFP")]
    assert len(fingers) == 5 + 3 + 3 + 1 + 2 + 4 + 8 + 20
    assert {device.drain for device in fingers if device.source == "vdd"} == {"loadp", "stackp0_4", "stackp1_2", "stackp2_1"}


def test_the_schematic_holds_the_device_count_of_the_layout_less_its_dummies():
    assert len(sizes.devices(sizes.COMPARATOR)) == 195


@needs_magic
def test_low_trim_bits_sit_at_the_left_end_with_short_gate_tracks():
    rows = comparator.side(common.new_layout(), "p", "loadp", "loadn")
    assert len(rows) == 1
    loads = rows[0][0]
    ends = [loads.ends[("gate", f"gatep{bit}")] for bit in range(comparator.BITS)]
    assert ends == sorted(ends) and ends[0] < ends[-1] <= loads.right
    assert ends[3] < loads.ends[("gate", "loadn")] <= loads.right
    assert ("gate", "loadp") not in loads.tracks
    # the middle node of the (2, 1) ladder keeps its track inside the row
    assert ("drain", "stackp2_1") not in loads.tracks


@pytest.mark.parametrize("change", [{"tail_fingers": 3}, {"preamp": replace(sizes.COMPARATOR.preamp, tail_fingers=2)}])
def test_bias_rows_must_hold_the_tail_fingers(monkeypatch, change):
    monkeypatch.setattr(comparator, "SIZING", replace(sizes.COMPARATOR, **change))
    with pytest.raises(ValueError, match="bias rows"):
        comparator.bias(common.new_layout())


@pytest.mark.parametrize("change", [
    {"cross": sizes.Size(11.2, 0.5, 8)},
    {"cross": sizes.Size(11.2, 0.6, 7)},
    {"trim": (sizes.Ladder(0.45, 0.5, (1,) * 5),) + sizes.COMPARATOR.trim[1:]},
    {"trim": sizes.COMPARATOR.trim[:3] + (sizes.Ladder(1.6, 0.5, (2,)),) + sizes.COMPARATOR.trim[4:]},
    {"trim": sizes.COMPARATOR.trim[:4] + (sizes.Ladder(1.6, 0.5, (3,)),) + sizes.COMPARATOR.trim[5:]},
])
def test_a_sizing_that_the_row_cannot_hold_fails(monkeypatch, change):
    monkeypatch.setattr(comparator, "SIZING", replace(sizes.COMPARATOR, **change))
    with pytest.raises(ValueError, match="hold"):
        comparator.side(common.new_layout(), "p", "loadp", "loadn")


def test_a_ladder_with_no_drawing_fails():
    with pytest.raises(ValueError, match="no drawing"):
        comparator.ladder_segment(sizes.Ladder(1.6, 0.5, (1, 2)), "loadp", "g", "mid")
