"""One calibration of the tuning loop on transistors and kit cells, then the filter at the code it loaded."""
import sys

from benches.decks import SEARCH, RunError, deck_body, environment, needed, replace_search, run_deck
from benches.figures import report

LAST_CODE = 31


def after_search(code):
    """Control lines that keep the search's code and its fractional code, then set the loop's code."""
    return f"""{SEARCH}
let exact_code = search_code
if search_lo > 0
  let exact_code = search_lo - 1 + ln(search_fc/1e7)/ln(search_fc/search_keep)
end
echo "exact_code = $&exact_code"
let set_code = {code}
.include benches/set_code.inc"""


def loop_code(figures):
    code = needed(figures, "cal_code", "calibration")
    if code != int(code) or not 0 <= code <= LAST_CODE:
        raise RunError(f"calibration: code {code} is not a code of the bank")
    return int(code)


def results(loop, response):
    """Figures of the bench from the loop's run and the filter's run at its code."""
    code = loop_code(loop)
    search = needed(response, "code", "filter")
    return {
        "cal_code": code,
        "search_code": search,
        "cal_code_error": abs(code - search),
        "exact_code": needed(response, "exact_code", "filter"),
        "cal_f3db_mhz": needed(response, "f3db_mhz", "filter"),
        "cal_ripple_db": needed(response, "ripple_db", "filter"),
        "cal_cycles": needed(loop, "cal_cycles", "calibration"),
    }


def measure():
    run = environment()
    netlist = f".include {run['netlist']}"
    loop, _ = run_deck("calibration", "filter_cal: tuning loop through one calibration",
                       deck_body("calibration"), run, netlist)
    body = replace_search(deck_body("filter_ac"), after_search(loop_code(loop)))
    response, _ = run_deck("filter", "filter_cal: filter at the loop's code", body, run, netlist)
    return results(loop, response)


def main():
    return report("filter_cal", measure, (RunError, OSError))


if __name__ == "__main__":
    sys.exit(main())
