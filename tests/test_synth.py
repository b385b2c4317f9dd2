import re

import numpy as np
import pytest

from synth import ladder

FILTER = ladder.ROOT / "cells" / "boclin_filter.spice"
RCTUNE = ladder.ROOT / "cells" / "boclin_rctune.spice"


@pytest.fixture(scope="module")
def design():
    return ladder.Design()


def test_g_values(design):
    assert design.g == pytest.approx([1.7058, 1.2296, 2.5409, 1.2296, 1.7058], abs=1e-4)


def test_cutoff_ratio(design):
    assert design.ratio == pytest.approx(1.0591, abs=1e-4)
    assert design.band_edge == pytest.approx(9.442e6, rel=1e-4)


def test_peak_ratios(design):
    assert design.peak == pytest.approx([1.577, 2.300, 1.558, 1.920, 1.000], rel=5e-3)
    assert design.peak_at == pytest.approx([1.07, 1.02, 0.99, 0.97, 0.0], abs=0.01)


def test_scaled_states_peak_alike(design):
    g, b, c, _ = design.network()
    f = np.linspace(0, 1.5 * design.band_edge, 3001)
    top = np.max([abs(np.linalg.solve(2j * np.pi * x * np.diag(c) - g, b)) for x in f], axis=0)
    assert top / top[-1] == pytest.approx(np.ones(5), rel=2e-3)


def test_gain_trim(design):
    assert 20 * np.log10(abs(design.response(1.0)[0])) == pytest.approx(0.25, abs=1e-3)


def test_capacitors(design):
    assert design.c_nominal * 1e12 == pytest.approx([5.75, 4.14, 8.56, 4.14, 5.75], abs=0.01)
    assert design.c_scaled * 1e12 == pytest.approx([9.1, 9.5, 13.3, 8.0, 5.75], abs=0.05)


def test_ripple(design):
    assert design.ripple_db() == pytest.approx(0.50, abs=0.005)


def test_rejection(design):
    assert design.rejection_db(20e6) == pytest.approx(44.9, abs=0.05)
    assert design.rejection_db(40e6) == pytest.approx(77.0, abs=0.05)


def test_resistor_model():
    # one ngspice op of sky130_fd_pr__res_high_po w=1.41 l=20.505 at 30 C reads 5007.66 ohm
    assert ladder.resistor(20.505, temp=30, w=1.41) == pytest.approx(5007.66, abs=0.05)
    # w=5.73 l=28.1 at 30 C reads 1666.86 ohm at tt, 1893.24 at ss with the high sheet and
    # 1424.75 at ff with the low one
    assert ladder.resistor(28.1, temp=30) == pytest.approx(1666.86, abs=0.05)
    assert ladder.resistor(28.1, "high", 30, process="ss") == pytest.approx(1893.24, abs=0.05)
    assert ladder.resistor(28.1, "low", 30, process="ff") == pytest.approx(1424.75, abs=0.05)
    assert ladder.segmented(5e3) == pytest.approx(5e3, rel=2e-4)
    assert ladder.resistor(ladder.resistor_length(5e3, 1, 1.41), w=1.41) == pytest.approx(5e3, rel=2e-4)


def test_width_and_segments(design):
    assert ladder.RES_WIDTH == 5.73
    assert ladder.SEGMENTS >= 3
    assert ladder.segmented(5e3) / ladder.SEGMENTS == pytest.approx(ladder.resistor(design.segment), rel=1e-9)
    assert design.segment == ladder.resistor_length(design.resistors[-1][-1])
    assert design.rr == pytest.approx(ladder.REPLICA_SEGMENTS * 5e3 / ladder.SEGMENTS, rel=2e-4)


def instances(path):
    """Resistor instances of a cell as name, first node, second node, width and length."""
    rows = []
    pattern = re.compile(r"^(x\w+) (\S+) (\S+) \S+ sky130_fd_pr__res_high_po w=\{(\w+)\} l=\{(\w+)\}")
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            rows.append(match.groups())
    return rows


def chain(rows, start, end):
    """Number of instances on the one path from start to end through inner nodes of rows."""
    count, node, left = 0, start, list(rows)
    while node != end:
        found = [row for row in left if node in row[1:3]]
        if len(found) != 1:
            return -1
        row = found[0]
        left.remove(row)
        node = row[2] if row[1] == node else row[1]
        count += 1
    return count if not left else -1


def test_schematic_segments(design):
    rows = instances(FILTER)
    assert len(rows) == 2 * ladder.SEGMENTS * len(design.resistors)
    outputs = ["o1", "o2", "o3", "o4", "out"]
    for name, k, j, sign, _ in design.resistors:
        for side, other in (("p", "n"), ("n", "p")):
            mine = [row for row in rows if re.fullmatch(rf"x{name}{side}\d+", row[0])]
            assert all(row[3:] == ("rw", f"{name}_l") for row in mine)
            start = f"in{side}" if j is None else outputs[j] + (side if sign > 0 else other)
            assert chain(mine, start, f"vg{k + 1}{side}") == ladder.SEGMENTS, (name, side)


def test_chain_rejects_a_break():
    rows = [("xa1", "a", "m1", "rw", "l"), ("xa2", "m1", "m2", "rw", "l"), ("xa3", "m2", "b", "rw", "l")]
    assert chain(rows, "a", "b") == 3
    assert chain(rows, "b", "a") == 3
    assert chain(rows[:2] + [("xa3", "m3", "b", "rw", "l")], "a", "b") == -1
    assert chain(rows + [("xa4", "m1", "b", "rw", "l")], "a", "b") == -1


def test_loop_segments():
    rows = [row for row in instances(RCTUNE) if row[3:] == ("rw", "seg_l")]
    assert chain([row for row in rows if row[0].startswith("xrr")], "vdd", "vs") == ladder.REPLICA_SEGMENTS
    assert chain([row for row in rows if row[0].startswith("xt")], "vdd", "ti") == 24
    assert chain([row for row in rows if row[0].startswith("xu")], "vdd", "va") == 24
    assert chain([row for row in rows if row[0].startswith("xk")], "kvr", "vss") == 36
    assert len(rows) == ladder.REPLICA_SEGMENTS + 24 + 24 + 36


def test_segmented_lag(design):
    # three segments show 8/9 of a line's w r c / 6: 0.139 degrees at 9.44 mhz for 5 kohm, 55 ff
    w = 2 * np.pi * 9.44e6
    assert np.degrees(np.angle(5e3 * ladder.segmented_admittance(5e3, w))) == pytest.approx(-0.1386, abs=5e-4)
    assert np.degrees(w * ladder.segmented_lag(5e3)) == pytest.approx(0.1386, abs=5e-4)
    assert ladder.segmented_lag(2173.9) < ladder.segmented_lag(5e3) / 4


def test_bank_lag(design):
    # bank 4 takes r43 and r45, weighted by conductance
    r43, r45 = 3208.8, 5e3
    weighted = (ladder.segmented_lag(r43) / r43 + ladder.segmented_lag(r45) / r45) / (1 / r43 + 1 / r45)
    assert design.lag[3] == pytest.approx(weighted, rel=1e-3)
    assert design.lag * 1e12 == pytest.approx([11.5, 16.8, 9.5, 26.3, 21.4], abs=0.1)


def test_leads_answer_the_lag(design):
    f = np.linspace(1e5, 1.2 * ladder.F3DB, 241)
    ideal = 20 * np.log10(abs(design.response(f)))
    assert np.max(abs(20 * np.log10(abs(design.segmented_response(f))) - ideal)) < 0.01
    lag = design.lag
    design.lag = np.zeros(ladder.ORDER)
    try:
        assert np.max(abs(20 * np.log10(abs(design.segmented_response(f))) - ideal)) > 0.05
    finally:
        design.lag = lag


def test_resistor_area(design):
    assert design.area_um2() == pytest.approx(6503, rel=1e-3)
    assert design.area_um2(1, 1.41) == pytest.approx(385.5, rel=1e-3)


def test_lead_resistors(design):
    for c, lag in zip(design.c_scaled, design.lag):
        rz = ladder.lead(ladder.lead_length(ladder.lead_resistor(c, lag)))
        assert rz * c == pytest.approx(350e-12 + lag, rel=0.01)
    # one ngspice op of sky130_fd_pr__res_generic_po w=4 l=3.16 at 27 C reads 38.62 ohm
    assert ladder.lead(3.16) == pytest.approx(38.62, abs=0.05)


def test_mim_sides(design):
    for c in np.concatenate([design.c0 / ladder.C0_PLATES, design.cu]):
        assert ladder.mim(ladder.mim_side(c)) == pytest.approx(c, rel=1e-3)
        assert ladder.mim_side(c) <= 30


def test_noise_budget(design):
    noise = design.noise_uvrms()
    assert noise <= 122
    assert noise == pytest.approx(122, rel=0.05)
    assert noise < 200


def test_noise_rises_with_temperature_and_sheet(design):
    assert design.noise_uvrms("nom", 27) < design.noise_uvrms()


def test_committed_values(design):
    assert ladder.VALUES.read_text() == design.values()


def test_replica_threshold(design):
    # the decision changes where rr c = 8 periods of 25 ns over k = 1.5, 133.3 ns
    c = design.cr0 + ladder.REPLICA_CODE * design.cu[2] + ladder.REPLICA_PARASITIC
    assert design.rr * c == pytest.approx(133.33e-9, rel=1e-4)
    assert design.rr == pytest.approx(10e3, rel=1e-3)
    assert ladder.mim(ladder.mim_side(design.cr0 / ladder.C0_PLATES)) * ladder.C0_PLATES == pytest.approx(design.cr0, rel=1e-3)


def test_bank_range_centred(design):
    # c0 two units under 0.70 of nominal, the unit kept at 1.1 x 0.70 / 31
    assert design.c0 / design.c_scaled == pytest.approx(0.70 - 2 * 1.1 * 0.70 / 31, rel=1e-9)
    assert design.cu / design.c_scaled == pytest.approx(1.1 * 0.70 / 31, rel=1e-9)
