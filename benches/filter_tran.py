"""filter_ac's code search on the filter, then boclin from power-up with that code written, beside
the filter's tones at that code."""
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import spectrum
from benches.decks import RunError, deck_body, environment, needed, run_deck, set_param
from benches.figures import report

POWERUP = ["--ramp-end", "1e-6", "--quiet-end", "6.6e-6", "--idle-start", "7.05e-6", "--idle-end", "7.2e-6",
           "--level", "0.6"]
TONES = ["--start", "0.8e-6", "--periods", "1"]
FIGURES = ("code", "code_reset", "code_first", "code_written", "code_errors", "power_mw")


def measure():
    run = environment()
    netlist = f".include {run['netlist']}"

    # the search on boclin's filter alone, since the register's flops have no operating point
    search, _ = run_deck("search", "filter_tran: code search on the filter", deck_body("filter_ac"), run,
                         netlist)
    code = int(needed(search, "code", "search"))

    # the two transients side by side, one ngspice each, and both waited for
    decks = {"powerup": ("filter_tran: boclin from power-up", set_param(deck_body("filter_powerup"), "code", code)),
             "tones": ("filter_tran: the filter's tones", set_param(deck_body("filter_tones"), "code", code))}
    with ThreadPoolExecutor(len(decks)) as pool:
        runs = {name: pool.submit(run_deck, name, title, body, run, netlist) for name, (title, body) in decks.items()}
        powerup, _ = runs["powerup"].result()
        runs["tones"].result()

    figures = {name: needed(powerup, name, "powerup") for name in FIGURES}
    if figures["code"] != code:
        raise RunError(f"powerup: wrote code {figures['code']:g}, not the search's {code}")
    figures.update(spectrum.figures(["tones", str(run["directory"] / "tones.txt"), *TONES]))
    figures.update(spectrum.figures(["powerup", str(run["directory"] / "powerup.txt"), *POWERUP]))
    return figures


def main():
    return report("filter_tran", measure, (RunError, OSError, spectrum.RecordError))


if __name__ == "__main__":
    sys.exit(main())
