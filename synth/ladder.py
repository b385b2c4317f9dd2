"""Leapfrog synthesis of the fifth-order 0.5 dB Chebyshev channel filter.

python3 -m synth.ladder prints the design, and --write regenerates
cells/boclin_filter_values.spice from it.
"""

import argparse
import pathlib

import numpy as np
from scipy import integrate, optimize

ORDER = 5
RIPPLE_DB = 0.5
F3DB = 10e6
R_LEVEL = 5e3
R_MIXER = 200.0

# the input branch is made this much stronger to centre the 1 MHz gain over the corners, where
# the op-amps' finite gain took it to -0.09 dB (ss_hot) and -0.50 dB (ff_cold)
GAIN_TRIM_DB = 0.25

UNITS = 31
C0_PLATES = 6
CU_SHARE = 1.1 * 0.70 / UNITS
# two units under 0.70 of nominal moves the corners' codes from 1 to 26 onto 3 to 28
C0_SHARE = 0.70 - 2 * CU_SHARE
SWITCH_UM_PER_PF = 20.0

K_BOLTZMANN = 1.380649e-23
NOISE_BAND = (10e3, 10e6)
NOISE_TEMP = 85.0

# res_high_po as the kit models it. the widest fixed width divides the body mismatch by 4.1
# against 1.41 um, and each resistor is split into segments because the kit puts half of its
# capacitance to substrate at each end, where a lone device would show the benches no lag
RES_WIDTH = 5.73
SEGMENTS = 3
SHEET = {"low": 277.0, "nom": 325.0, "high": 370.0}
HEAD = {"low": 0.875, "nom": 1.0, "high": 1.125}
HEAD_SHEET = 345.8312
TC1, TC2, TNOM = 0.514e-3, 0.122e-5, 30.0
R_CENTRE_TEMP = 27.0
# the fet corners move the poly's width by twice sw_polycd, 11 nm at ss and ff
POLY_CD = {"ss": 0.011, "tt": 0.0, "ff": -0.011}
RES_CAP_AREA = 0.106e-15
RES_CAP_HEAD = 2.08

# the loop's preamplifier loads and nulling resistor stay narrow, where speed matters more than match
LOAD_WIDTH = 1.41
LOAD_OHM = 5e3

# res_generic_po in series with each bank, so that r*c = LEAD_TIME cancels the op-amps'
# excess phase; the time was set by filter_ac's ripple at the five corners. each bank adds the
# lag of the segmented resistors into it
LEAD_TIME = 350e-12
POLY_SHEET = 48.2
POLY_WIDTH = 4.0
POLY_DW = 0.056

# cap_mim_m3_1 at nominal, c0 split because one plate is 30 um at most
MIM_AREA = 2.0e-15
MIM_DW = 0.15

# replica of the tuning loop, a copy of bank 3 charged by vr / rr for WINDOW and compared with k vr,
# so the decision changes where rr * c = WINDOW / k, at REPLICA_CODE of the filter's codes at tt.
# the sar returns the floor, so the threshold belongs half a code above the filter's 10 mhz code.
# the op-amps and the replica move the two apart by 2.6% of c from ss_cold to ff_hot, and 13.5 (the
# 10 mhz code is 13.36 at tt) balances the worst error of a die lying between two codes, half a
# code being 0.9% of cutoff at the cold corners and 1.6% at the hot ones.
# REPLICA_PARASITIC is what rctune_block measured at tt beyond this formula: the mim plates' edges,
# about 0.33 pf, and the loop's own 0.17 pf (ramp node, charge at the reset's release, the
# comparator's lag)
WINDOW = 8 * 25e-9
THRESHOLD_RATIO = 12 / 8
REPLICA_BANK = 3
REPLICA_SEGMENTS = 6
REPLICA_CODE = 13.5
REPLICA_PARASITIC = 0.493e-12

GRID = 0.005
ROOT = pathlib.Path(__file__).resolve().parent.parent
VALUES = ROOT / "cells" / "boclin_filter_values.spice"


def chebyshev_g(order=ORDER, ripple_db=RIPPLE_DB):
    beta = np.log(1 / np.tanh(ripple_db * np.log(10) / 40))
    gamma = np.sinh(beta / (2 * order))
    k = np.arange(1, order + 1)
    a = np.sin((2 * k - 1) * np.pi / (2 * order))
    b = gamma**2 + np.sin(k * np.pi / order) ** 2
    g = [2 * a[0] / gamma]
    for i in range(1, order):
        g.append(4 * a[i - 1] * a[i] / (b[i - 1] * g[i - 1]))
    return np.array(g)


def leapfrog():
    """Signal-flow graph g_k x_k' = sum_j A_kj x_j + b_k u of the ladder.

    States are V1, I2, V3, I4, V5 with unit terminations. The input
    branch carries 2u, so the DC gain is 1.
    """
    a = np.zeros((ORDER, ORDER))
    for k in range(ORDER - 1):
        a[k, k + 1] = -1.0
        a[k + 1, k] = 1.0
    a[0, 0] = -1.0
    a[-1, -1] = -1.0
    b = np.zeros(ORDER)
    b[0] = 2.0
    return a, b


def states(w, g, a, b):
    """State phasors for a unit input at normalised frequencies w."""
    w = np.atleast_1d(w)
    return np.array([np.linalg.solve(1j * x * np.diag(g) - a, b) for x in w])


def cutoff_ratio(g):
    a, b = leapfrog()
    drop = lambda w: abs(states(w, g, a, b)[0, -1]) - 10 ** (-3 / 20)
    return optimize.brentq(drop, 1.0, 1.5, xtol=1e-12)


def peaks(g):
    """Peak of each state relative to the output's peak, and where it is."""
    a, b = leapfrog()
    w = np.linspace(0, 1.5, 3001)
    mag = abs(states(w, g, a, b))
    top, where = [], []
    for k in range(ORDER):
        i = int(np.argmax(mag[:, k]))
        if i == 0:
            top.append(mag[0, k])
            where.append(0.0)
            continue
        best = optimize.minimize_scalar(
            lambda x: -abs(states(x, g, a, b)[0, k]),
            bounds=(w[i - 1], w[i + 1]), method="bounded",
            options={"xatol": 1e-9})
        top.append(-best.fun)
        where.append(best.x)
    top = np.array(top)
    return top / top[-1], np.array(where)


def resistor(l, sheet="nom", temp=R_CENTRE_TEMP, w=RES_WIDTH, process="tt"):
    """One res_high_po device, its head lumped with its body as in the kit."""
    weff = w - 0.001 + POLY_CD[process]
    head = HEAD_SHEET * HEAD[sheet] / (weff + 0.1558)
    dt = temp - TNOM
    body = SHEET[sheet] * (l + 0.247) / weff * (1 + TC1 * dt + TC2 * dt**2)
    return head + body


def resistor_length(value, segments=SEGMENTS, w=RES_WIDTH):
    """Length of each of the equal segments that make value in series."""
    l = optimize.brentq(lambda l: segments * resistor(l, w=w) - value, 0.0, 1e4, xtol=1e-9)
    return round(l / GRID) * GRID


def segmented(value, sheet="nom", temp=R_CENTRE_TEMP, process="tt"):
    return SEGMENTS * resistor(resistor_length(value), sheet, temp, process=process)


def segment_cap(l, w=RES_WIDTH):
    return RES_CAP_AREA * (w - 0.001) * (l + RES_CAP_HEAD)


def segmented_admittance(value, w_rad):
    """Short-circuit transfer admittance of the segments, their inner ends' capacitance included.

    The capacitance at the two outer ends sits on a driven output and a virtual ground, so it
    does not enter.
    """
    l = resistor_length(value)
    r = resistor(l)
    c = segment_cap(l)
    chain = np.eye(2, dtype=complex)
    for k in range(SEGMENTS):
        chain = chain @ np.array([[1, r], [0, 1]])
        if k < SEGMENTS - 1:
            chain = chain @ np.array([[1, 0], [1j * w_rad * c, 1]])
    return 1 / chain[0, 1]


def segmented_lag(value):
    """Delay of the segments' current, w R C / 6 less the ends' share, 1 / SEGMENTS**2 of it."""
    c = SEGMENTS * segment_cap(resistor_length(value))
    return value * c / 6 * (1 - 1 / SEGMENTS**2)


def resistor_area(value, segments=SEGMENTS, w=RES_WIDTH):
    return segments * w * resistor_length(value, segments, w)


def lead_resistor(c, lag=0.0):
    return (LEAD_TIME + lag) / c


def lead(l):
    return POLY_SHEET * l / (POLY_WIDTH - POLY_DW)


def lead_length(value):
    return round(value / lead(1.0) / GRID) * GRID


def mim_side(c):
    side = np.sqrt(c / MIM_AREA) - MIM_DW
    return round(side / GRID) * GRID


def mim(side):
    return MIM_AREA * (side + MIM_DW) ** 2


class Design:
    """The swing-scaled active-RC leapfrog at one resistor level."""

    def __init__(self):
        self.g = chebyshev_g()
        self.ratio = cutoff_ratio(self.g)
        self.band_edge = F3DB / self.ratio
        self.peak, self.peak_at = peaks(self.g)
        self.a, self.b = leapfrog()
        omega = 2 * np.pi * self.band_edge
        self.c_nominal = self.g / (omega * R_LEVEL)
        self.c_scaled = self.c_nominal * self.peak
        self.c0 = C0_SHARE * self.c_scaled
        self.cu = CU_SHARE * self.c_scaled
        self.resistors = self.branches()
        self.lag = self.bank_lag()
        self.segment = resistor_length(R_LEVEL)
        self.rr = REPLICA_SEGMENTS * resistor(self.segment)
        bank = REPLICA_BANK - 1
        self.cr0 = WINDOW / THRESHOLD_RATIO / self.rr - REPLICA_CODE * self.cu[bank] - REPLICA_PARASITIC

    def branches(self):
        """(name, into, from, sign, ohm); from None is the mixer input."""
        rows = [("rin", 0, None, 1, R_LEVEL / self.b[0] / 10 ** (GAIN_TRIM_DB / 20) - R_MIXER)]
        for k, j in zip(*np.nonzero(self.a)):
            name = f"r{k + 1}{j + 1}"
            rows.append((name, k, j, int(np.sign(self.a[k, j])),
                         R_LEVEL / (abs(self.a[k, j]) * self.peak[j])))
        return rows

    def bank_lag(self):
        """Lead that each bank adds for the lag of the segmented resistors into it.

        The states peak alike, so each branch's current goes as its conductance, which weights
        its lag. The input branch only delays the whole response and is left out.
        """
        lag = np.zeros(ORDER)
        for k in range(ORDER):
            rows = [(ohm, segmented_lag(ohm)) for _, into, j, _, ohm in self.resistors
                    if into == k and j is not None]
            lag[k] = sum(t / ohm for ohm, t in rows) / sum(1 / ohm for ohm, _ in rows)
        return lag

    def network(self, scale=None, c_scale=1.0):
        """Conductances, input vector, capacitors and the resistors of one side."""
        scale = scale or {}
        g = np.zeros((ORDER, ORDER))
        b = np.zeros(ORDER)
        ohms = {}
        for name, k, j, sign, ohm in self.resistors:
            ohms[name] = ohm * scale.get(name, 1.0)
            if j is None:
                b[k] = 1 / (ohms[name] + R_MIXER)
            else:
                g[k, j] += sign / ohms[name]
        return g, b, self.c_scaled * c_scale, ohms

    def response(self, f, scale=None, c_scale=1.0):
        g, b, c, _ = self.network(scale, c_scale)
        w = 2 * np.pi * np.atleast_1d(f)
        return np.array([np.linalg.solve(1j * x * np.diag(c) - g, b)[-1]
                         for x in w])

    def segmented_response(self, f):
        """Response with the segments' lag, and each bank behind the lead that answers it."""
        c = self.c_scaled
        out = []
        for x in 2 * np.pi * np.atleast_1d(f):
            g = np.zeros((ORDER, ORDER), dtype=complex)
            b = np.zeros(ORDER, dtype=complex)
            for name, k, j, sign, ohm in self.resistors:
                y = segmented_admittance(ohm, x)
                if j is None:
                    b[k] = 1 / (1 / y + R_MIXER)
                else:
                    g[k, j] += sign * y
            banks = 1j * x * c / (1 + 1j * x * self.lag)
            out.append(np.linalg.solve(np.diag(banks) - g, b)[-1])
        return np.array(out)

    def area_um2(self, segments=SEGMENTS, w=RES_WIDTH):
        """Drawn body area of one path's resistors, both sides."""
        return 2 * sum(resistor_area(ohm, segments, w) for *_, ohm in self.resistors)

    def ripple_db(self, stop=0.8 * F3DB, points=4001):
        db = 20 * np.log10(abs(self.response(np.linspace(1e5, stop, points))))
        return db.max() - db.min()

    def rejection_db(self, f):
        return -20 * np.log10(abs(self.response(f)[0] / self.response(1.0)[0]))

    def noise_uvrms(self, sheet="high", temp=NOISE_TEMP):
        """Resistor noise referred to the input, differential, mixer noiseless.

        The code holds RC, so C falls as the resistors rise.
        """
        scale = {name: segmented(ohm, sheet, temp) / segmented(ohm)
                 for name, _, _, _, ohm in self.resistors}
        g, b, c, ohms = self.network(scale, 1 / scale["r55"])
        kt4 = 4 * K_BOLTZMANN * (temp + 273.15)

        def density(f):
            z = np.linalg.inv(2j * np.pi * f * np.diag(c) - g)[-1]
            out = 0.0
            for name, k, j, _, _ in self.resistors:
                ohm = ohms[name]
                series = ohm + R_MIXER if j is None else ohm
                out += kt4 * ohm / series**2 * abs(z[k]) ** 2
            return 2 * out / abs(z[0] * b[0]) ** 2

        f = np.geomspace(*NOISE_BAND, 2001)
        total = integrate.simpson([density(x) for x in f], x=f)
        return 1e6 * np.sqrt(total)

    def bank(self, k):
        """Unit side, switch width per unit and lead length of bank k (0 is the first)."""
        swu = SWITCH_UM_PER_PF * self.cu[k] * 1e12
        return mim_side(self.cu[k]), swu, lead_length(lead_resistor(self.c_scaled[k], self.lag[k]))

    def values(self):
        lines = ["* generated by synth/ladder.py (python3 -m synth.ladder --write), do not edit"]
        lines.append(f"* band edge {self.band_edge / 1e6:.4f} MHz, r level {R_LEVEL:.0f} ohm, "
                     f"res_high_po w {RES_WIDTH} um in {SEGMENTS} equal segments")
        lines.append(f".param rw = {RES_WIDTH:g} rzw = {POLY_WIDTH:g}")
        for name, _, _, _, ohm in self.resistors:
            lines.append(f".param {name}_l = {resistor_length(ohm):.3f}  $ {ohm:.1f} ohm, "
                         f"{segmented(ohm):.1f} ohm in segments")
        for k in range(ORDER):
            cu, swu, rz_l = self.bank(k)
            lines.append(f".param c{k + 1}_c0 = {mim_side(self.c0[k] / C0_PLATES):.3f} c{k + 1}_cu = {cu:.3f} "
                         f"c{k + 1}_swu = {swu:.2f}  $ c {self.c_scaled[k] * 1e12:.3f} pF")
            lead = lead_resistor(self.c_scaled[k], self.lag[k])
            lines.append(f".param c{k + 1}_rz_l = {rz_l:.3f}  $ lead {lead:.1f} ohm, "
                         f"{self.lag[k] * 1e12:.1f} ps of it for the segments")
        lines.append(f".param seg_l = {self.segment:.3f}  $ {resistor(self.segment):.1f} ohm, "
                     f"a segment of r55, rr {self.rr:.1f} ohm")
        load_l = resistor_length(LOAD_OHM, 1, LOAD_WIDTH)
        lines.append(f".param load_w = {LOAD_WIDTH:g} load_l = {load_l:.3f}  "
                     f"$ {resistor(load_l, w=LOAD_WIDTH):.1f} ohm")
        cu, swu, rz_l = self.bank(REPLICA_BANK - 1)
        lines.append(f".param cr_c0 = {mim_side(self.cr0 / C0_PLATES):.3f} cr_cu = {cu:.3f} cr_swu = {swu:.2f}"
                     f"  $ replica of bank {REPLICA_BANK}, fixed part {self.cr0 * 1e12:.3f} pF")
        lines.append(f".param cr_rz_l = {rz_l:.3f}  $ replica lead")
        return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args()
    d = Design()
    print("g", np.round(d.g, 4))
    print(f"f3db / band edge {d.ratio:.4f}, band edge {d.band_edge / 1e6:.3f} MHz")
    print("peaks", np.round(d.peak, 3), "at", np.round(d.peak_at, 3))
    print("c nominal pF", np.round(d.c_nominal * 1e12, 3))
    print("c scaled pF", np.round(d.c_scaled * 1e12, 3))
    for name, k, j, sign, ohm in d.resistors:
        print(f"{name} {ohm:8.1f} ohm  {SEGMENTS} x l {resistor_length(ohm):.3f} um, "
              f"lag {segmented_lag(ohm) * 1e12:.1f} ps")
    print("bank leads ps", np.round((LEAD_TIME + d.lag) * 1e12, 1))
    print(f"resistor area {d.area_um2():.0f} um2 a path at {RES_WIDTH} um, "
          f"{d.area_um2(1, 1.41):.0f} um2 as single devices at 1.41 um")
    print(f"ripple {d.ripple_db():.3f} dB, rejection {d.rejection_db(20e6):.2f} dB at 20 MHz, "
          f"{d.rejection_db(40e6):.2f} dB at 40 MHz")
    print(f"resistor noise {d.noise_uvrms():.1f} uVrms")
    print(f"replica rr {d.rr:.1f} ohm, fixed part {d.cr0 * 1e12:.3f} pF, threshold rr c {WINDOW / THRESHOLD_RATIO * 1e9:.2f} ns")
    if args.write:
        VALUES.write_text(d.values())
        print("wrote", VALUES.relative_to(ROOT))


if __name__ == "__main__":
    main()
