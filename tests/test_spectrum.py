import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spectrum  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_record(path, time, **columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


def uneven_time(stop, step, seed=1):
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop * 1.001]


def two_tone(tmp_path, a1, a2, intercept_dbv, gain_db):
    time = uneven_time(3.2e-6, 0.2e-9)
    intercept = math.sqrt(2) * 10 ** (intercept_dbv / 20)
    gain = 10 ** (gain_db / 20)
    vin = a1 * np.cos(2 * np.pi * 20e6 * time) + a2 * np.cos(2 * np.pi * 41e6 * time)
    product = gain * a1 * a1 * a2 / intercept**2
    vout = 0.005 * vin + product * np.cos(2 * np.pi * 1e6 * time + 0.3)
    (tmp_path / "gain.txt").write_text(f"gain_1m_db {gain_db}\n")
    return write_record(tmp_path / "wave.txt", time, vin=vin, vout=vout)


def run_iip3(tmp_path, record, *extra):
    return spectrum.main(["iip3", str(record), "--gain-file", str(tmp_path / "gain.txt"), *extra])


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_iip3_known_answer(tmp_path, capsys):
    a = math.sqrt(2) * 10 ** (-10 / 20)
    assert run_iip3(tmp_path, two_tone(tmp_path, a, a, 12.0, -0.3)) == 0
    result = figures(capsys.readouterr().out)
    assert result["iip3_dbv"] == pytest.approx(12.0, abs=0.05)
    assert result["tone_dbv"] == pytest.approx(-10.0, abs=0.02)


def test_iip3_squares_the_first_tone(tmp_path, capsys):
    # unequal tones in both orders: a swap of f1 and f2 moves the answer by 3 dB
    for a1, a2 in ((0.6, 0.3), (0.3, 0.6)):
        assert run_iip3(tmp_path, two_tone(tmp_path, a1, a2, 15.0, 0.0)) == 0
        assert figures(capsys.readouterr().out)["iip3_dbv"] == pytest.approx(15.0, abs=0.05)


def test_iip3_refers_the_product_to_the_input(tmp_path, capsys):
    a = 0.447
    assert run_iip3(tmp_path, two_tone(tmp_path, a, a, 10.0, -6.0)) == 0
    assert figures(capsys.readouterr().out)["iip3_dbv"] == pytest.approx(10.0, abs=0.05)


def powerup_record(tmp_path, gain_db, select_db, settle_p, settle_n, drift_p=0.0, drift_n=0.0):
    time = uneven_time(6e-6, 0.5e-9, seed=2)
    wanted, blocker = 0.1 * np.sin(2 * np.pi * 1e6 * time), 0.1 * np.sin(2 * np.pi * 20e6 * time)
    on = time >= 4e-6
    vin = np.where(on, wanted + blocker, 0.0)
    g1 = 10 ** (gain_db / 20)
    g20 = 10 ** ((gain_db - select_db) / 20)
    vout = np.where(on, g1 * wanted - g20 * blocker, 0.0)

    # an output may move again after the settling window ends at 4 us, with a 0.5 us time constant
    def common(settle, drift):
        later = drift * (1 - np.exp(-np.clip(time - 4e-6, 0, None) / 0.5e-6))
        return 0.6 + 0.05 * (time < 1e-6 + settle) + later

    voutp = common(settle_p, drift_p) + vout / 2
    voutn = common(settle_n, drift_n) - vout / 2
    return write_record(tmp_path / "wave.txt", time, vin=vin, voutp=voutp, voutn=voutn)


def run_tran(record, *extra, level=0.6):
    return spectrum.main(["tran", str(record), "--start", "4e-6", "--periods", "2",
                          "--ramp-end", "1e-6", "--quiet-end", "4e-6", "--level", str(level), *extra])


def test_tran_known_answer(tmp_path, capsys):
    assert run_tran(powerup_record(tmp_path, -0.3, 45.0, 0.3e-6, 0.3e-6)) == 0
    result = figures(capsys.readouterr().out)
    assert result["gain_db"] == pytest.approx(-0.3, abs=0.02)
    assert result["select_db"] == pytest.approx(45.0, abs=0.1)
    assert result["settle_us"] == pytest.approx(0.3, abs=0.01)


def test_tran_one_period_known_answer(tmp_path, capsys):
    record = powerup_record(tmp_path, 0.2, 42.0, 0.4e-6, 0.2e-6)
    assert run_tran(record, "--start", "5e-6", "--periods", "1") == 0
    result = figures(capsys.readouterr().out)
    assert result["gain_db"] == pytest.approx(0.2, abs=0.02)
    assert result["select_db"] == pytest.approx(42.0, abs=0.1)
    assert result["settle_us"] == pytest.approx(0.4, abs=0.01)


def test_tran_settling_between_points(tmp_path, capsys):
    # a linear fall that enters the band 0.18 us after the ramp, sampled every 10 ns off that instant
    time = np.concatenate([np.arange(0, 4e-6, 10e-9) + 3e-9, 4e-6 + np.arange(2049) * 1e-9])
    tones = np.where(time >= 4e-6, 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.1 * np.sin(2 * np.pi * 20e6 * time), 0)
    fall = 0.6 + 0.05 * np.clip(1 - (time - 1e-6) / 0.2e-6, 0, 1)
    record = write_record(tmp_path / "wave.txt", time, vin=tones, voutp=fall + tones / 2, voutn=fall - tones / 2)
    assert run_tran(record) == 0
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(0.18, abs=0.5e-3)


def test_tran_takes_the_later_output(tmp_path, capsys):
    for settle_p, settle_n in ((0.3e-6, 1.1e-6), (1.1e-6, 0.3e-6)):
        assert run_tran(powerup_record(tmp_path, 0.0, 50.0, settle_p, settle_n)) == 0
        assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(1.1, abs=0.01)


def wake_record(tmp_path, wake_p, wake_n):
    time = uneven_time(6e-6, 0.5e-9, seed=4)

    def output(wake, sign):
        # outputs float in power-down and fall back to 0.6 V after pd falls at 2 us
        return 0.6 + sign * 0.4 * (time < 2e-6 + wake)

    return write_record(tmp_path / "wave.txt", time, voutp=output(wake_p, 1), voutn=output(wake_n, -1))


def run_wake(record, level=0.6):
    return spectrum.main(["wake", str(record), "--wake", "2e-6", "--quiet-end", "5e-6", "--level", str(level)])


def test_wake_known_answer(tmp_path, capsys):
    assert run_wake(wake_record(tmp_path, 0.4e-6, 0.4e-6)) == 0
    assert figures(capsys.readouterr().out)["wake_us"] == pytest.approx(0.4, abs=0.01)


def test_wake_takes_the_later_output(tmp_path, capsys):
    for wake_p, wake_n in ((0.2e-6, 1.3e-6), (1.3e-6, 0.2e-6)):
        assert run_wake(wake_record(tmp_path, wake_p, wake_n)) == 0
        assert figures(capsys.readouterr().out)["wake_us"] == pytest.approx(1.3, abs=0.01)


def test_wake_unsettled_or_missing_fails(tmp_path):
    assert run_wake(wake_record(tmp_path, 0.4e-6, 2.8e-6)) == 1
    assert run_wake(wake_record(tmp_path, 0.4e-6, 0.4e-6), level=0.9) == 1
    assert run_wake(tmp_path / "absent.txt") == 1
    assert run_wake(CASES / "garbled_record.txt") == 1


def harmonic_record(tmp_path, hd2_dbc, hd3_dbc, peak=0.5, step=0.5e-9):
    time = uneven_time(4.2e-6, step, seed=3)
    phase = 2 * np.pi * 1e6 * time
    vin = 0.501 * np.sin(phase)
    vout = peak * (np.sin(phase) + 10 ** (hd2_dbc / 20) * np.cos(2 * phase + 0.4)
                   + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 1.1))
    return write_record(tmp_path / "wave.txt", time, vin=vin, vout=vout)


def run_hd3(record, *extra):
    return spectrum.main(["hd3", str(record), "--start", "2e-6", "--periods", "2", *extra])


def test_hd3_known_answer(tmp_path, capsys):
    assert run_hd3(harmonic_record(tmp_path, -110.0, -60.0)) == 0
    result = figures(capsys.readouterr().out)
    assert result["hd3_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert result["hd2_dbc"] == pytest.approx(-110.0, abs=0.1)
    assert result["out_peak_v"] == pytest.approx(0.5, abs=1e-3)


def test_hd3_keeps_the_orders_apart(tmp_path, capsys):
    for hd2_dbc, hd3_dbc in ((-60.0, -75.0), (-75.0, -60.0)):
        assert run_hd3(harmonic_record(tmp_path, hd2_dbc, hd3_dbc, peak=0.25)) == 0
        result = figures(capsys.readouterr().out)
        assert result["hd2_dbc"] == pytest.approx(hd2_dbc, abs=0.1)
        assert result["hd3_dbc"] == pytest.approx(hd3_dbc, abs=0.1)
        assert result["out_peak_v"] == pytest.approx(0.25, abs=1e-3)


def test_hd3_at_the_floor_fails(tmp_path):
    assert run_hd3(harmonic_record(tmp_path, -110.0, -400.0)) == 1


def test_hd3_coarse_record_fails(tmp_path):
    assert run_hd3(harmonic_record(tmp_path, -110.0, -60.0, step=100e-9)) == 1


def test_hd3_missing_or_garbled_record_fails(tmp_path):
    assert run_hd3(tmp_path / "absent.txt") == 1
    assert run_hd3(CASES / "garbled_record.txt") == 1
    assert run_hd3(CASES / "empty_record.txt") == 1


def test_hd3_short_record_fails(tmp_path):
    assert run_hd3(harmonic_record(tmp_path, -110.0, -60.0), "--start", "2.5e-6") == 1


def test_missing_record_fails(tmp_path):
    (tmp_path / "gain.txt").write_text("0\n")
    assert run_iip3(tmp_path, tmp_path / "absent.txt") == 1


@pytest.mark.parametrize("case", ["garbled_record.txt", "empty_record.txt"])
def test_garbled_record_fails(tmp_path, case):
    (tmp_path / "gain.txt").write_text("0\n")
    assert run_iip3(tmp_path, CASES / case) == 1


def test_short_record_fails(tmp_path):
    record = two_tone(tmp_path, 0.4, 0.4, 10.0, 0.0)
    assert run_iip3(tmp_path, record, "--start", "2.5e-6") == 1


def test_missing_gain_fails(tmp_path):
    record = two_tone(tmp_path, 0.4, 0.4, 10.0, 0.0)
    (tmp_path / "gain.txt").write_text("no number here\n")
    assert run_iip3(tmp_path, record) == 1


def test_unsettled_output_fails(tmp_path):
    record = powerup_record(tmp_path, 0.0, 50.0, 0.3e-6, 2.95e-6)
    assert run_tran(record) == 1


def test_output_away_from_common_mode_fails(tmp_path):
    record = powerup_record(tmp_path, 0.0, 50.0, 0.3e-6, 0.3e-6)
    assert run_tran(record, level=0.9) == 1


def test_tran_drift_after_the_window_fails(tmp_path):
    assert run_tran(powerup_record(tmp_path, 0.0, 50.0, 0.3e-6, 0.3e-6, drift_p=2e-3, drift_n=-2e-3)) == 0
    for drift_p, drift_n in ((20e-3, 0.0), (0.0, -20e-3)):
        assert run_tran(powerup_record(tmp_path, 0.0, 50.0, 0.3e-6, 0.3e-6, drift_p, drift_n)) == 1


def test_tran_tones_inside_the_settling_window_fail(tmp_path):
    record = powerup_record(tmp_path, 0.0, 50.0, 0.3e-6, 0.3e-6)
    assert run_tran(record, "--quiet-end", "4.5e-6") == 1


def test_tran_missing_or_garbled_record_fails(tmp_path):
    assert run_tran(tmp_path / "absent.txt") == 1
    assert run_tran(CASES / "garbled_record.txt") == 1
    assert run_tran(CASES / "empty_record.txt") == 1
