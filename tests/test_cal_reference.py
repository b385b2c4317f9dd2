import math

import numpy as np
import pytest

from benches import cal_reference
from benches.decks import RunError

SUPPLY = 1.8
PERIOD = 25e-9
RELEASE = 100e-9
STOP = 6e-6
TIME = np.linspace(0, STOP, 6001)


def step_lines(changes):
    """Five lines holding codes from given times, (time, code) in order."""
    lines = [np.zeros_like(TIME) for _ in range(5)]
    for at, code in changes:
        for bit in range(5):
            lines[bit][TIME >= at] = SUPPLY * ((code >> bit) & 1)
    return lines


def run(changes, rises, falls=()):
    lines = step_lines(changes)
    done = np.zeros_like(TIME)
    for at in rises:
        done[TIME >= at] = SUPPLY
    for at in falls:
        done[TIME >= at] = 0
    return {
        "marks": cal_reference.marks(TIME, done, lines, SUPPLY, PERIOD / 2),
        "released": cal_reference.code_at(TIME, lines, SUPPLY, RELEASE),
        "end": cal_reference.code_at(TIME, lines, SUPPLY, TIME[-1]),
        "done_at_end": bool(done[-1] > SUPPLY / 2),
        "time": TIME,
        "lines": lines,
        "supply": SUPPLY,
        "period": PERIOD,
    }


PRESENT = ([(0, 12), (3.35e-6, 13)], [3.35e-6])
MISSING = ([(0, 12)], [])
LATE = ([(0, 12), (5.86e-6, 13)], [5.86e-6])


def test_marks_read_each_rise_with_its_code():
    lines = step_lines([(0, 12), (1e-6, 13), (3e-6, 22)])
    done = np.where((TIME >= 1e-6) & (TIME < 2e-6) | (TIME >= 3e-6), SUPPLY, 0.0)
    marks = cal_reference.marks(TIME, done, lines, SUPPLY, PERIOD / 2)
    assert [code for _, code in marks] == [13, 22]
    assert marks[0][0] == pytest.approx(1e-6, abs=2e-9)
    assert marks[1][0] == pytest.approx(3e-6, abs=2e-9)


def test_known_answer():
    figures = cal_reference.results(run(*PRESENT), run(*MISSING), run(*LATE), 2.6e-6)
    assert figures == {"right_code": 13, "false_codes": 0, "kept_errors": 0, "rerun_errors": 0,
                       "missing_marks": 0, "rerun_cycles": math.ceil((5.86e-6 - 2.6e-6) / PERIOD)}


def test_false_codes_counted_in_both_runs():
    missing = run([(0, 12), (3.35e-6, 15)], [3.35e-6])
    late = run([(0, 12), (3.35e-6, 12), (5.86e-6, 13)], [3.35e-6], [3.4e-6])
    figures = cal_reference.results(run(*PRESENT), missing, late, 2.6e-6)
    assert figures["false_codes"] == 2
    assert figures["missing_marks"] == 1
    assert figures["kept_errors"] == 1
    assert figures["rerun_errors"] == 1


def test_right_code_is_the_present_run():
    present = run([(0, 12), (3.35e-6, 15)], [3.35e-6])
    missing = run([(0, 12), (3.35e-6, 13)], [3.35e-6])
    figures = cal_reference.results(present, missing, run(*LATE), 2.6e-6)
    assert figures["right_code"] == 15
    assert figures["false_codes"] == 2


def test_silent_change_is_not_kept():
    missing = run([(0, 12), (3.35e-6, 20)], [])
    figures = cal_reference.results(run(*PRESENT), missing, run(*LATE), 2.6e-6)
    assert figures["false_codes"] == 0
    assert figures["kept_errors"] == 1


def test_rerun_missing_or_without_cal_done():
    figures = cal_reference.results(run(*PRESENT), run(*MISSING), run([(0, 12)], []), 2.6e-6)
    assert figures["rerun_errors"] == 1
    assert "rerun_cycles" not in figures
    dropped = run(LATE[0], LATE[1], [5.95e-6])
    assert cal_reference.results(run(*PRESENT), run(*MISSING), dropped, 2.6e-6)["rerun_errors"] == 1


def test_present_run_must_load_once():
    with pytest.raises(RunError):
        cal_reference.results(run(*MISSING), run(*MISSING), run(*LATE), 2.6e-6)


def test_code_read_outside_the_record_fails():
    lines = step_lines([(0, 12)])
    done = np.where(TIME >= STOP - 1e-9, SUPPLY, 0.0)
    with pytest.raises(RunError):
        cal_reference.marks(TIME, done, lines, SUPPLY, PERIOD / 2)


def test_record_without_its_columns_fails(tmp_path):
    record = tmp_path / "late.txt"
    record.write_text("time done bit0 bit1\n0 0 0 0\n1e-9 0 0 0\n2e-9 0 0 0\n")
    with pytest.raises(RunError):
        cal_reference.read_case(record, {"supply": SUPPLY, "period": PERIOD, "release": RELEASE})


def test_missing_deck_figure_fails(tmp_path):
    with pytest.raises(RunError):
        cal_reference.read_case(tmp_path / "late.txt", {"supply": SUPPLY, "period": PERIOD})


def test_deck_reference_source():
    body = "x\niiref vdd iref 20u\nriref vdd iref 1meg\n.control\ntran 1n 1u\n.endc\n.end\n"
    late = cal_reference.case_deck(body, "late", 2.6e-6)
    assert "iiref vdd iref pwl(0 0 2.6e-06 0 2.61e-06 20u)" in late
    assert ".param tend={2.6e-06+136*tclk}" in late
    assert "tran 1n 1u" not in late
    missing = cal_reference.case_deck(body, "missing", math.inf)
    assert "\niiref vdd iref 0\n" in missing and ".param tend={trelease+136*tclk}" in missing
    assert "\niiref vdd iref 20u\n" in cal_reference.case_deck(body, "present", None)
    with pytest.raises(RunError):
        cal_reference.case_deck(body.replace("20u", "10u"), "late", 2.6e-6)
    with pytest.raises(RunError):
        cal_reference.case_deck(body.replace(".control\n", ""), "late", 2.6e-6)
