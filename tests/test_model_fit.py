import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import agree, fit  # noqa: E402

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(3, 9, 121)


def close(value, expected, share=0.01):
    return abs(value - expected) <= share * abs(expected)


def test_two_poles_and_a_zero_fitted_back():
    response = fit.two_pole_one_zero(FREQUENCY, 880, 1e6, 160e6, 100e6)
    result = fit.fit_response(FREQUENCY, response)
    assert close(result["gain"], 880)
    assert close(result["pole1"], 1e6)
    assert close(result["pole2"], 160e6)
    assert close(result["zero"], 100e6)


def test_poles_in_either_order_give_the_lower_first():
    first = fit.fit_response(FREQUENCY, fit.two_pole_one_zero(FREQUENCY, 300, 40e6, 2e6, 600e6))
    second = fit.fit_response(FREQUENCY, fit.two_pole_one_zero(FREQUENCY, 300, 2e6, 40e6, 600e6))
    for result in (first, second):
        assert close(result["pole1"], 2e6)
        assert close(result["pole2"], 40e6)
        assert close(result["zero"], 600e6)


def test_right_half_plane_zero_keeps_its_sign():
    result = fit.fit_response(FREQUENCY, fit.two_pole_one_zero(FREQUENCY, 880, 1e6, 160e6, -100e6))
    assert close(result["zero"], -100e6)
    assert close(result["gain"], 880)


def test_inverting_gain_keeps_its_sign():
    result = fit.fit_response(FREQUENCY, fit.two_pole_one_zero(FREQUENCY, -50, 1e5, 30e6, 300e6))
    assert close(result["gain"], -50)


def test_too_few_or_bad_points_fail():
    response = fit.two_pole_one_zero(FREQUENCY, 880, 1e6, 160e6, 100e6)
    with pytest.raises(fit.FitError):
        fit.fit_response(FREQUENCY[:4], response[:4])
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_response(FREQUENCY, broken)


def test_thevenin_separates_gain_and_impedance():
    gain = fit.two_pole_one_zero(FREQUENCY, 880, 1e6, 160e6, 100e6)
    impedance = 760 / (1 + 1j * FREQUENCY / 170e6)
    signal = {"vid": np.full(len(FREQUENCY), 2e-3 + 0j), "iod": np.full(len(FREQUENCY), 1e-3 + 0j)}
    injected = {"vid": np.full(len(FREQUENCY), -2.3 + 0j), "iod": np.full(len(FREQUENCY), -2.0 + 0j)}
    for run in (signal, injected):
        run["vod"] = gain * run["vid"] - impedance * run["iod"]
    found_gain, found_impedance = fit.thevenin(signal, injected)
    assert np.allclose(found_gain, gain)
    assert np.allclose(found_impedance, impedance)


def test_output_resistance_and_capacitance():
    impedance = 760 / (1 + 2j * np.pi * FREQUENCY * 760 * 1.2e-12)
    result = fit.fit_output(FREQUENCY, impedance)
    assert close(result["rout"], 760)
    assert close(result["cout"], 1.2e-12)


def test_input_capacitances():
    omega = 2j * np.pi * FREQUENCY
    runs = []
    for vid, vod in ((2e-3, 1.24), (-2.3, 5.2)):
        vid = np.full(len(FREQUENCY), vid + 0j)
        vod = np.full(len(FREQUENCY), vod + 0j)
        runs.append({"vid": vid, "vod": vod, "iin": omega * (1.8e-12 * vid + 19e-15 * (vid + vod))})
    result = fit.fit_input(FREQUENCY, runs)
    assert close(result["cin"], 1.8e-12)
    assert close(result["cgd"], 19e-15)


def test_swing_and_cubic_fitted_back():
    gain, loading = 880, 0.5
    vid = np.linspace(-3e-3, 3e-3, 41)
    x = gain * vid
    vod = loading * 1.5 * np.tanh((x - 0.01 * x**3) / 1.5)
    result = fit.fit_transfer(vid, vod, gain, loading)
    assert close(result["swing"], 1.5)
    assert close(result["cubic"], -0.01)


def test_falling_transfer_fails():
    vid = np.linspace(-3e-3, 3e-3, 41)
    with pytest.raises(fit.FitError):
        fit.fit_transfer(vid, -440 * vid, 880, 0.5)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_ac(tmp_path / "signal.txt")
    with pytest.raises(fit.FitError):
        fit.read_ac(CASES / "model_garbled.txt")
    with pytest.raises(fit.FitError):
        fit.read_ac(CASES / "empty_record.txt")
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / "garbled_record.txt", ["time", "vin", "vout"])


def test_model_card_replaces_only_the_opamp():
    netlist = "\n".join([
        ".subckt boclin_opamp inp inn outp outn vcm cmc_out cmc_in ib vdd vss",
        "m1 a b c d nfet",
        ".ends",
        ".subckt boclin_bias iref ib1 vdd vss",
        "r1 iref vss 1k",
        ".ends",
    ])
    kept = agree.without_opamp(netlist)
    assert "m1" not in kept and "boclin_bias" in kept
    assert "gain=880" in agree.model_card({"gain": 880.0})
    with pytest.raises(agree.RunError):
        agree.without_opamp(".subckt boclin_bias a b\n.ends\n")


def test_search_is_replaced_once():
    deck = "x\n.param code=12\n.include benches/code_search.inc\ny\n"
    body = agree.search_removed(deck, 7)
    assert ".param code=7\n" in body and "let search_code = 7" in body and "code_search" not in body
    with pytest.raises(agree.RunError):
        agree.search_removed("x\n.param code=12\n", 7)
    with pytest.raises(agree.RunError):
        agree.search_removed("x\n.include benches/code_search.inc\n", 7)
