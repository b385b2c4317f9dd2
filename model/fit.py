"""Parameter fit of the op-amp macromodel from the in-place block records."""
import math

import numpy as np
from scipy.optimize import least_squares

from benches.spectrum import RecordError, read_record


class FitError(Exception):
    pass


def read_columns(path, names):
    """Columns of a whitespace table whose first line names them, the first column rising."""
    try:
        _, columns = read_record(path, names)
    except RecordError as error:
        raise FitError(str(error)) from None
    return columns


def read_ac(path):
    """Frequency and the complex pin quantities of one block run."""
    names = ["frequency"] + [f"{name}_{part}" for name in ("vid", "vod", "iod", "iin") for part in ("re", "im")]
    columns = read_columns(path, names)
    frequency = columns["frequency"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{path}: frequency does not rise from above zero")
    return frequency, {name: columns[f"{name}_re"] + 1j * columns[f"{name}_im"] for name in ("vid", "vod", "iod", "iin")}


def thevenin(signal, injected):
    """Open-circuit gain and output impedance from two runs, vod = gain*vid - impedance*iod."""
    determinant = -signal["vid"] * injected["iod"] + signal["iod"] * injected["vid"]
    if np.any(np.abs(determinant) == 0):
        raise FitError("the two runs do not separate gain from output impedance")
    gain = (-signal["vod"] * injected["iod"] + signal["iod"] * injected["vod"]) / determinant
    impedance = (signal["vid"] * injected["vod"] - injected["vid"] * signal["vod"]) / determinant
    return gain, impedance


def two_pole_one_zero(frequency, gain, pole1, pole2, zero):
    """gain*(1 + s/z)/((1 + s/p1)(1 + s/p2)), with the poles and zero in hertz."""
    jf = 1j * np.asarray(frequency, dtype=float)
    return gain * (1 + jf / zero) / ((1 + jf / pole1) * (1 + jf / pole2))


def fit_response(frequency, response, iterations=20):
    """DC gain, poles and zero of gain*(1 + s/z)/((1 + s/p1)(1 + s/p2)), in hertz, p1 the lower.

    A linear Sanathanan-Koerner start, then least squares on log magnitude and phase.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or len(frequency) < 8:
        raise FitError("too few points to fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise FitError("a point is not finite or is zero")
    scale = frequency[-1]
    s = 1j * frequency / scale
    weight = np.ones(len(s))
    for _ in range(iterations):
        # response*(1 + a1 s + a2 s^2) = b0 + b1 s
        matrix = np.column_stack([np.ones_like(s), s, -response * s, -response * s * s]) / weight[:, None]
        target = response / weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]), rcond=None)
        b0, b1, a1, a2 = solution
        weight = np.abs(1 + a1 * s + a2 * s * s)
    poles = np.roots([a2, a1, 1.0])
    if b0 == 0 or b1 == 0 or np.any(np.abs(poles.imag) > 1e-6 * np.abs(poles.real)) or np.any(poles.real >= 0):
        raise FitError("the response has no two real left-half-plane poles and a zero")
    start = np.array([math.log(abs(b0)), *np.log(np.sort(-poles.real) * scale), scale * b0 / b1])
    sign = math.copysign(1.0, b0)

    def residual(values):
        model = sign * two_pole_one_zero(frequency, math.exp(values[0]), math.exp(values[1]), math.exp(values[2]), values[3])
        error = np.log(model / response)
        return np.concatenate([error.real, error.imag])

    zero_scale = abs(start[3])
    result = least_squares(residual, start, x_scale=[1, 1, 1, zero_scale])
    if not result.success:
        raise FitError(f"least squares: {result.message}")
    gain, pole_a, pole_b, zero = sign * math.exp(result.x[0]), math.exp(result.x[1]), math.exp(result.x[2]), result.x[3]
    pole1, pole2 = sorted([pole_a, pole_b])
    return {"gain": gain, "pole1": pole1, "pole2": pole2, "zero": zero}


def fit_output(frequency, impedance, low=5e6, high=500e6):
    """Output resistance and capacitance of one side, 1/Z = 1/rout + jw*cout over the loop's band."""
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 4:
        raise FitError("too few points in the output fit's band")
    admittance = 1 / impedance[band]
    conductance = np.mean(admittance.real)
    omega = 2 * np.pi * frequency[band]
    capacitance = np.sum(admittance.imag * omega) / np.sum(omega * omega)
    if conductance <= 0 or capacitance < 0:
        raise FitError(f"the output is not a resistance with a capacitance, {conductance:.3g} S, {capacitance:.3g} F")
    return {"rout": 1 / conductance, "cout": capacitance}


def fit_input(frequency, runs, top=50e6):
    """Input capacitance to ground and gate-drain capacitance from iin = jw(cin*vid + cgd*(vid + vod)).

    cgd bridges each input to the opposite output. It comes out negative where the pairs' drains
    are on the same side as their gates.
    """
    rows, target = [], []
    band = frequency <= top
    if band.sum() < 4:
        raise FitError("too few points below the input fit's top frequency")
    for run in runs:
        omega = 2 * np.pi * frequency[band]
        vid, vod, iin = run["vid"][band], run["vod"][band], run["iin"][band]
        rows.append(np.column_stack([1j * omega * vid, 1j * omega * (vid + vod)]))
        target.append(iin)
    matrix, target = np.vstack(rows), np.concatenate(target)
    scale = np.abs(target)
    matrix, target = matrix / scale[:, None], target / scale
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]), rcond=None)
    cin, cgd = solution
    if cin < 0:
        raise FitError(f"negative input capacitance, {cin:.3g} F")
    return {"cin": cin, "cgd": cgd}


def fit_transfer(vid, vod, gain, loading, share=0.1):
    """Swing and cubic term of swing*tanh((x + cubic*x^3)/swing), with x the open-circuit gain times vid.

    The in-place output is the open-circuit one times loading. The fit stops where the incremental
    gain falls under the given share of its value at zero, beyond which the first stage leaves its
    linear range.
    """
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if vid.shape != vod.shape or len(vid) < 5 or not (np.all(np.isfinite(vid)) and np.all(np.isfinite(vod))):
        raise FitError("the transfer record is short or not finite")
    if not 0 < loading <= 1 or gain <= 0:
        raise FitError(f"loading {loading:.3g} or gain {gain:.3g} is out of range")
    order = np.argsort(vid)
    vid, vod = vid[order], vod[order]
    if np.any(np.diff(vid) <= 0):
        raise FitError("the transfer repeats an input")
    slope = np.diff(vod) / np.diff(vid)
    middle = min(np.argmin(np.abs(vod)), len(slope) - 1)
    if slope[middle] <= 0:
        raise FitError("the transfer does not rise through zero")
    linear = slope > share * slope[middle]
    low, high = middle, middle
    while low > 0 and linear[low - 1]:
        low -= 1
    while high < len(slope) - 1 and linear[high + 1]:
        high += 1
    keep = slice(low, high + 2)
    if high - low < 3:
        raise FitError("too few points inside the fitted range")
    x = gain * (vid - np.interp(0.0, vod[keep], vid[keep]))
    y = vod / loading

    def residual(values):
        swing, cubic = values
        return swing * np.tanh((x[keep] + cubic * x[keep] ** 3) / swing) - y[keep]

    start = [np.max(np.abs(y[keep])), 0.0]
    result = least_squares(residual, start, bounds=([1e-3, -np.inf], [np.inf, np.inf]))
    if not result.success:
        raise FitError(f"least squares: {result.message}")
    swing, cubic = result.x
    reach = np.max(np.abs(x[keep]))
    if cubic < 0 and 3 * -cubic * reach * reach >= 1:
        raise FitError("the fitted cubic turns the transfer over inside its range")
    return {"swing": swing, "cubic": cubic}
