"""Calibrations from the release of rst_n with the reference present, missing, and arriving late, on the
loop's transistors with the register from its RTL."""
import math
import sys

import numpy as np

from benches.decks import RunError, deck_body, environment, needed, run_deck
from benches.figures import report
from benches.spectrum import RecordError, read_record

SOURCE = "iiref vdd iref 20u"
LINES = [f"bit{bit}" for bit in range(5)]

# the reference steps on after the MSB decision of a calibration begun at the release (2.35 us)
ARRIVAL = 2.6e-6
RISE = 10e-9

# each run lasts a whole calibration after the release, or after the reference arrives
PERIODS = 136

CONTROL = """
.param tend={{{start}+{periods}*tclk}}
.csparam tend={{tend}}

.control
set num_threads=1
save v(cal_done) v(line0) v(line1) v(line2) v(line3) v(line4)
tran 0.5n $&tend 0 2n
echo "supply = $&vdd_value"
echo "period = $&tclk"
echo "release = $&trelease"
let done = v(cal_done)
let bit0 = v(line0)
let bit1 = v(line1)
let bit2 = v(line2)
let bit3 = v(line3)
let bit4 = v(line4)
set wr_singlescale
set wr_vecnames
wrdata {record} done bit0 bit1 bit2 bit3 bit4
.endc
.end
"""


def case_deck(body, name, arrival):
    """The calibration deck's circuit with the reference on from the start (arrival None), never
    (inf) or from arrival, and control lines that record cal_done and the code at the banks."""
    circuit, separator, _ = body.partition("\n.control\n")
    if not separator:
        raise RunError("the calibration deck has no control lines")
    if arrival is not None:
        if circuit.count(f"\n{SOURCE}\n") != 1:
            raise RunError(f"the calibration deck has no single line '{SOURCE}'")
        source = "iiref vdd iref 0" if math.isinf(arrival) else \
            f"iiref vdd iref pwl(0 0 {arrival:.6g} 0 {arrival + RISE:.6g} 20u)"
        circuit = circuit.replace(f"\n{SOURCE}\n", f"\n{source}\n")
    start = "trelease" if arrival is None or math.isinf(arrival) else f"{arrival:.6g}"
    return circuit + CONTROL.format(start=start, periods=PERIODS, record=f"{name}.txt")


def code_at(time, lines, supply, at):
    """The code on the five lines at one time inside the record."""
    if not time[0] <= at <= time[-1]:
        raise RunError(f"{at:.4g} s lies outside the record, {time[0]:.4g} to {time[-1]:.4g} s")
    return sum(1 << bit for bit, line in enumerate(lines) if np.interp(at, time, line) > supply / 2)


def marks(time, done, lines, supply, delay):
    """(time, code) for each rise of cal_done through half the supply, the code read delay later."""
    high = done > supply / 2
    rises = list(np.flatnonzero(high[1:] & ~high[:-1]) + 1)
    if high[0]:
        rises.insert(0, 0)
    return [(time[index], code_at(time, lines, supply, time[index] + delay)) for index in rises]


def read_case(path, figures):
    """Marks of one run, the code at the release and at the end, and whether cal_done ends high."""
    supply = needed(figures, "supply", path.stem)
    period = needed(figures, "period", path.stem)
    release = needed(figures, "release", path.stem)
    try:
        time, record = read_record(path, ["done", *LINES])
    except RecordError as error:
        raise RunError(str(error)) from None
    lines = [record[name] for name in LINES]
    return {
        "marks": marks(time, record["done"], lines, supply, period / 2),
        "released": code_at(time, lines, supply, release),
        "end": code_at(time, lines, supply, time[-1]),
        "done_at_end": bool(record["done"][-1] > supply / 2),
        "time": time,
        "lines": lines,
        "supply": supply,
        "period": period,
    }


def results(present, missing, late, arrival):
    """Figures of the bench from the three runs."""
    if len(present["marks"]) != 1:
        raise RunError(f"with the reference present cal_done rose {len(present['marks'])} times, not once")
    right = present["marks"][0][1]

    false_codes = sum(code != right for _, code in missing["marks"] + late["marks"])

    # the code at the release must stay until a calibration with the reference loads
    before = code_at(late["time"], late["lines"], late["supply"], arrival)
    kept_errors = int(missing["end"] != missing["released"]) + int(before != late["released"])

    reruns = [(time, code) for time, code in late["marks"] if time > arrival]
    loaded = bool(reruns) and reruns[-1][1] == right and late["done_at_end"] and late["end"] == right
    figures = {
        "right_code": right,
        "false_codes": false_codes,
        "kept_errors": kept_errors,
        "rerun_errors": 0 if loaded else 1,
        "missing_marks": len(missing["marks"]),
    }
    if reruns:
        figures["rerun_cycles"] = math.ceil((reruns[-1][0] - arrival) / late["period"])
    return figures


def measure():
    run = environment()
    netlist = f".include {run['netlist']}"
    body = deck_body("calibration")
    cases = {}
    for name, arrival, title in (("present", None, "reference present"),
                                 ("missing", math.inf, "reference missing"),
                                 ("late", ARRIVAL, "reference arriving after the MSB decision")):
        figures, _ = run_deck(name, f"cal_reference: {title}", case_deck(body, name, arrival), run, netlist)
        cases[name] = read_case(run["directory"] / f"{name}.txt", figures)
    return results(cases["present"], cases["missing"], cases["late"], ARRIVAL)


def main():
    return report("cal_reference", measure, (RunError, OSError))


if __name__ == "__main__":
    sys.exit(main())
