import threading

import numpy as np
import pytest

from benches import filter_tran
from benches.decks import RunError

POWERUP = {"code": 13.0, "code_reset": 12.0, "code_first": 18.0, "code_written": 13.0, "code_errors": 0.0,
           "power_mw": 24.8}
POST = {"tones": {"gain_db": -0.02, "select_db": 44.0}, "powerup": {"settle_us": 0.014}}


def fake_run(monkeypatch, tmp_path, search, powerup, records=None, failing=None):
    """run_deck and the post replaced, with both transients made to wait for each other."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    bodies = {}
    together = threading.Barrier(2, timeout=10)

    def run_deck(name, title, body, run, cells):
        bodies[name] = body
        if name != "search":
            together.wait()
        if name == failing:
            raise RunError(f"{name}: ngspice failed")
        if records:
            records(name, run["directory"])
        return ({"search": search, "powerup": powerup, "tones": {}}[name], "")

    monkeypatch.setattr(filter_tran, "run_deck", run_deck)
    if not records:
        monkeypatch.setattr(filter_tran.spectrum, "figures", lambda argv: dict(POST[argv[0]]))
    return bodies


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_both_transients_run_at_the_search_code(monkeypatch, tmp_path, capsys):
    bodies = fake_run(monkeypatch, tmp_path, {"code": 13.0}, POWERUP)
    assert filter_tran.main() == 0
    assert ".param code=13\n" in bodies["powerup"] and ".param code=13\n" in bodies["tones"]
    assert "boclin_tune" not in bodies["tones"] and "cells/boclin.spice" in bodies["powerup"]
    assert printed(capsys) == {**POWERUP, **POST["tones"], **POST["powerup"]}


def test_other_code_written_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, {"code": 27.0}, POWERUP)
    assert filter_tran.main() == 1


def test_missing_powerup_figure_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, {"code": 13.0}, {k: v for k, v in POWERUP.items() if k != "power_mw"})
    assert filter_tran.main() == 1


@pytest.mark.parametrize("deck", ["powerup", "tones"])
def test_failed_transient_fails(monkeypatch, tmp_path, deck):
    fake_run(monkeypatch, tmp_path, {"code": 13.0}, POWERUP, failing=deck)
    assert filter_tran.main() == 1


def write_records(gain_db, select_db, settle, drift=0.0):
    """Records of the two decks on their own time axes: the ramp ends at 1 us, the settling window
    at 6.6 us and the power-up deck at 7.2 us, and the tones' period runs from 0.8 to 1.8 us."""

    def records(name, folder):
        if name == "powerup":
            time = np.linspace(0, 7.2e-6, 7201)
            level = 0.6 + 0.05 * (time < 1e-6 + settle) + drift * (time > 6.8e-6)
            columns = {"voutp": level, "voutn": level}
        else:
            time = np.linspace(0, 1.8e-6, 3601)
            wanted, blocker = np.sin(2 * np.pi * 1e6 * time), np.sin(2 * np.pi * 20e6 * time)
            vout = 10 ** (gain_db / 20) * wanted + 10 ** ((gain_db - select_db) / 20) * blocker
            columns = {"vin": 0.2 * (wanted + blocker), "vout": 0.2 * vout}
        rows = np.column_stack([time, *columns.values()])
        (folder / f"{name}.txt").write_text(" ".join(["time", *columns]) + "\n"
                                            + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")

    return records


def test_figures_from_both_records(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, {"code": 13.0}, POWERUP, records=write_records(-0.3, 45.0, 0.02e-6))
    assert filter_tran.main() == 0
    result = printed(capsys)
    assert result["gain_db"] == pytest.approx(-0.3, abs=0.005)
    assert result["select_db"] == pytest.approx(45.0, abs=0.05)
    assert result["settle_us"] == pytest.approx(0.02, abs=0.002)


def test_drift_after_the_writes_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, {"code": 13.0}, POWERUP, records=write_records(-0.3, 45.0, 0.02e-6, 10e-3))
    assert filter_tran.main() == 1


def test_missing_record_fails(monkeypatch, tmp_path):
    def tones_only(name, folder):
        if name == "tones":
            write_records(-0.3, 45.0, 0.02e-6)(name, folder)

    fake_run(monkeypatch, tmp_path, {"code": 13.0}, POWERUP, records=tones_only)
    assert filter_tran.main() == 1
