from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = (ROOT / "benches" / "boclin_cosim.inc").read_text()


def subcircuits(text):
    """Each subcircuit's ports and elements, continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "elements": {}}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["elements"][words[0]] = words[1:]
    return found


def product(name):
    return subcircuits((ROOT / "cells" / f"{name}.spice").read_text())[name]


def check_control(text):
    """The fixture's control is the product's with the register from its rtl and a flop on the decision."""
    cell, fixture = product("boclin_control"), subcircuits(text)["boclin_control_cosim"]
    assert fixture["ports"] == cell["ports"]
    register = cell["elements"].pop("xtune")
    rtl = fixture["elements"].pop("xtune")
    hold = fixture["elements"].pop("xhold")
    assert fixture["elements"] == cell["elements"]
    assert register[-1] == "boclin_tune" and rtl[-1] == "boclin_tune_cosim"
    renamed = {"decision": hold[-2]}
    assert rtl[:-1] == [renamed.get(node, node) for node in register[:-1]]
    assert hold[:3] == ["clk", "decision", "rst_n"]


def check_boclin(text):
    cell, fixture = product("boclin"), subcircuits(text)["boclin_cosim"]
    assert fixture["ports"] == cell["ports"]
    assert fixture["elements"].pop("xcontrol") == cell["elements"].pop("xcontrol")[:-1] + ["boclin_control_cosim"]
    assert fixture["elements"] == cell["elements"]


def test_control_matches_the_product_but_for_the_register():
    check_control(FIXTURE)


def test_boclin_matches_the_product_but_for_its_control():
    check_boclin(FIXTURE)


@pytest.mark.parametrize("old, new", [("cw_sample sample vss 20f", "cw_sample sample vss 30f"),
                                      ("+ loop_pd vdd vss", "+ loop_pd vss vdd"),
                                      ("xhold clk decision", "xhold clk sample")])
def test_a_changed_control_fails(old, new):
    assert old in FIXTURE
    with pytest.raises(AssertionError):
        check_control(FIXTURE.replace(old, new))


def test_a_changed_line_load_fails():
    assert "ccode4 code4 vss 60f" in FIXTURE
    with pytest.raises(AssertionError):
        check_boclin(FIXTURE.replace("ccode4 code4 vss 60f", "ccode4 code4 vss 6f"))
