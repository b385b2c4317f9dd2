"""filter_ac's code search on the filter, then boclin from power-up with that code written."""
import sys

from benches import spectrum
from benches.decks import RunError, deck_body, environment, needed, run_deck, set_param
from benches.figures import report

TONES = ["--start", "8e-6", "--periods", "1", "--ramp-end", "1e-6", "--quiet-end", "6.6e-6", "--level", "0.6"]
FIGURES = ("code", "code_reset", "code_first", "code_written", "code_errors", "power_mw")


def measure():
    run = environment()
    netlist = f".include {run['netlist']}"

    # the search on boclin's filter alone, since the register's flops have no operating point
    search, _ = run_deck("search", "filter_tran: code search on the filter", deck_body("filter_ac"), run,
                         netlist)
    code = int(needed(search, "code", "search"))

    body = set_param(deck_body("filter_tran"), "code", code)
    tran, _ = run_deck("tran", "filter_tran: boclin from power-up", body, run, netlist)
    figures = {name: needed(tran, name, "tran") for name in FIGURES}
    if figures["code"] != code:
        raise RunError(f"tran: wrote code {figures['code']:g}, not the search's {code}")
    figures.update(spectrum.figures(["tran", str(run["directory"] / "tran.txt"), *TONES]))
    return figures


def main():
    return report("filter_tran", measure, (RunError, OSError, spectrum.RecordError))


if __name__ == "__main__":
    sys.exit(main())
