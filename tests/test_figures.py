import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.figures import read_figures, report  # noqa: E402


def test_figure_lines_are_read_and_others_left():
    log = "note: code 11\ncutoff_mhz = 10.12\n  gain_db = -0.5e0  \nfit_cgd_f = -1.9e-14\ntwo words = 3\n"
    assert read_figures(log) == {"cutoff_mhz": 10.12, "gain_db": -0.5, "fit_cgd_f": -1.9e-14}


def test_a_figure_with_no_number_fails():
    with pytest.raises(ValueError, match="ripple_db"):
        read_figures("cutoff_mhz = 10.1\nripple_db = nan?\n")


def test_a_log_without_figures_gives_none():
    assert read_figures("") == {}


def test_report_prints_figures_that_read_back(capsys):
    assert report("bench", lambda: {"cutoff_mhz": 10.125, "offset_mv": -0.25}, ValueError) == 0
    out = capsys.readouterr().out
    assert read_figures(out) == {"cutoff_mhz": 10.125, "offset_mv": -0.25}


def test_report_prints_a_named_error_and_fails(capsys):
    def measure():
        raise ValueError("no figure code")
    assert report("bench", measure, ValueError) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == "bench: no figure code\n"


def test_report_lets_other_errors_through():
    def measure():
        raise KeyError("code")
    with pytest.raises(KeyError):
        report("bench", measure, ValueError)
