import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl"))
import json_to_spice  # noqa: E402

CASES = Path(__file__).parent / "cases"


def convert(design):
    return json_to_spice.subcircuit(design, "reg", json_to_spice.kit_ports(CASES / "tune_library.spice"))


def test_pins_follow_the_kit_order():
    lines = convert(json.loads((CASES / "tune_netlist.json").read_text())).splitlines()
    assert lines[1] == ".subckt reg clk d0 d1 q0 q1 vdd vss"
    assert "xcell0 clk d0 vss vss vdd vdd n7 lib__dff" in lines
    assert "xcell2 n7 vss vss vdd vdd q0 lib__buf" in lines
    assert "xcell3 n8 vss vss vdd vdd q1 lib__buf" in lines
    assert "xcell4 vdd vss vss vdd vdd n9 lib__buf" in lines


def test_unknown_cell_fails():
    design = json.loads((CASES / "tune_netlist.json").read_text())
    design["modules"]["reg"]["cells"]["flop0"]["type"] = "lib__latch"
    with pytest.raises(SystemExit):
        convert(design)


def test_open_pin_fails():
    design = json.loads((CASES / "tune_netlist.json").read_text())
    del design["modules"]["reg"]["cells"]["out0"]["connections"]["A"]
    with pytest.raises(SystemExit):
        convert(design)
