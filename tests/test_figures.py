import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.figures import read_figures  # noqa: E402


def test_figure_lines_are_read_and_others_left():
    log = "note: code 11\ncutoff_mhz = 10.12\n  gain_db = -0.5e0  \nfit_cgd_f = -1.9e-14\ntwo words = 3\n"
    assert read_figures(log) == {"cutoff_mhz": 10.12, "gain_db": -0.5, "fit_cgd_f": -1.9e-14}


def test_a_figure_with_no_number_fails():
    with pytest.raises(ValueError, match="ripple_db"):
        read_figures("cutoff_mhz = 10.1\nripple_db = nan?\n")


def test_a_log_without_figures_gives_none():
    assert read_figures("") == {}
