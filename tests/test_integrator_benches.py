import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "integrator"
CASES = Path(__file__).resolve().parent / "cases" / "integrator"
needs_ngspice = pytest.mark.usefixtures("ngspice_installed")

sys.path.insert(0, str(BENCHES))

import netlist  # noqa: E402
import noise  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"integrator_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fit = load("fit")
cmfb = load("cmfb")
hand = load("noise_hand")

AMPLITUDE = 0.12
BAND = 10e3 - 10.0
KELVIN = 300.15
BOLTZMANN = 1.380649e-23


def cubic_hd3(g1, g3, amplitude=AMPLITUDE):
    """Third harmonic of g1 v + g3 v^3 driven by a sine, in dBc."""
    return 20 * math.log10(abs(g3 * amplitude ** 3 / 4) / abs(g1 * amplitude + 3 * g3 * amplitude ** 3 / 4))


def sweep_text(vin, current):
    return " v-sweep             current\n" + "".join(f"{v:.12e} {i:.12e}\n" for v, i in zip(vin, current))


def write_sweep(folder, vin, current):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.dat").write_text(sweep_text(vin, current))
    return {"SIGNOFF_DIR": str(folder)}


# fit.py: third harmonic from the DC transfer

@pytest.mark.parametrize("g3", [-0.0278e-6, 0.0278e-6, -0.9e-6])
def test_fit_gives_the_third_harmonic_of_a_cubic(g3):
    vin = np.arange(-200, 201) * 1e-3
    polynomial = fit.fitted(vin, 1.46e-6 * vin + g3 * vin ** 3)
    assert fit.third_harmonic(polynomial) == pytest.approx(cubic_hd3(1.46e-6, g3), abs=0.01)


def test_fit_compression_and_expansion_differ():
    vin = np.arange(-200, 201) * 1e-3
    compressive = fit.third_harmonic(fit.fitted(vin, 1e-6 * vin - 0.9e-6 * vin ** 3))
    expansive = fit.third_harmonic(fit.fitted(vin, 1e-6 * vin + 0.9e-6 * vin ** 3))
    assert compressive > expansive
    assert compressive == pytest.approx(cubic_hd3(1e-6, -0.9e-6), abs=0.01)
    assert expansive == pytest.approx(cubic_hd3(1e-6, 0.9e-6), abs=0.01)


def test_fit_ignores_the_sign_of_gm():
    vin = np.arange(-200, 201) * 1e-3
    positive = fit.third_harmonic(fit.fitted(vin, 1e-6 * vin - 0.1e-6 * vin ** 3))
    negative = fit.third_harmonic(fit.fitted(vin, -1e-6 * vin + 0.1e-6 * vin ** 3))
    assert positive == pytest.approx(negative, abs=1e-6)


def test_fit_main_prints_the_figure(tmp_path, capsys):
    vin = np.arange(-150, 151) * 1e-3
    environment = write_sweep(tmp_path, vin, 1.46e-6 * vin - 0.05e-6 * vin ** 3)
    assert fit.main(environment) == 0
    printed = capsys.readouterr().out
    value = float(re.search(r"^hd3_fit_dbc = (\S+)$", printed, re.M).group(1))
    assert value == pytest.approx(cubic_hd3(1.46e-6, -0.05e-6), abs=0.01)


def test_fit_span_just_inside():
    vin = np.linspace(-0.15, 0.15, 301)
    assert fit.transfer(sweep_text(vin, 1e-6 * vin))[0][0] == pytest.approx(-0.15)


@pytest.mark.parametrize("low, high", [(-0.149, 0.2), (-0.2, 0.149)])
def test_fit_span_just_short_fails(low, high):
    vin = np.linspace(low, high, 301)
    with pytest.raises(fit.MeasureError, match="spans"):
        fit.transfer(sweep_text(vin, 1e-6 * vin))


def test_fit_points_at_the_limit():
    vin = np.linspace(-0.15, 0.15, fit.POINTS)
    fit.fitted(vin, 1e-6 * vin)
    vin = np.linspace(-0.15, 0.15, fit.POINTS - 1)
    with pytest.raises(fit.MeasureError, match="fewer than"):
        fit.fitted(vin, 1e-6 * vin)


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_fit_residual_at_the_limit(share, passes):
    vin = np.arange(-150, 151) * 1e-3
    clean = 1e-6 * vin
    # an alternating step is orthogonal to any low-degree polynomial, so its rms is the residual
    current = clean + share * fit.RESIDUAL * np.ptp(clean) * (-1.0) ** np.arange(vin.size)
    if passes:
        fit.fitted(vin, current)
    else:
        with pytest.raises(fit.MeasureError, match="residual"):
            fit.fitted(vin, current)


def test_fit_flat_current_fails():
    vin = np.arange(-150, 151) * 1e-3
    with pytest.raises(fit.MeasureError, match="does not change"):
        fit.fitted(vin, np.full(vin.size, 1e-9))


@pytest.mark.parametrize("coefficients", [[1e-9, 0.0, 1e-6], [1e-9]])
def test_fit_without_fundamental_fails(coefficients):
    with pytest.raises(fit.MeasureError, match="no fundamental"):
        fit.third_harmonic(np.polynomial.Polynomial(coefficients))


def test_fit_falling_input_fails():
    vin = np.arange(150, -151, -1) * 1e-3
    with pytest.raises(fit.MeasureError, match="does not rise"):
        fit.transfer(sweep_text(vin, 1e-6 * vin))


@pytest.mark.parametrize("case, message", [
    ("sweep_empty.dat", "is empty"),
    ("sweep_garbled.dat", "not numbers"),
    ("sweep_columns.dat", "has the columns"),
])
def test_fit_bad_sweep_fails(tmp_path, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / "sweep.dat")
    assert fit.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "hd3_fit_dbc" not in captured.out


def test_fit_missing_sweep_fails(tmp_path, capsys):
    assert fit.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "sweep.dat" in capsys.readouterr().err


def test_fit_without_folder_fails(capsys):
    assert fit.main({}) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_fit_not_finite_fails():
    vin = np.arange(-150, 151) * 1e-3
    current = 1e-6 * vin
    current[10] = np.nan
    with pytest.raises(fit.MeasureError, match="not finite"):
        fit.transfer(sweep_text(vin, current))


# netlist.py: the loads of the outputs

def test_schematic_controlled_loads():
    circuit = netlist.read(CASES / "loads_schematic.spice", "asdm_integrator")
    loads = netlist.sized_loads(circuit, ("vintp", "vintn"), "vss", 0.5, 100.0)
    assert [chain.devices[0].name for chain in loads["vintp"]] == ["XMCP_0"]
    assert [chain.devices[0].name for chain in loads["vintn"]] == ["XMCN_0"]
    assert loads["vintp"][0].gate == "cmfb"


def test_schematic_load_chains_include_the_stacks():
    circuit = netlist.read(CASES / "loads_schematic.spice", "asdm_integrator")
    found = {chain.devices[0].name: (chain.length, len(chain.devices), chain.gate)
             for chain in netlist.chains(circuit, "vintp", "vss")}
    assert found == {"XMLP_0_s0": (200.0, 2, "vbl"), "XMCP_0": (100.0, 1, "cmfb")}


def test_extracted_stacks_in_either_order():
    circuit = netlist.read(CASES / "loads_extracted.spice", "asdm_integrator")
    loads = netlist.sized_loads(circuit, ("vintp", "vintn"), "vss", 0.5, 100.0)
    assert [device.name for device in loads["vintp"][0].devices] == ["X2", "X3", "X4", "X5", "X6"]
    assert [device.name for device in loads["vintn"][0].devices] == ["X7", "X8", "X9", "X10", "X11"]
    fixed = [chain for chain in netlist.chains(circuit, "vintn", "vss") if chain.gate == "a_10_20#"]
    assert [device.name for device in fixed[0].devices] == ["X12"]


def test_split_fingers_count_as_one_load():
    circuit = netlist.read(CASES / "loads_split.spice", "asdm_integrator")
    loads = netlist.sized_loads(circuit, ("vintp", "vintn"), "vss", 0.5, 100.0)
    assert sorted(chain.devices[0].name for chain in loads["vintp"]) == ["XMCP_0", "XMCP_1"]


@pytest.mark.parametrize("case, message", [
    ("loads_three.spice", "0 loads of W/L 0.5/100 from vintp"),
    ("loads_none.spice", "0 loads of W/L 0.5/100 from vintp"),
    ("loads_two_gates.spice", "not one net"),
])
def test_wrong_loads_are_refused(case, message):
    circuit = netlist.read(CASES / case, "asdm_integrator")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.sized_loads(circuit, ("vintp", "vintn"), "vss", 0.5, 100.0)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (".subckt asdm_integrator a b\nXM1 a b a b sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\n", "no .ends"),
    (".subckt asdm_integrator a b\nXM1 a b a b sky130_fd_pr__nfet_g5v0d10v5 W=1\n.ends\n", "without L="),
    (".subckt asdm_integrator a b\nXM1 a b a b sky130_fd_pr__nfet_g5v0d10v5 W=wide L=1\n.ends\n", "not a number"),
    (".subckt asdm_integrator a b\nR1 a b 1k\n.ends\n", "no transistor"),
    ("+ W=1\n", "continuation"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.subcircuit(text, "asdm_integrator")


def controlled(width_p, width_n=0.5, ports="vintp vintn vss"):
    return (f".subckt asdm_integrator {ports}\n"
            f"XA vintp cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 W={width_p} L=100\n"
            f"XB vintn cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 W={width_n} L=100\n.ends\n")


@pytest.mark.parametrize("width, found", [(0.504, True), (0.506, False), (0.496, True), (0.494, False)])
def test_load_size_tolerance(width, found):
    circuit = netlist.subcircuit(controlled(width), "asdm_integrator")
    if found:
        assert netlist.sized_loads(circuit, ("vintp", "vintn"), "vss", 0.5, 100.0)["vintp"][0].width == width
    else:
        with pytest.raises(netlist.NetlistError, match="0 loads"):
            netlist.sized_loads(circuit, ("vintp", "vintn"), "vss", 0.5, 100.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="No such file"):
        netlist.read(tmp_path / "absent.spice", "asdm_integrator")


# netlist.py: a schematic of sub-blocks, expanded

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
BLOCKS = f"""** a top sheet of two blocks, as xschem writes it
.subckt asdm_integrator vintp vintn vss
xloads vintp vintn cmfb vss loads
xcmfb vintp vintn cmfb vss sense
.ends
.subckt loads outp outn control vss
XMCP[0] outp control vss vss {NFET} L=100 W=0.5 nf=1
XMCN[0] outn control vss vss {NFET} L=100 W=0.5 nf=1
XMLP[1] outp vbl inner[0] vss {NFET} L=100 W=2 nf=1
XMLP[0] inner[0] vbl vss vss {NFET} L=100 W=2 nf=1
XMLN[0] outn vbl vss vss {NFET} L=200 W=2 nf=1
Vbl vbl 0 1
.ends
.subckt sense inp inn out vss
XMZ out out vss vss {NFET} L=10 W=1 nf=1
.ends
"""


def test_blocks_are_expanded_with_their_paths():
    circuit = netlist.subcircuit(BLOCKS, "asdm_integrator")
    names = {device.name: (device.drain, device.gate, device.source) for device in circuit.transistors}
    assert names == {"xloads.XMCP[0]": ("vintp", "cmfb", "vss"), "xloads.XMCN[0]": ("vintn", "cmfb", "vss"),
                     "xloads.XMLP[1]": ("vintp", "xloads.vbl", "xloads.inner[0]"),
                     "xloads.XMLP[0]": ("xloads.inner[0]", "xloads.vbl", "vss"),
                     "xloads.XMLN[0]": ("vintn", "xloads.vbl", "vss"), "xcmfb.XMZ": ("cmfb", "cmfb", "vss")}
    loads = netlist.sized_loads(circuit, ("vintp", "vintn"), "vss", 0.5, 100.0)
    assert [chain.devices[0].name for chain in loads["vintn"]] == ["xloads.XMCN[0]"]
    stacks = [chain for chain in netlist.chains(circuit, "vintp", "vss") if chain.gate == "xloads.vbl"]
    assert [device.name for device in stacks[0].devices] == ["xloads.XMLP[1]", "xloads.XMLP[0]"]


def test_flat_copy_names_each_device_without_brackets():
    circuit = netlist.subcircuit(BLOCKS, "asdm_integrator")
    lines = circuit.text().splitlines()
    assert lines[0] == ".subckt asdm_integrator vintp vintn vss" and lines[-1] == ".ends"
    assert not any(line.split()[-1] in ("loads", "sense") for line in lines)
    first = [line for line in lines if line.startswith("Xxloads_XMLP_1 ")][0]
    assert first.split()[:6] == ["Xxloads_XMLP_1", "vintp", "xloads.vbl", "xloads.inner[0]", "vss", NFET]
    assert "Vxloads_Vbl xloads.vbl 0 1" in lines
    assert netlist.flat_name("xloads.XMLP[1]") == "Xxloads_XMLP_1" and netlist.flat_name("X0") == "X0"


def test_break_moves_the_gates_inside_a_block():
    circuit = netlist.subcircuit(BLOCKS, "asdm_integrator")
    loads = netlist.sized_loads(circuit, ("vintp", "vintn"), "vss", 0.5, 100.0)
    devices = [chain.devices[0] for group in loads.values() for chain in group]
    text, load = cmfb.broken(BLOCKS, circuit, devices, "cmfb")
    gates = {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("X")}
    assert gates["Xxloads_XMCP_0"] == gates["Xxloads_XMCN_0"] == load == "cmfb_load"
    assert gates["Xxcmfb_XMZ"] == "cmfb"


@pytest.mark.parametrize("text, message", [
    (BLOCKS.replace("xcmfb vintp vintn cmfb vss sense", "xcmfb vintp vintn cmfb sense"), "3 nodes for the 4 ports"),
    (BLOCKS.replace("XMZ out out vss vss", "xagain inp inn out vss sense\nXMZ out out vss vss"), "holds itself"),
    (BLOCKS.replace("xcmfb vintp", f"Xxloads_XMCP_0 vintp cmfb vss vss {NFET} W=1 L=1\nxcmfb vintp"), "more than once"),
    (BLOCKS.replace(".ends\n.subckt sense", ".subckt sense"), ".subckt inside"),
    (BLOCKS + ".subckt loads a\n.ends\n", "defines loads twice"),
    (BLOCKS.replace("Vbl vbl 0 1", "Ebl vbl 0 outp 0 1"), "Ebl inside loads is not handled"),
])
def test_wrong_blocks_fail(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.subcircuit(text, "asdm_integrator")


# cmfb.py: the break

def test_break_moves_only_the_controlled_gates():
    path = CASES / "loads_extracted.spice"
    circuit = netlist.read(path, "asdm_integrator")
    loads = netlist.sized_loads(circuit, ("vintp", "vintn"), "vss", 0.5, 100.0)
    devices = [device for group in loads.values() for chain in group for device in chain.devices]
    text, load = cmfb.broken(path.read_text(), circuit, devices, "cmfb")
    assert load == "cmfb_load"
    lines = text.splitlines()
    assert lines[0] == ".subckt asdm_integrator_loop vdd vss inp inn ibias vintp vintn cmfb cmfb_load"
    gates = {line.split()[0]: line.split()[2] for line in lines if line.startswith("X")}
    for name in ("X2", "X3", "X4", "X5", "X6", "X7", "X8", "X9", "X10", "X11"):
        assert gates[name] == "cmfb_load"
    assert gates["X13"] == gates["X14"] == "cmfb"
    assert gates["X0"] == "a_10_20#"
    assert "Cw0 cmfb vss 1.2e-15" in lines and lines[-1].startswith(".ends")


def test_break_keeps_continuations_of_moved_devices():
    path = CASES / "loads_schematic.spice"
    circuit = netlist.read(path, "asdm_integrator")
    loads = netlist.sized_loads(circuit, ("vintp", "vintn"), "vss", 0.5, 100.0)
    devices = [chain.devices[0] for group in loads.values() for chain in group]
    text, _ = cmfb.broken(path.read_text(), circuit, devices, "cmfb")
    moved = [line for line in text.splitlines() if line.startswith("XMCP_0")][0]
    assert moved.split()[:5] == ["XMCP_0", "vintp", "cmfb_load", "vss", "vss"]
    assert moved.endswith("mult=1 m=1") and not any(line.startswith("+") for line in text.splitlines())


def test_break_takes_a_free_name():
    text = (".subckt asdm_integrator vintp vintn vss\nXA vintp cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=100\n"
            "XB vintn cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=100\nXC cmfb_load cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\n.ends\n")
    circuit = netlist.subcircuit(text, "asdm_integrator")
    _, load = cmfb.broken(text, circuit, circuit.transistors[:2], "cmfb")
    assert load == "cmfb_load_x"


# cmfb.py: Tian's combination and the margins

def driver_and_load(frequency, gain, driver, load_impedance):
    """Voltage and current runs of a unilateral loop: driver v = -gain v(load) behind driver, into load_impedance."""
    # voltage run: probe of 1 V from drive to load, so v(drive) - v(load) = 1
    follow = -gain - driver / load_impedance
    v_load = -1.0 / (1.0 - follow)
    v_drive = v_load + 1.0
    # current run: 1 A into the load side, probe at 0 V
    probe = -(1 + gain) * load_impedance / (driver + (1 + gain) * load_impedance)
    voltage = {"frequency": frequency, "drive_re": v_drive.real, "drive_im": v_drive.imag,
               "load_re": v_load.real, "load_im": v_load.imag}
    current = {"frequency": frequency, "probe_re": probe.real, "probe_im": probe.imag}
    return voltage, current


def test_tian_recovers_a_loaded_loop():
    frequency = np.logspace(0, 7, 141)
    s = 2j * np.pi * frequency
    gain = 1000 / (1 + s / (2 * np.pi * 100))
    driver = 1e6 + 0 * s
    load_impedance = 1e6 / (1 + s * 1e6 * 3e-12)
    voltage, current = driver_and_load(frequency, gain, driver, load_impedance)
    loop = cmfb.loop_gain(voltage, current)
    expected = gain * load_impedance / (driver + load_impedance)
    assert np.allclose(loop.gain, expected, rtol=1e-9)
    tv = -(voltage["drive_re"] + 1j * voltage["drive_im"]) / (voltage["load_re"] + 1j * voltage["load_im"])
    assert abs(tv[0] / expected[0] - 1) > 0.5


def two_poles(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain, first, second):
    # |T| = 1: (1 + x/p1^2)(1 + x/p2^2) = gain^2 with x = f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def test_margins_of_two_poles():
    frequency = np.logspace(-1, 8, 901)
    loop = cmfb.Loop(frequency, two_poles(frequency, 500, 100, 100e3))
    margin, unity, gain = cmfb.margins(loop)
    expected_margin, expected_unity = two_pole_margin(500, 100, 100e3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.005)
    assert gain == pytest.approx(20 * math.log10(500), abs=0.01)


def three_crossings(first_phase, last_phase):
    """|T| falls through 1, rises through it and falls again, with a flat phase across each crossing."""
    frequency = np.array([0.1, 1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6])
    magnitude = np.array([10.0, 10.0, 0.5, 0.5, 2.0, 2.0, 0.1, 0.1])
    phase = np.array([0.0, first_phase, first_phase, -90.0, -90.0, last_phase, last_phase, last_phase])
    return cmfb.Loop(frequency, magnitude * np.exp(1j * np.radians(phase)))


@pytest.mark.parametrize("first, last", [(-150.0, -100.0), (-100.0, -150.0)])
def test_least_margin_over_every_crossing(first, last):
    margin, unity, _ = cmfb.margins(three_crossings(first, last))
    assert margin == pytest.approx(30.0)
    # the first fall through unity, interpolated in log frequency and log magnitude
    assert unity == pytest.approx(10 ** (math.log(10) / (math.log(10) - math.log(0.5))))


@pytest.mark.parametrize("gain, message", [
    (two_poles(np.logspace(0, 8, 81), -500, 100, 1e5), "not a negative feedback"),
    (two_poles(np.logspace(0, 8, 81), 0.9, 100, 1e5), "not above 1"),
    (two_poles(np.logspace(0, 8, 81), 500, 1e7, 1e9), "still"),
])
def test_margins_refuse_a_loop_they_cannot_judge(gain, message):
    with pytest.raises(cmfb.MeasureError, match=message):
        cmfb.margins(cmfb.Loop(np.logspace(0, 8, 81), gain))


def test_margins_refuse_nan():
    frequency = np.logspace(0, 8, 81)
    gain = two_poles(frequency, 500, 100, 1e5)
    gain[40] = np.nan
    with pytest.raises(cmfb.MeasureError, match="not finite"):
        cmfb.margins(cmfb.Loop(frequency, gain))


def test_loop_gain_refuses_different_sweeps():
    frequency = np.logspace(0, 7, 71)
    s = 2j * np.pi * frequency
    voltage, current = driver_and_load(frequency, 1000 + 0 * s, 1e3 + 0 * s, 1e6 + 0 * s)
    current["frequency"] = current["frequency"][:-1]
    with pytest.raises(cmfb.MeasureError, match="different frequencies"):
        cmfb.loop_gain(voltage, current)


# cmfb.py: a known loop in ngspice

KNOWN_LOOP = """eamp raw 0 load 0 {sign}1000
rpole raw slow 1k
cpole slow 0 1.5915u
ebuffer buffered 0 slow 0 1
rdrive buffered drive 1meg
rload load 0 1meg
cload load 0 3.183p"""


@needs_ngspice
def test_known_loop_in_ngspice(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    voltage, current = cmfb.run(tmp_path, cmfb.deck(header, cells, [], KNOWN_LOOP.format(sign="-"), start=1.0, stop=1e8))
    loop = cmfb.loop_gain(voltage, current)
    s = 2j * np.pi * loop.frequency
    load_impedance = 1e6 / (1 + s * 1e6 * 3.183e-12)
    expected = 1000 / (1 + s * 1e3 * 1.5915e-6) * load_impedance / (1e6 + load_impedance)
    assert np.allclose(loop.gain, expected, rtol=1e-4)
    margin, unity, gain = cmfb.margins(loop)
    expected_margin, expected_unity = two_pole_margin(500, 1 / (2 * np.pi * 1e3 * 1.5915e-6), 1 / (2 * np.pi * 5e5 * 3.183e-12))
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.005)
    assert gain == pytest.approx(20 * math.log10(500), abs=0.01)


@needs_ngspice
def test_known_loop_with_the_wrong_sign_is_refused(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    voltage, current = cmfb.run(tmp_path, cmfb.deck(header, cells, [], KNOWN_LOOP.format(sign=""), start=1.0, stop=1e8))
    with pytest.raises(cmfb.MeasureError, match="not a negative feedback"):
        cmfb.margins(cmfb.loop_gain(voltage, current))


# cmfb.py: the command

def command_environment(tmp_path, case="loads_schematic.spice"):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(CASES / case), "SIGNOFF_VDD": "3.3"}


def fake_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return f"{folder}:/usr/bin:/bin"


@pytest.mark.parametrize("case, message", [
    ("loads_three.spice", "0 loads of W/L 0.5/100 from vintp"),
    ("loads_two_gates.spice", "not one net"),
])
def test_cmfb_refuses_other_loads(tmp_path, capsys, case, message):
    assert cmfb.main(command_environment(tmp_path, case)) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "pm_deg" not in captured.out


def test_cmfb_refuses_a_gate_that_is_a_port(tmp_path, capsys):
    path = tmp_path / "port.spice"
    path.write_text(controlled(0.5, ports="vintp vintn vss cmfb"))
    environment = command_environment(tmp_path)
    environment["SIGNOFF_NETLIST"] = str(path)
    assert cmfb.main(environment) == 1
    assert "is a port" in capsys.readouterr().err


def test_cmfb_without_environment_fails(capsys):
    assert cmfb.main({}) == 1
    assert "not set: SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD" in capsys.readouterr().err


def test_cmfb_without_its_netlist_fails(tmp_path, capsys):
    environment = command_environment(tmp_path)
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    assert cmfb.main(environment) == 1
    assert "no such file" in capsys.readouterr().err


def test_cmfb_with_a_garbled_supply_fails(tmp_path, capsys):
    environment = command_environment(tmp_path)
    environment["SIGNOFF_VDD"] = "3.3V"
    assert cmfb.main(environment) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: could not find a valid modelname'; exit 1", "ngspice failed"),
    ("exit 0", "wrote no"),
    ("cp " + str(CASES / "voltage_short_row.dat") + " voltage.dat; cp voltage.dat current.dat; exit 0", "voltage.dat"),
])
def test_cmfb_fails_when_the_simulation_does(tmp_path, capsys, monkeypatch, body, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", body))
    assert cmfb.main(command_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "pm_deg" not in captured.out


# noise.py: contributions and the load share

def test_contributions_are_read():
    found = noise.contributions((CASES / "contributions_good.txt").read_text())
    assert found["onoise_total"] == 5e-12


@pytest.mark.parametrize("case, message", [
    ("contributions_nan.txt", "negative or not numbers"),
    ("contributions_negative.txt", "negative or not numbers"),
    ("contributions_garbled.txt", "is not 'name = value'"),
    ("contributions_no_total.txt", "no onoise_total"),
])
def test_bad_contributions_fail(case, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.contributions((CASES / case).read_text())


def test_empty_contributions_fail():
    with pytest.raises(noise.NoiseError, match="no onoise_total"):
        noise.contributions("")


def test_load_share_sums_the_load_devices():
    found = noise.contributions((CASES / "contributions_good.txt").read_text())
    devices = noise.load_devices(netlist.read(CASES / "loads_schematic.spice", "asdm_integrator"))
    assert sorted(devices) == ["XMCN_0", "XMCP_0", "XMLN_0_s0", "XMLN_0_s1", "XMLP_0_s0", "XMLP_0_s1"]
    total, thermal = noise.load_share(found, devices)
    assert total == pytest.approx(math.sqrt(4 * 1e-24 + 2 * 4e-24))
    assert thermal == pytest.approx(math.sqrt(4 * 0.64e-24 + 2 * 2.56e-24))


def test_load_share_of_a_missing_device_fails():
    found = noise.contributions((CASES / "contributions_missing_device.txt").read_text())
    with pytest.raises(noise.NoiseError, match="XMCN_0"):
        noise.load_share(found, ["XMCP_0", "XMCN_0"])


def test_noise_main_prints_the_share(tmp_path, capsys):
    shutil.copy(CASES / "contributions_good.txt", tmp_path / "contributions.txt")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(CASES / "loads_schematic.spice")}
    assert noise.main(environment) == 0
    printed = capsys.readouterr().out
    assert "noise_load_pa = 3.4641" in printed and "noise_load_share_pct = 48" in printed


@pytest.mark.parametrize("case", ["contributions_nan.txt", "contributions_negative.txt"])
def test_noise_main_fails_on_the_kit_trap(tmp_path, capsys, case):
    shutil.copy(CASES / case, tmp_path / "contributions.txt")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(CASES / "loads_schematic.spice")}
    assert noise.main(environment) == 1
    captured = capsys.readouterr()
    assert "negative or not numbers" in captured.err and captured.out == ""


def test_noise_main_without_its_file_fails(tmp_path, capsys):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(CASES / "loads_schematic.spice")}
    assert noise.main(environment) == 1
    assert "contributions.txt" in capsys.readouterr().err


def test_noise_main_without_environment_fails(capsys):
    assert noise.main({}) == 2
    assert "SIGNOFF_DIR SIGNOFF_NETLIST" in capsys.readouterr().err


# noise_hand.py: the hand calculation

def test_chain_of_one_device_is_its_gm():
    assert hand.chain_gm([(3e-6, 1e-8, 5e-7)]) == pytest.approx(3e-6)


@pytest.mark.parametrize("top, bottom", [((3e-6, 1e-8, 5e-7), (2e-6, 4e-7, 1e-7)),
                                         ((2e-6, 4e-7, 1e-7), (3e-6, 1e-8, 5e-7))])
def test_chain_of_two_devices_in_both_orders(top, bottom):
    (gm1, gds1, gmbs1), (gm2, gds2, _) = top, bottom
    inner = (gm1 - gm2) / (gm1 + gmbs1 + gds1 + gds2)
    assert hand.chain_gm([top, bottom]) == pytest.approx(gm2 + gds2 * inner)


def test_chain_orders_give_different_gm():
    first, second = (3e-6, 1e-8, 5e-7), (2e-6, 4e-7, 1e-7)
    assert hand.chain_gm([first, second]) != pytest.approx(hand.chain_gm([second, first]))


def test_hand_noise_is_a_quarter_of_each_side():
    gm = 3.5e-6
    expected = math.sqrt(2 * 4 * BOLTZMANN * KELVIN * (2 / 3) * gm / 4 * BAND)
    assert hand.hand_noise([gm, gm], 27.0, (10.0, 10e3)) == pytest.approx(expected)


def test_hand_check_without_environment_fails(capsys):
    assert hand.main({}) == 2
    assert "not set" in capsys.readouterr().err


def test_hand_check_without_loads_fails(tmp_path, capsys):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt asdm_integrator vintp vintn vss vdd\n"
                    "XP vintp vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1\n.ends\n")
    environment = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(path),
                   "SIGNOFF_NETLIST": str(path), "SIGNOFF_TEMP": "27"}
    assert hand.main(environment) == 1
    assert "no nmos load chain" in capsys.readouterr().err


def test_the_hand_check_reads_the_noise_deck():
    lines, analysis, band = hand.noise_deck((BENCHES / "noise.sp").read_text())
    assert any(line.startswith("xdut ") for line in lines)
    assert not any(line.startswith(".control") for line in lines)
    assert analysis.startswith("noise v(sense) vdiff dec") and band == (10.0, 10e3)


@pytest.mark.parametrize("text, message", [
    ("title\nr1 a 0 1k\n.end\n", "no .control"),
    ("title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", "no noise analysis"),
    ("title\nr1 a 0 1k\n.control\nnoise v(a) v1 lin 10 1 10k\n.endc\n.end\n", "is not 'noise"),
    ("title\nr1 a 0 1k\n.control\nnoise v(a) v1 dec 10 low 10k\n.endc\n.end\n", "not a number"),
])
def test_the_hand_check_refuses_another_noise_deck(text, message):
    with pytest.raises(hand.HandError, match=message):
        hand.noise_deck(text)


# the decks on a behavioural stand-in, as signoff runs them

def run_deck(folder, deck, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n" + "".join(f".param {name}={value}\n" for name, value in parameters.items()))
    shutil.copy(CASES / "standin.spice", folder / "cells.spice")
    body = (BENCHES / deck).read_text().splitlines()[1:]
    (folder / "run.sp").write_text("* stand-in run\n.include header.spice\n.include cells.spice\n" + "\n".join(body) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return {name: float(value) for name, value in printed.items()}


STANDIN = {"g1": 1.46e-6, "g3": -0.0278e-6, "offset": 0.0, "rload": "1meg"}


@needs_ngspice
def test_integrator_deck_signs_and_harmonic(tmp_path):
    figures = run_deck(tmp_path, "integrator.sp", STANDIN)
    # a positive input pushes current into vintp, so Gm1 is positive
    assert figures["gm1_us"] == pytest.approx(1.46, rel=1e-3)
    assert figures["vcm_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(cubic_hd3(1.46e-6, -0.0278e-6), abs=0.1)
    assert fit.main({"SIGNOFF_DIR": str(tmp_path)}) == 0


@needs_ngspice
def test_integrator_deck_and_fit_agree(tmp_path, capsys):
    figures = run_deck(tmp_path, "integrator.sp", dict(STANDIN, g3=0.2e-6))
    assert fit.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    fitted = float(re.search(r"hd3_fit_dbc = (\S+)", capsys.readouterr().out).group(1))
    assert figures["hd3_dbc"] == pytest.approx(fitted, abs=0.1)
    assert fitted == pytest.approx(cubic_hd3(1.46e-6, 0.2e-6), abs=0.05)


@needs_ngspice
@pytest.mark.parametrize("offset", [2.5e-3, -4e-3])
def test_offset_deck_in_both_directions(tmp_path, offset):
    figures = run_deck(tmp_path, "offset.sp", dict(STANDIN, offset=offset))
    assert figures["offset_signed_mv"] == pytest.approx(offset * 1e3, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(abs(offset) * 1e3, abs=1e-3)


@needs_ngspice
def test_noise_deck_takes_half_of_each_load(tmp_path):
    figures = run_deck(tmp_path, "noise.sp", dict(STANDIN, rload="1meg"))
    # a load current i on one output sends i/2 through the short
    expected = math.sqrt(2 * 4 * BOLTZMANN * KELVIN / 1e6 / 4 * BAND)
    assert figures["noise_pa"] == pytest.approx(expected * 1e12, rel=0.01)
    noise.contributions((tmp_path / "contributions.txt").read_text())
