"""Datasheet figures at the five corners, from the sign-off run and the model's records."""
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from synth import ladder

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = range(32)
LEVELS_DBV = (-25, -20, -15, -10, -5, 0)
CUTOFF_BAND_MHZ = (9.7, 10.3)
IIP3_LIMIT_DBV = 10.0

# colour by temperature, line by process
STYLES = {
    "tt": dict(color="black", linestyle="-"),
    "ss_cold": dict(color="tab:blue", linestyle="-"),
    "ss_hot": dict(color="tab:red", linestyle="-"),
    "ff_cold": dict(color="tab:blue", linestyle="--"),
    "ff_hot": dict(color="tab:red", linestyle="--"),
}

SIZE = (6.4, 3.5)
DPI = 110
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")


class RecordError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None


def read_figures(path, names):
    """Each named `name = value` line of a log, which must appear once with a finite number."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise RecordError(f"{path}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not finite: {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_code(path):
    code = read_figures(path, ["code"])["code"]
    if code not in CODES:
        raise RecordError(f"{path}: code {code:g} is not a code of the bank")
    return int(code)


def read_table(path, columns):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0][0] != "frequency":
        raise RecordError(f"{path}: no frequency column in the header")
    header = lines[0]
    absent = [name for name in columns if name not in header]
    if absent:
        raise RecordError(f"{path}: no column {', '.join(absent)}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise RecordError(f"{path}: a row is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 10:
        raise RecordError(f"{path}: rows do not match the {len(header)} columns or are fewer than 10")
    if not np.isfinite(table).all() or not (np.diff(table[:, 0]) > 0).all():
        raise RecordError(f"{path}: a value is not finite or the frequency does not rise")
    return [table[:, 0]] + [table[:, header.index(name)] for name in columns]


def read_all(signoff, records):
    spec = Path(signoff) / "spec"
    model = Path(records) / "spec"
    data = {"response": {}, "cutoff": {}, "delay": {}, "iip3": {}, "transistor": {}}
    for corner in CORNERS:
        ac = spec / "filter_ac" / corner
        frequency, gain = read_table(ac / "response.txt", ["response_db"])
        data["response"][corner] = (frequency, gain, read_code(ac / "run.log"))

        sweep = model / "model_sweep" / corner / "command.log"
        figures = read_figures(sweep, [f"cutoff_mhz_{code}" for code in CODES])
        cutoff = np.array([figures[f"cutoff_mhz_{code}"] for code in CODES])
        data["cutoff"][corner] = (cutoff, read_code(sweep))

        folder = model / "model_delay" / corner
        frequency, delay = read_table(folder / "delay.txt", ["delay_ns"])
        data["delay"][corner] = (frequency, delay, read_code(folder / "command.log"))

        figures = read_figures(model / "model_iip3" / corner / "command.log",
                               [f"iip3_dbv_at_minus{-level}" for level in LEVELS_DBV])
        data["iip3"][corner] = np.array([figures[f"iip3_dbv_at_minus{-level}"] for level in LEVELS_DBV])

    # a run without filter_iip3 leaves the transistor markers out, one with it must have all five
    if (spec / "filter_iip3").is_dir():
        for corner in CORNERS:
            figures = read_figures(spec / "filter_iip3" / corner / "post.log", ["iip3_dbv", "tone_dbv"])
            data["transistor"][corner] = (figures["tone_dbv"], figures["iip3_dbv"])
    else:
        print(f"plot_datasheet: no {spec / 'filter_iip3'}, IIP3 drawn from the model alone", file=sys.stderr)
    return data


def label(corner, code=None):
    return corner if code is None else f"{corner}, code {code}"


def draw_response(data, path):
    figure, (whole, band) = plt.subplots(1, 2, figsize=SIZE)
    grid = data["tt"][0]
    ideal = 20 * np.log10(abs(ladder.Design().response(grid)))
    for axes in (whole, band):
        for corner, (frequency, gain, code) in data.items():
            axes.semilogx(frequency / 1e6, gain, linewidth=1, label=label(corner, code), **STYLES[corner])
        axes.semilogx(grid / 1e6, ideal, color="grey", linestyle=":", linewidth=1.5, label="ideal ladder")
        axes.set_xlabel("frequency (MHz)")
        axes.grid(True, which="both", alpha=0.3)
    whole.set_xlim(grid[0] / 1e6, grid[-1] / 1e6)
    whole.set_ylim(-110, 5)
    whole.set_ylabel("gain (dB)")
    whole.legend(loc="lower left", fontsize=7)
    band.set_xlim(0.1, 10)
    band.set_ylim(-1.5, 0.5)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_cutoff(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(*CUTOFF_BAND_MHZ, color="tab:green", alpha=0.2, linewidth=0, label="9.7 to 10.3 MHz")
    for corner, (cutoff, code) in data.items():
        axes.plot(CODES, cutoff, marker=".", markersize=4, linewidth=1, label=label(corner, code), **STYLES[corner])
        axes.plot(code, cutoff[code], marker="o", markersize=8, fillstyle="none", color=STYLES[corner]["color"])
    axes.set_xlabel("code")
    axes.set_ylabel("cutoff (MHz)")
    axes.set_xlim(-0.5, 31.5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_delay(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (frequency, delay, code) in data.items():
        axes.plot(frequency / 1e6, delay, linewidth=1, label=label(corner, code), **STYLES[corner])
    axes.set_xlim(0, 12)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("group delay (ns)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_iip3(model, transistor, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, iip3 in model.items():
        axes.plot(LEVELS_DBV, iip3, marker=".", linewidth=1, label=f"{corner}, model", **STYLES[corner])
    for corner, (tone, iip3) in transistor.items():
        axes.plot(tone, iip3, marker="D", markersize=6, fillstyle="none", linestyle="none", color=STYLES[corner]["color"])
    if transistor:
        axes.plot([], [], marker="D", fillstyle="none", linestyle="none", color="grey", label="transistors, filter_iip3")
    axes.axhline(IIP3_LIMIT_DBV, color="grey", linestyle="--", linewidth=1, label="limit, 10 dBV")
    axes.set_xlabel("level of each tone (dBV)")
    axes.set_ylabel("IIP3 (dBV)")
    axes.set_xlim(-26, 1)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/boclin", help="folder of the sign-off run")
    parser.add_argument("--records", default="build/model_records", help="folder of the model's records")
    parser.add_argument("--out", default="doc", help="folder for the figures")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    try:
        if not out.is_dir():
            raise RecordError(f"{out}: no such folder")
        data = read_all(arguments.signoff, arguments.records)
    except RecordError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    draw_response(data["response"], out / "response_corners.png")
    draw_cutoff(data["cutoff"], out / "model_cutoff_code.png")
    draw_delay(data["delay"], out / "model_group_delay.png")
    draw_iip3(data["iip3"], data["transistor"], out / "model_iip3_level.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
