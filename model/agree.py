"""Op-amp macromodel fitted to the transistors at one corner, and the filter with it."""
import argparse
import math
import subprocess
import sys

import numpy as np

from benches.decks import ROOT, RunError, deck_body, environment, needed, replace_search, run_deck, set_param
from benches.figures import read_figures
from model import fit

PORTS = "inp inn outp outn vcm cmc_out cmc_in ib vdd vss"


def without_opamp(netlist):
    """The configured netlist with the transistor op-amp's subcircuit left out."""
    kept, skipping, found = [], False, False
    for line in netlist.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "boclin_opamp"]:
            skipping, found = True, True
        if not skipping:
            kept.append(line)
        if skipping and words[:1] == [".ends"]:
            skipping = False
    if not found or skipping:
        raise RunError("the netlist has no whole subcircuit boclin_opamp")
    return "\n".join(kept) + "\n"


def model_card(parameters):
    """The op-amp as the compiled model, in the ports of boclin_opamp."""
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f""".subckt boclin_opamp {PORTS}
nmodel {PORTS} fitted
.ends
.model fitted boclin_opamp {values}
"""


def block_fit(run):
    """Model parameters from the worst-loaded integrator on transistors."""
    netlist = f".include {run['netlist']}"
    body = (ROOT / "benches/model_block.inc").read_text()
    figures, _ = run_deck("block", "model_block: records for the op-amp model fit", body, run, netlist)
    frequency, signal = fit.read_ac(run["directory"] / "signal.txt")
    injected_frequency, injected = fit.read_ac(run["directory"] / "injected.txt")
    if not np.array_equal(frequency, injected_frequency):
        raise fit.FitError("the two block runs have different frequencies")
    gain, impedance = fit.thevenin(signal, injected)
    band = frequency <= 1e9
    response = fit.fit_response(frequency[band], gain[band])
    output = fit.fit_output(frequency, impedance)
    inputs = fit.fit_input(frequency, [signal, injected])
    loading = abs(signal["vod"][0] / signal["vid"][0]) / response["gain"]
    record = fit.read_columns(run["directory"] / "transfer.txt", ["half", "vid", "vod"])
    transfer = fit.fit_transfer(record["vid"], record["vod"], response["gain"], loading)
    idd = needed(figures, "block_idd_ma", "block") * 1e-3 - 50e-6
    return {**response, "rout": output["rout"], **inputs, **transfer, "idd": idd}


def search_removed(deck, code):
    """filter_ac's body at a fixed code in place of its search."""
    return replace_search(set_param(deck, "code", code), f"let search_code = {code}")


def filter_cutoffs(run, parameters):
    """Cutoff of the transistor filter at its chosen code and of the filter with the model there."""
    body = deck_body("filter_ac")
    netlist = run["netlist"].read_text()
    figures, _ = run_deck("transistors", "model_agree: filter on transistors", body, run, netlist)
    code = int(needed(figures, "code", "transistors"))
    transistors = needed(figures, "f3db_mhz", "transistors")
    cells = without_opamp(netlist) + model_card(parameters)
    figures, _ = run_deck("model", "model_agree: filter with the op-amp model", search_removed(body, code), run, cells)
    model = {name: needed(figures, name, "model") for name in ("f3db_mhz", "ripple_db", "rej20_db", "rej40_db")}
    return code, transistors, model


def agree(run):
    parameters = block_fit(run)
    code, transistors, model = filter_cutoffs(run, parameters)
    figures = {
        "cutoff_error_pct": 100 * abs(model["f3db_mhz"] - transistors) / transistors,
        "transistor_f3db_mhz": transistors,
        "code": code,
        **{f"model_{name}": value for name, value in model.items()},
        "fit_gain_db": 20 * math.log10(parameters["gain"]),
        "fit_pole1_mhz": parameters["pole1"] / 1e6,
        "fit_pole2_mhz": parameters["pole2"] / 1e6,
        "fit_zero_mhz": parameters["zero"] / 1e6,
        "fit_rout_ohm": parameters["rout"],
        "fit_cin_pf": parameters["cin"] * 1e12,
        "fit_cgd_ff": parameters["cgd"] * 1e15,
        "fit_swing_v": parameters["swing"],
        "fit_cubic": parameters["cubic"],
        "fit_idd_ma": parameters["idd"] * 1e3,
    }
    (run["directory"] / "parameters.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in parameters.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_cells(run):
    return without_opamp(run["netlist"].read_text()) + model_card(block_fit(run))


def sweep(run):
    """Cutoff at every code, with the model."""
    figures, _ = run_deck("sweep", "model_sweep: filter with the op-amp model at every code", deck_body("filter_sweep"), run, model_cells(run))
    for code in range(32):
        needed(figures, f"cutoff_mhz_{code}", "sweep")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def delay(run):
    """Group delay over the passband, with the model."""
    figures, _ = run_deck("delay", "model_delay: filter with the op-amp model, group delay", deck_body("filter_delay"), run, model_cells(run))
    for name in ("code", "f3db_mhz", "delay_1m_ns", "delay_peak_ns", "delay_variation_ns", "delay_ripple_band_ns"):
        print(f"{name} = {needed(figures, name, 'delay'):.6g}")


LEVELS_DBV = (-25, -20, -15, -10, -5, 0)


def iip3(run):
    """Out-of-band IIP3 against the level of each tone, with the model."""
    cells = model_cells(run)
    body = deck_body("filter_iip3")
    tone = ".param tone=0.4472"
    if body.count(tone) != 1:
        raise RunError("filter_iip3.sp no longer sets the tone once")
    for level in LEVELS_DBV:
        folder = run["directory"] / f"level_{-level}"
        peak = math.sqrt(2) * 10 ** (level / 20)
        run_deck("iip3", f"model_iip3: two tones of {level} dbv each", body.replace(tone, f".param tone={peak:.6g}"), run, cells, folder)
        post = subprocess.run([sys.executable, "-m", "benches.spectrum", "iip3", str(folder / "iip3.txt"),
                               "--gain-file", str(folder / "gain.txt"), "--start", "2e-6", "--periods", "1"],
                              cwd=ROOT, capture_output=True, text=True)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            raise RunError(f"spectrum post at {level} dBV: {post.stderr.strip()}")
        try:
            figures = read_figures(post.stdout)
        except ValueError as error:
            raise RunError(f"spectrum post at {level} dBV: {error}") from None
        if "iip3_dbv" not in figures:
            raise RunError(f"spectrum post at {level} dBV printed no iip3_dbv")
        print(f"iip3_dbv_at_minus{-level} = {figures['iip3_dbv']:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", choices=["agree", "sweep", "delay", "iip3"], default="agree")
    arguments = parser.parse_args()
    try:
        {"agree": agree, "sweep": sweep, "delay": delay, "iip3": iip3}[arguments.record](environment())
    except (RunError, fit.FitError, OSError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
