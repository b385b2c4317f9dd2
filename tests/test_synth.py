import numpy as np
import pytest

from synth import ladder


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
    assert ladder.resistor(20.505, temp=30) == pytest.approx(5007.66, abs=0.05)
    assert ladder.resistor(ladder.resistor_length(5e3)) == pytest.approx(5e3, rel=2e-4)


def test_lead_resistors(design):
    for c in design.c_scaled:
        rz = ladder.lead(ladder.lead_length(ladder.lead_resistor(c)))
        assert rz * c == pytest.approx(350e-12, rel=0.01)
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
