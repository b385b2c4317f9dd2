import math

import pytest

from benches import filter_cal
from benches.decks import RunError, replace_search

LOOP = {"cal_code": 14.0, "cal_cycles": 131.0}
RESPONSE = {"code": 13.0, "exact_code": 13.62, "f3db_mhz": 9.91, "ripple_db": 0.56}


def test_results_known_answer():
    figures = filter_cal.results(LOOP, RESPONSE)
    assert figures["cal_code"] == 14
    assert figures["search_code"] == 13
    assert figures["cal_code_error"] == 1
    assert figures["cal_f3db_mhz"] == pytest.approx(9.91)
    assert figures["cal_cycles"] == 131


def test_code_error_either_side():
    assert filter_cal.results({**LOOP, "cal_code": 11.0}, RESPONSE)["cal_code_error"] == 2
    assert filter_cal.results(LOOP, {**RESPONSE, "code": 16.0})["cal_code_error"] == 2


@pytest.mark.parametrize("code", [-1.0, 32.0, 13.5, math.nan])
def test_code_outside_the_bank_fails(code):
    with pytest.raises(RunError):
        filter_cal.results({**LOOP, "cal_code": code}, RESPONSE)


@pytest.mark.parametrize("name", ["cal_code", "cal_cycles"])
def test_missing_loop_figure_fails(name):
    loop = {key: value for key, value in LOOP.items() if key != name}
    with pytest.raises(RunError):
        filter_cal.results(loop, RESPONSE)


@pytest.mark.parametrize("name", ["code", "exact_code", "f3db_mhz"])
def test_missing_filter_figure_fails(name):
    with pytest.raises(RunError):
        filter_cal.results(LOOP, {key: value for key, value in RESPONSE.items() if key != name})


def test_search_kept_and_loop_code_set():
    deck = "x\n.include benches/code_search.inc\necho \"code = $&search_code\"\n"
    body = replace_search(deck, filter_cal.after_search(9))
    assert body.index(".include benches/code_search.inc") < body.index("let set_code = 9") < body.index("echo \"code")
    with pytest.raises(RunError):
        replace_search("x\n", filter_cal.after_search(9))
