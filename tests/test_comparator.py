from dataclasses import replace
from pathlib import Path

import pytest

from lavtrimcells.cells import common, comparator
from lavtrimcells.cells import comparator_devices as sizes

ROOT = Path(__file__).resolve().parents[1]

needs_magic = pytest.mark.usefixtures("magic_installed")


def test_committed_schematic_is_the_generated_one(tmp_path):
    sizes.write(tmp_path)
    for suffix in (".sch", ".sym"):
        assert (tmp_path / f"asdm_comparator{suffix}").read_text() == (ROOT / "xschem" / f"asdm_comparator{suffix}").read_text()


def test_ports_carry_every_trim_bit():
    assert ("trim[7:0]", "in") in sizes.ports(sizes.COMPARATOR.bits)
    assert comparator.PORTS[5:13] == [f"trim[{bit}]" for bit in range(7, -1, -1)]


def test_trim_is_a_stack_below_binary_groups_of_unit_fingers():
    trim = sizes.COMPARATOR.trim
    assert trim[0].series == 2 and trim[0].fingers == 1
    unit = trim[1]
    for bit, size in enumerate(trim[1:], start=1):
        assert size.fingers == 2 ** (bit - 1)
        assert size.width / size.fingers == pytest.approx(unit.width)
        assert size.length == unit.length
    assert (trim[0].width, trim[0].length) == (unit.width, unit.length)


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
    assert len(fingers) == 2 + sum(2 ** (bit - 1) for bit in range(1, 8))
    assert {device.drain for device in fingers if device.source == "vdd"} == {"loadp", "stackp0_1"}


@needs_magic
def test_low_trim_bits_sit_at_the_left_end_with_short_gate_tracks():
    rows = comparator.side(common.new_layout(), "p", "loadp", "loadn")
    lsb = rows[1][0]
    ends = [lsb.ends[("gate", f"gatep{bit}")] for bit in range(comparator.BITS - 1)]
    assert ends == sorted(ends) and ends[0] < ends[-1] <= lsb.right
    assert ends[-2] < lsb.ends[("drain", "loadp")] <= lsb.right
    assert ("gate", "loadp") not in rows[0][0].tracks


def test_bias_units_must_hold_the_tail_currents(monkeypatch):
    monkeypatch.setattr(comparator, "SIZING", replace(sizes.COMPARATOR, tail=30))
    with pytest.raises(ValueError, match="tail currents"):
        comparator.bias(common.new_layout())


@pytest.mark.parametrize("change", [{"cross": sizes.Size(12.1, 0.5, 20)}, {"cross": sizes.Size(11.5, 0.6, 23)},
                                    {"trim": (sizes.Size(0.45, 0.5),) + sizes.COMPARATOR.trim[1:]}])
def test_a_sizing_that_the_rows_cannot_hold_fails(monkeypatch, change):
    monkeypatch.setattr(comparator, "SIZING", replace(sizes.COMPARATOR, **change))
    with pytest.raises(ValueError, match="hold"):
        comparator.side(common.new_layout(), "p", "loadp", "loadn")
