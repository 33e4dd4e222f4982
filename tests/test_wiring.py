import subprocess
from pathlib import Path

import pytest

from lavtrimcells.measure import wiring
from lavtrimcells.measure.trim import MeasureError

CASE = Path(__file__).parent / "cases" / "wiring_small.spice"


def test_totals_and_coupling_of_the_case():
    found = wiring.capacitors(CASE.read_text())
    assert wiring.total(found, "a") == pytest.approx(6.5e-15)
    assert wiring.total(found, "b") == pytest.approx(3.55e-15)
    assert wiring.between(found, "a", "b") == pytest.approx(1.25e-15)
    assert wiring.between(found, "b", "a") == pytest.approx(1.25e-15)


@pytest.mark.parametrize("text, farads", [("2f", 2e-15), ("2e-15", 2e-15), ("0.5p", 0.5e-12), ("3.1E-16", 3.1e-16), ("7F", 7e-15)])
def test_values_in_every_form(text, farads):
    assert wiring.value(text, "line") == pytest.approx(farads)


@pytest.mark.parametrize("text", ["two", "1.2x", "", "-1f"])
def test_a_garbled_or_negative_value_fails(text):
    with pytest.raises(MeasureError):
        wiring.value(text, "line")


def test_a_short_capacitor_line_fails():
    with pytest.raises(MeasureError, match="fewer than two nets"):
        wiring.capacitors("C1 a 1f\n")


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(MeasureError, match="no capacitor"):
        wiring.capacitors("X0 a b vdd vdd model w=1 l=1\n")


def test_a_net_without_capacitors_fails():
    with pytest.raises(MeasureError, match="no capacitor touches loadp"):
        wiring.figures(CASE.read_text())


def test_figures_of_named_nets():
    result = wiring.figures(CASE.read_text(), nets=("a", "b"), pairs=(("a", "b"),))
    assert result == pytest.approx({"wiring_a_ff": 6.5, "wiring_b_ff": 3.55, "coupling_a_b_ff": 1.25})


def test_main_without_a_netlist_fails(capsys):
    assert wiring.main([], {}) == 2
    assert wiring.main(["/nonexistent/x.spice"], {}) == 1
    assert wiring.main([str(CASE)], {}) == 1
    assert "no capacitor touches" in capsys.readouterr().err


def ac_capacitance(text, net, folder):
    """The capacitance at net from an AC run of ngspice on the capacitors alone, every other net grounded."""
    lines = ["* capacitance at one net", "iprobe 0 probe dc 0 ac 1"]
    for first, second, farads in wiring.capacitors(text):
        nodes = ["probe" if name == net else "0" for name in (first, second)]
        if nodes[0] != nodes[1]:
            lines.append(f"c{len(lines)} {nodes[0]} {nodes[1]} {farads:.6e}")
    lines += [".control", "set num_threads=1", "ac lin 1 1e6 1e6", "print abs(v(probe))", ".endc", ".end"]
    deck = folder / "probe.sp"
    deck.write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    magnitude = float(output.split("abs(v(probe)) =")[1].split()[0])
    return 1 / (2 * 3.141592653589793 * 1e6 * magnitude)


@pytest.mark.usefixtures("ngspice_installed")
def test_total_agrees_with_an_ac_run(tmp_path):
    text = CASE.read_text()
    for net in ("a", "b"):
        assert wiring.total(wiring.capacitors(text), net) == pytest.approx(ac_capacitance(text, net, tmp_path), rel=1e-3)
