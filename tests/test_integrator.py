from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from lavtrimcells.cells import integrator
from lavtrimcells.cells import integrator_devices as sizes
from lavtrimcells.cells.comparator_devices import Size
from lavtrimcells.schematic import Capacitor

ROOT = Path(__file__).resolve().parents[1]

needs_magic = pytest.mark.usefixtures("magic_installed")


def test_committed_schematic_is_the_generated_one(tmp_path):
    sizes.write(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (ROOT / "xschem").glob("asdm_integrator*.s[cy][hm]"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_input_pair_drives_the_opposite_output():
    found = {device.name: device for device in sizes.devices(sizes.INTEGRATOR, capacitors=False)}
    assert {(found[f"MP1_{index}"].gate, found[f"MP1_{index}"].drain) for index in range(8)} == {("inp", "vintn")}
    assert {(found[f"MP2_{index}"].gate, found[f"MP2_{index}"].drain) for index in range(8)} == {("inn", "vintp")}


def test_pmos_units_add_up_to_the_tail_and_legs():
    counts = Counter(device.name.split("_")[0] for device in sizes.devices(sizes.INTEGRATOR, capacitors=False))
    assert counts["MT"] == 16 and counts["MPD"] == 4 and counts["MPZ"] == 3
    # at balance the CMFB diode takes the source current less half the two tails
    sizing = sizes.INTEGRATOR
    assert sizing.source - sizing.cmfb_tail == sizing.sense.width / sizing.control.width
    # the fixed stack carries about 1.06 times the current per um of the 3 um diode at every corner,
    # so seven units of current need a little less than seven thirds of its width
    diode = sizing.load_diode.width / sizing.diode
    assert sizing.fixed * sizing.load.width / diode == pytest.approx((sizing.tail // 2 - 1) / 1.06, rel=0.02)


def test_stacked_load_unit_is_a_chain_to_the_rail():
    chain = sizes.units("ML", "n", "out", "g", "vss", Size(1.0, 100.0, series=2), 2)
    assert [(device.name, device.drain, device.source) for device in chain] == [
        ("ML_0_s0", "out", "ml_0_1"), ("ML_0_s1", "ml_0_1", "vss"),
        ("ML_1_s0", "out", "ml_1_1"), ("ML_1_s1", "ml_1_1", "vss")]


def test_reference_device_has_its_body_on_its_source():
    reference = [device for device in sizes.devices(sizes.INTEGRATOR, capacitors=False) if device.name == "MREF"]
    assert [(device.source, device.body, device.gate, device.drain) for device in reference] == [("vref", "vref", "vss", "vss")]


def test_cint_is_two_anti_parallel_arrays_of_equal_units():
    capacitors = [device for device in sizes.devices(sizes.INTEGRATOR) if isinstance(device, Capacitor)]
    plates = Counter((device.top, device.bottom) for device in capacitors)
    assert plates[("vintp", "vintn")] == plates[("vintn", "vintp")] == 12
    assert plates[("vss", "vss")] == 49 - 24
    assert {(device.width, device.length) for device in capacitors} == {(28.7, 28.7)}


def test_load_rows_put_the_diode_between_the_sides():
    rows = integrator.LOAD_ROWS
    assert sorted(rows) == ["D", "N", "P"]
    assert rows.index("D") == 1


def test_load_rows_that_miss_a_load_fail(monkeypatch):
    monkeypatch.setattr(integrator, "SIZING", replace(sizes.INTEGRATOR, fixed=2))
    with pytest.raises(ValueError, match="fixed loads"):
        integrator.load_rows(None)


@needs_magic
def test_layout_builds_with_every_port_labelled(tmp_path):
    import klayout.db as db
    path = integrator.build(str(tmp_path))
    layout = db.Layout()
    layout.read(str(path))
    texts = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(71, 5)).each() if shape.is_text()}
    assert texts == {name for name, _ in sizes.PORTS}
