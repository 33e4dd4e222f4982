import pytest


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
