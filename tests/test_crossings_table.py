import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import crossings_table  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_each_code_keeps_its_own_worst_margin():
    values, corners = crossings_table.read_values([str(CASES / "crossings_values.csv")])
    assert corners == ["fs", "sf"]
    assert values[("opamp_pm", "code=0", "fs")] == 81.5
    assert values[("opamp_pm", "code=31", "fs")] == 77.25
    assert values[("opamp_pm", "code=0", "sf")] == 83.0
    assert values[("opamp_pm", "code=31", "sf")] == 79.0


def test_table_rows_follow_the_corners():
    values, corners = crossings_table.read_values([str(CASES / "crossings_values.csv")])
    lines = crossings_table.table(values, corners).splitlines()
    fs = lines.index("   * - fs")
    sf = lines.index("   * - sf")
    assert lines[fs + 1:fs + 4] == ["     - 10", "     - 81.5", "     - 77.25"]
    assert lines[sf + 1:sf + 4] == ["     - 10.11", "     - 83", "     - 79"]


def test_a_missing_figure_is_written_as_not_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncutoff,fs,10.0,MHz,schematic\nripple,sf,0.5,dB,schematic\n")
    values, corners = crossings_table.read_values([str(path)])
    text = crossings_table.table(values, corners)
    assert text.count("not run") == 2


def test_a_figure_given_twice_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncutoff,fs,10.0,MHz,schematic\ncutoff,fs,10.1,MHz,schematic\n")
    with pytest.raises(ValueError):
        crossings_table.read_values([str(path)])


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        crossings_table.read_values([str(CASES / "crossings_garbled.csv")])


def test_empty_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        crossings_table.read_values([str(path)])


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["crossings_table.py", str(tmp_path / "none.csv"), "--run", "make crossings", "--netlist", "the schematic"])
    assert crossings_table.main() == 1


def test_codes_left_counts_to_the_nearer_end(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncode,fs,27,,schematic\ncode,sf,3,,schematic\n")
    values, corners = crossings_table.read_values([str(path)])
    assert crossings_table.codes_left(values, corners) == {"fs": 4, "sf": 3}
    lines = crossings_table.table(values, corners).splitlines()
    fs = lines.index("   * - fs")
    assert lines[fs + 1:fs + 3] == ["     - 27", "     - 4"]


def test_a_code_outside_the_bank_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncode,fs,33,,schematic\n")
    values, corners = crossings_table.read_values([str(path)])
    with pytest.raises(ValueError):
        crossings_table.table(values, corners)


def test_rows_keep_only_the_named_columns():
    values, corners = crossings_table.read_values([str(CASES / "crossings_values.csv")])
    lines = crossings_table.table(values, corners, ["cutoff"]).splitlines()
    fs = lines.index("   * - fs")
    assert lines[fs + 1:] == ["     - 10", "   * - sf", "     - 10.11"]


def test_an_unknown_row_fails():
    values, corners = crossings_table.read_values([str(CASES / "crossings_values.csv")])
    with pytest.raises(ValueError):
        crossings_table.table(values, corners, ["cutof"])
