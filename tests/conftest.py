import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def require(tool):
    """Fail the calling test when tool is not on the path."""
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed: this test needs it", pytrace=False)


# session scope puts the check ahead of any module fixture that already runs the tool
@pytest.fixture(scope="session")
def magic_installed():
    require("magic")


@pytest.fixture(scope="session")
def ngspice_installed():
    require("ngspice")


def run_with_standin(folder, bench, standin):
    """Run a bench deck of the primitives with a stand-in subcircuit in place of the cell.

    Returns the exit code and the figures that the deck printed.
    """
    title, *body = (ROOT / bench).read_text().splitlines()
    deck = Path(folder) / "run.sp"
    deck.write_text("\n".join([title, ".param vdd=3.3", standin, *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def fake_ngspice(folder, script):
    """A PATH whose ngspice is a shell script, for drivers that must fail on what ngspice gives."""
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return str(folder) + os.pathsep + os.environ["PATH"]


def primitives_limit(figure):
    """The max of the row of signoff/primitives.toml that holds figure."""
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    return next(row["max"] for row in config["spec"] if row["figure"] == figure)


@pytest.fixture
def environment(tmp_path):
    """What signoff sets for a command bench, with an empty header and netlist."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_VDD": "3.3", "SIGNOFF_H_TARGET_MV": "5.0", "SIGNOFF_CORNER": "tt",
        "SIGNOFF_LOAD_WIRING_FF": "60.0", "SIGNOFF_COUPLING_WIRING_FF": "5.0", "SIGNOFF_PREAMP_WIRING_FF": "30.0",
    }
