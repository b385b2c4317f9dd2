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


def convert_cosim(design):
    return json_to_spice.cosim_subcircuit(design, "reg", json_to_spice.kit_ports(CASES / "tune_library.spice"))


def test_cosim_bridges_take_each_port_from_its_top_bit():
    lines = convert_cosim(json.loads((CASES / "tune_netlist.json").read_text())).splitlines()
    assert lines[1] == ".subckt reg_cosim clk d0 d1 q0 q1 vdd vss"
    assert "abridge_in [clk d1 d0] [clk_in d1_in d0_in] reg_in" in lines
    assert "artl [clk_in d1_in d0_in] [q1_out q0_out] reg_rtl" in lines
    assert "abridge_out [q1_out q0_out] [q1_logic q0_logic] reg_out" in lines


def test_cosim_keeps_the_gate_netlists_drivers_only():
    lines = convert_cosim(json.loads((CASES / "tune_netlist.json").read_text())).splitlines()
    cells = [line for line in lines if line.startswith("x")]
    assert cells == ["xdriver_q0 q0_logic vss vss vdd vdd q0 lib__buf",
                     "xdriver_q1 q1_logic vss vss vdd vdd q1 lib__buf"]


def test_cosim_driver_follows_its_cell():
    design = json.loads((CASES / "tune_netlist.json").read_text())
    design["modules"]["reg"]["cells"]["out1"]["type"] = "lib__bigbuf"
    library = {**json_to_spice.kit_ports(CASES / "tune_library.spice"), "lib__bigbuf": ["A", "VGND", "VPWR", "X"]}
    lines = json_to_spice.cosim_subcircuit(design, "reg", library).splitlines()
    assert "xdriver_q1 q1_logic vss vdd q1 lib__bigbuf" in lines


def test_cosim_output_without_a_single_input_driver_fails():
    design = json.loads((CASES / "tune_netlist.json").read_text())
    del design["modules"]["reg"]["cells"]["out0"]
    with pytest.raises(SystemExit):
        convert_cosim(design)
    design = json.loads((CASES / "tune_netlist.json").read_text())
    design["modules"]["reg"]["cells"]["flop1"]["connections"]["Q"] = [6]
    del design["modules"]["reg"]["cells"]["out1"]
    with pytest.raises(SystemExit):
        convert_cosim(design)


def test_cosim_needs_pin_directions():
    design = json.loads((CASES / "tune_netlist.json").read_text())
    del design["modules"]["reg"]["cells"]["out0"]["port_directions"]
    with pytest.raises(SystemExit):
        convert_cosim(design)
