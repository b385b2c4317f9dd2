import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(tmp_path, case):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers.py", str(CASES / case), str(output)]) == 0
    lines = output.read_text().splitlines()
    return lines, {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def parameters(fields):
    return {key: float(value) for key, _, value in (field.partition("=") for field in fields[6:])}


def test_flipped_finger_joins_with_its_areas_swapped(tmp_path):
    _, found = devices(tmp_path, "fingers.spice")
    assert found["X0"][1:6] == ["outp", "inp", "tail", "vdd", "sky130_fd_pr__pfet_01v8"]
    merged = parameters(found["X0"])
    assert merged["nf"] == 2
    assert merged["w"] == pytest.approx(4)
    assert merged["ad"] == pytest.approx(1.0)
    assert merged["as"] == pytest.approx(0.55)
    assert merged["pd"] == pytest.approx(6.0)
    assert merged["ps"] == pytest.approx(3.3)
    assert "X1" not in found


def test_other_length_or_gate_stays_apart(tmp_path):
    _, found = devices(tmp_path, "fingers.spice")
    assert parameters(found["X2"])["nf"] == 1
    assert parameters(found["X3"])["l"] == 0.35
    assert found["X2"][2] == "inn" and found["X0"][2] == "inp"


def test_suffixed_area_is_read(tmp_path):
    _, found = devices(tmp_path, "fingers.spice")
    assert parameters(found["X4"])["as"] == pytest.approx(1396.56)
    assert parameters(found["X4"])["ps"] == pytest.approx(2000)


def test_other_elements_pass_unchanged(tmp_path):
    lines, found = devices(tmp_path, "fingers.spice")
    assert "X5 outp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines
    assert "Cw0 outp outn 1.5e-15" in lines
    assert lines[-1] == ".ends pair"


def test_garbled_size_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(CASES / "fingers_garbled.spice"), str(tmp_path / "out")]) == 1


def test_missing_netlist_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
