import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_tables as tables  # noqa: E402

CASES = Path(__file__).parent / "cases"
CUTOFF = {"name": "cutoff", "min": 9.7, "max": 10.3, "unit": "MHz"}
MARGIN = {"name": "opamp_pm", "min": 55, "unit": "deg"}
NOISE = {"name": "noise", "max": 200, "unit": "uVrms"}


def test_worst_is_nearest_a_limit_in_either_order():
    values = [(9.8, "ss_cold"), (10.25, "ff_hot")]
    assert tables.worst(values, CUTOFF) == (10.25, "ff_hot")
    assert tables.worst(values[::-1], CUTOFF) == (10.25, "ff_hot")
    margins = [(75.9, "ss_hot"), (79.3, "ff_cold")]
    assert tables.worst(margins, MARGIN) == (75.9, "ss_hot")
    assert tables.worst(margins[::-1], MARGIN) == (75.9, "ss_hot")
    noise = [(167.5, "ss_hot"), (168.0, "ff_hot")]
    assert tables.worst(noise[::-1], NOISE) == (168.0, "ff_hot")


def test_worst_without_a_limit_is_the_largest_magnitude():
    assert tables.worst([(12.7, "a"), (-18.4, "b")], {"name": "offset"}) == (-18.4, "b")


def test_limit_text():
    assert tables.limit_text(CUTOFF) == "9.7 to 10.3 MHz"
    assert tables.limit_text(MARGIN) == "55 deg or more"
    assert tables.limit_text({"max": 0}) == "0"
    assert tables.limit_text({}) == "none"


def test_values_read_back():
    values = tables.read_values(CASES / "crossings_values.csv")
    assert values[0] == ("cutoff", "fs", 9.9999, "schematic")


def test_figure_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("Doing analysis at TEMP = 27.0 and TNOM = 27.0\ncode = 11\nfit_zero_mhz = -81.5\n")
    figures = tables.read_figures(log)
    assert figures == {"code": 11.0, "fit_zero_mhz": -81.5}
    with pytest.raises(tables.TableError):
        tables.figure(figures, "fit_gain_db", log)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "values.csv")
    with pytest.raises(tables.TableError):
        tables.read_values(CASES / "crossings_garbled.csv")
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\ncutoff,tt,ten,MHz,schematic\n")
    with pytest.raises(tables.TableError):
        tables.read_values(bad)
    log = tmp_path / "command.log"
    log.write_text("code = eleven\n")
    with pytest.raises(tables.TableError):
        tables.read_figures(log)
    with pytest.raises(tables.TableError):
        tables.read_figures(tmp_path / "none.log")
