"""Tone levels of transient records, for the two-tone, harmonic and power-up benches."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from benches.figures import report


class RecordError(Exception):
    pass


def read_record(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: too few lines")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise")
    return time, {name: table[:, names.index(name)] for name in columns}


def window_grid(time, start, period, periods, samples_per_period=1024):
    """Even sample times over whole periods from start, inside the record."""
    stop = start + periods * period
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise RecordError(f"record covers {time[0]:.3g} to {time[-1]:.3g} s, not the window {start:.3g} to {stop:.3g} s")
    count = samples_per_period * periods
    return start + np.arange(count) * (stop - start) / count


def tone_amplitudes(time, value, start, period, periods, frequencies, samples_per_period=1024):
    """Peak amplitude at each frequency, over whole periods of the common period."""
    grid = window_grid(time, start, period, periods, samples_per_period)
    count = len(grid)
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2 / count
    amplitudes = []
    for frequency in frequencies:
        index = frequency * periods * period
        if abs(index - round(index)) > 1e-6 or not 0 < round(index) < len(spectrum):
            raise RecordError(f"{frequency:.6g} Hz is not a bin of the window")
        amplitudes.append(abs(spectrum[round(index)]))
    return amplitudes


def db(ratio):
    return 20 * math.log10(ratio)


def dbv(peak):
    return db(peak / math.sqrt(2))


def iip3(arguments):
    time, record = read_record(arguments.record, ["vin", "vout"])
    f1, f2 = arguments.f1, arguments.f2
    im3 = abs(2 * f1 - f2)
    period = 1 / math.gcd(round(f1), round(f2))
    a1, a2 = tone_amplitudes(time, record["vin"], arguments.start, period, arguments.periods, [f1, f2])
    (product,) = tone_amplitudes(time, record["vout"], arguments.start, period, arguments.periods, [im3])
    gain = 10 ** (read_gain_db(arguments.gain_file) / 20)

    # the product at 2 f1 - f2 grows as a1 squared times a2
    intercept = math.sqrt(a1 * a1 * a2 / (product / gain))
    return {"iip3_dbv": dbv(intercept), "im3_dbv": dbv(product), "tone_dbv": dbv(math.sqrt(a1 * a2))}


def read_gain_db(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no gain file")
    words = path.read_text().split()
    try:
        return float(words[-1])
    except (IndexError, ValueError):
        raise RecordError(f"{path}: no gain in dB") from None


def hd3(arguments):
    time, record = read_record(arguments.record, ["vin", "vout"])
    period = 1 / arguments.tone
    harmonics = [order * arguments.tone for order in (1, 2, 3)]
    source = tone_amplitudes(time, record["vin"], arguments.start, period, arguments.periods, harmonics)
    fundamental, second, third = tone_amplitudes(time, record["vout"], arguments.start, period, arguments.periods,
                                                 harmonics)
    if source[0] == 0 or fundamental == 0:
        raise RecordError("no tone at the fundamental")

    # the ideal source's harmonics after the same interpolation are the floor that the time points leave
    floor = max(source[1:]) / source[0]
    ratios = {"hd3_dbc": third / fundamental, "hd2_dbc": second / fundamental}
    for name, ratio in ratios.items():
        if ratio <= floor * 10 ** (arguments.margin / 20):
            raise RecordError(f"{name} is within {arguments.margin:g} dB of the record's floor")
    return {**{name: db(ratio) for name, ratio in ratios.items()}, "out_peak_v": fundamental}


def settling(time, value, begin, end, band, level, offset, crossing=False):
    """Time after begin at which the value last leaves a band around its final level."""
    tail = (time >= end - 0.1 * (end - begin)) & (time <= end)
    if tail.sum() < 2:
        raise RecordError("too few points at the end of the settling window")
    final = value[tail].mean()
    if np.ptp(value[tail]) > band:
        raise RecordError("not settled at the end of the settling window")
    if abs(final - level) > offset:
        raise RecordError(f"settles at {final:.4g} V, more than {offset:.3g} V from {level:.4g} V")
    inside = (time >= begin) & (time <= end)
    outside = inside & (np.abs(value - final) > band)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if not crossing or last + 1 == len(time) or time[last + 1] > end:
        return time[last] - begin

    # where the straight line to the next point enters the band, so the figure does not move with the step
    edge = final + np.copysign(band, value[last] - final)
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return time[last] + share * (time[last + 1] - time[last]) - begin


def later_settling(time, record, begin, arguments, crossing=False):
    """Settling after begin of the later of the two outputs."""
    return max(settling(time, record[name], begin, arguments.quiet_end, arguments.band, arguments.level,
                        arguments.offset, crossing)
               for name in ("voutp", "voutn"))


def powerup(arguments):
    if not arguments.quiet_end <= arguments.idle_start < arguments.idle_end:
        raise RecordError("the window after the writes is empty or starts inside the settling window")
    time, record = read_record(arguments.record, ["voutp", "voutn"])
    settle = later_settling(time, record, arguments.ramp_end, arguments, crossing=True)

    # an output still drifting when the settling window ends would leave its level after the
    # writes away from the level it seemed to have settled to
    if time[-1] < arguments.idle_end * (1 - 1e-9):
        raise RecordError(f"record ends at {time[-1]:.3g} s, before the window after the writes ends")
    grid = np.linspace(arguments.idle_start, arguments.idle_end, 256)
    tail_start = arguments.quiet_end - 0.1 * (arguments.quiet_end - arguments.ramp_end)
    tail = (time >= tail_start) & (time <= arguments.quiet_end)
    for name in ("voutp", "voutn"):
        drift = np.interp(grid, time, record[name]).mean() - record[name][tail].mean()
        if abs(drift) > arguments.band:
            raise RecordError(f"{name} moves {drift * 1e3:.3g} mV after the settling window")

    return {"settle_us": settle * 1e6}


def tones(arguments):
    time, record = read_record(arguments.record, ["vin", "vout"])
    period = 1 / arguments.wanted
    frequencies = [arguments.wanted, arguments.blocker]
    source = tone_amplitudes(time, record["vin"], arguments.start, period, arguments.periods, frequencies)
    output = tone_amplitudes(time, record["vout"], arguments.start, period, arguments.periods, frequencies)
    if min(source) <= 1e-3 * np.abs(record["vin"]).max() or min(output) == 0:
        raise RecordError("a tone is missing from the source or the output")
    wanted, blocker = (db(out / src) for out, src in zip(output, source))
    return {"gain_db": wanted, "select_db": wanted - blocker}


def wake(arguments):
    time, record = read_record(arguments.record, ["voutp", "voutn"])
    return {"wake_us": later_settling(time, record, arguments.wake, arguments) * 1e6}


def parser():
    parser = argparse.ArgumentParser()
    modes = parser.add_subparsers(dest="mode", required=True)

    two_tone = modes.add_parser("iip3")
    two_tone.add_argument("record")
    two_tone.add_argument("--gain-file", required=True)
    two_tone.add_argument("--f1", type=float, default=20e6)
    two_tone.add_argument("--f2", type=float, default=41e6)
    two_tone.add_argument("--start", type=float, default=2e-6)
    two_tone.add_argument("--periods", type=int, default=1)

    harmonic = modes.add_parser("hd3")
    harmonic.add_argument("record")
    harmonic.add_argument("--tone", type=float, default=1e6)
    harmonic.add_argument("--start", type=float, default=2e-6)
    harmonic.add_argument("--periods", type=int, default=2)
    harmonic.add_argument("--margin", type=float, default=20.0)

    powerup = modes.add_parser("powerup")
    powerup.add_argument("record")
    powerup.add_argument("--ramp-end", type=float, required=True)
    powerup.add_argument("--quiet-end", type=float, required=True)
    powerup.add_argument("--idle-start", type=float, required=True)
    powerup.add_argument("--idle-end", type=float, required=True)
    powerup.add_argument("--band", type=float, default=5e-3)
    powerup.add_argument("--level", type=float, required=True)
    powerup.add_argument("--offset", type=float, default=50e-3)

    selectivity = modes.add_parser("tones")
    selectivity.add_argument("record")
    selectivity.add_argument("--wanted", type=float, default=1e6)
    selectivity.add_argument("--blocker", type=float, default=20e6)
    selectivity.add_argument("--start", type=float, required=True)
    selectivity.add_argument("--periods", type=int, default=1)

    power_down = modes.add_parser("wake")
    power_down.add_argument("record")
    power_down.add_argument("--wake", type=float, required=True)
    power_down.add_argument("--quiet-end", type=float, required=True)
    power_down.add_argument("--band", type=float, default=5e-3)
    power_down.add_argument("--level", type=float, required=True)
    power_down.add_argument("--offset", type=float, default=50e-3)

    return parser


def figures(argv):
    """The figures of one mode, from its command line."""
    arguments = parser().parse_args(argv)
    return {"iip3": iip3, "hd3": hd3, "powerup": powerup, "tones": tones,
            "wake": wake}[arguments.mode](arguments)


def main(argv=None):
    return report("spectrum", lambda: figures(argv), RecordError)


if __name__ == "__main__":
    sys.exit(main())
