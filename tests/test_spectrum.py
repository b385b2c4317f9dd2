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


def powerup_record(tmp_path, settle_p, settle_n, drift_p=0.0, drift_n=0.0):
    time = uneven_time(6e-6, 0.5e-9, seed=2)

    # an output may move again after the settling window ends at 4 us, with a 0.5 us time constant
    def output(settle, drift):
        later = drift * (1 - np.exp(-np.clip(time - 4e-6, 0, None) / 0.5e-6))
        return 0.6 + 0.05 * (time < 1e-6 + settle) + later

    return write_record(tmp_path / "wave.txt", time, voutp=output(settle_p, drift_p),
                        voutn=output(settle_n, drift_n))


def run_powerup(record, *extra, level=0.6):
    return spectrum.main(["powerup", str(record), "--ramp-end", "1e-6", "--quiet-end", "4e-6",
                          "--idle-start", "5e-6", "--idle-end", "6e-6", "--level", str(level), *extra])


def test_powerup_known_answer(tmp_path, capsys):
    assert run_powerup(powerup_record(tmp_path, 0.3e-6, 0.3e-6)) == 0
    assert figures(capsys.readouterr().out) == {"settle_us": pytest.approx(0.3, abs=0.01)}


def test_powerup_settling_between_points(tmp_path, capsys):
    # a linear fall that enters the band 0.18 us after the ramp, sampled every 10 ns off that instant
    time = np.concatenate([[0], np.arange(3e-9, 6.01e-6, 10e-9)])
    fall = 0.6 + 0.05 * np.clip(1 - (time - 1e-6) / 0.2e-6, 0, 1)
    record = write_record(tmp_path / "wave.txt", time, voutp=fall, voutn=fall)
    assert run_powerup(record) == 0
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(0.18, abs=0.5e-3)


def test_powerup_takes_the_later_output(tmp_path, capsys):
    for settle_p, settle_n in ((0.3e-6, 1.1e-6), (1.1e-6, 0.3e-6)):
        assert run_powerup(powerup_record(tmp_path, settle_p, settle_n)) == 0
        assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(1.1, abs=0.01)


def test_powerup_unsettled_output_fails(tmp_path):
    assert run_powerup(powerup_record(tmp_path, 0.3e-6, 2.95e-6)) == 1


def test_powerup_output_away_from_common_mode_fails(tmp_path):
    assert run_powerup(powerup_record(tmp_path, 0.3e-6, 0.3e-6), level=0.9) == 1


def test_powerup_drift_after_the_window_fails(tmp_path):
    assert run_powerup(powerup_record(tmp_path, 0.3e-6, 0.3e-6, drift_p=2e-3, drift_n=-2e-3)) == 0
    for drift_p, drift_n in ((20e-3, 0.0), (0.0, -20e-3)):
        assert run_powerup(powerup_record(tmp_path, 0.3e-6, 0.3e-6, drift_p, drift_n)) == 1


def test_powerup_window_inside_the_settling_window_fails(tmp_path):
    record = powerup_record(tmp_path, 0.3e-6, 0.3e-6)
    assert run_powerup(record, "--idle-start", "3.5e-6") == 1
    assert run_powerup(record, "--idle-start", "6e-6", "--idle-end", "5e-6") == 1


def test_powerup_short_record_fails(tmp_path):
    assert run_powerup(powerup_record(tmp_path, 0.3e-6, 0.3e-6), "--idle-end", "6.5e-6") == 1


def test_powerup_missing_or_garbled_record_fails(tmp_path):
    assert run_powerup(tmp_path / "absent.txt") == 1
    assert run_powerup(CASES / "garbled_powerup.txt") == 1
    assert run_powerup(CASES / "empty_record.txt") == 1


def tones_record(tmp_path, gain_db, select_db, wanted=0.1, blocker=0.1):
    time = uneven_time(1.8e-6, 1.5e-9, seed=5)
    tone, block = wanted * np.sin(2 * np.pi * 1e6 * time), blocker * np.sin(2 * np.pi * 20e6 * time)
    g1, g20 = 10 ** (gain_db / 20), 10 ** ((gain_db - select_db) / 20)

    # the output's blocker is turned in phase, which the levels must not see
    vout = g1 * tone - g20 * blocker * np.cos(2 * np.pi * 20e6 * time + 0.7)
    return write_record(tmp_path / "tones.txt", time, vin=tone + block, vout=vout)


def run_tones(record, *extra):
    return spectrum.main(["tones", str(record), "--start", "0.8e-6", "--periods", "1", *extra])


@pytest.mark.parametrize("gain_db, select_db", [(-0.3, 45.0), (0.2, 42.0)])
def test_tones_known_answer(tmp_path, capsys, gain_db, select_db):
    assert run_tones(tones_record(tmp_path, gain_db, select_db)) == 0
    result = figures(capsys.readouterr().out)
    assert result["gain_db"] == pytest.approx(gain_db, abs=0.005)
    assert result["select_db"] == pytest.approx(select_db, abs=0.02)


def test_tones_refer_each_tone_to_its_own_source(tmp_path, capsys):
    # unequal source tones: a swap of the two in the source would move both figures by 6 dB
    assert run_tones(tones_record(tmp_path, -0.1, 44.0, wanted=0.2, blocker=0.1)) == 0
    result = figures(capsys.readouterr().out)
    assert result["gain_db"] == pytest.approx(-0.1, abs=0.005)
    assert result["select_db"] == pytest.approx(44.0, abs=0.02)


def test_tones_missing_tone_fails(tmp_path):
    assert run_tones(tones_record(tmp_path, 0.0, 44.0, blocker=0.0)) == 1


def test_tones_short_record_fails(tmp_path):
    assert run_tones(tones_record(tmp_path, 0.0, 44.0), "--start", "0.9e-6") == 1


def test_tones_missing_or_garbled_record_fails(tmp_path):
    assert run_tones(tmp_path / "absent.txt") == 1
    assert run_tones(CASES / "garbled_record.txt") == 1
    assert run_tones(CASES / "empty_record.txt") == 1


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
