import pytest

from benches import filter_tran

TRAN = {"code": 13.0, "code_reset": 12.0, "code_first": 18.0, "code_written": 13.0, "code_errors": 0.0,
        "power_mw": 24.8}
TONES = {"gain_db": -0.02, "select_db": 44.0, "settle_us": 0.014}


def fake_run(monkeypatch, tmp_path, search, tran):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    bodies = []

    def run_deck(name, title, body, run, cells):
        bodies.append(body)
        return ({"search": search, "tran": tran}[name], "")

    monkeypatch.setattr(filter_tran, "run_deck", run_deck)
    monkeypatch.setattr(filter_tran.spectrum, "figures", lambda argv: dict(TONES))
    return bodies


def test_transient_runs_at_the_search_code(monkeypatch, tmp_path, capsys):
    bodies = fake_run(monkeypatch, tmp_path, {"code": 13.0}, TRAN)
    assert filter_tran.main() == 0
    assert ".param code=13\n" in bodies[1]
    printed = capsys.readouterr().out
    assert "code_errors = 0\n" in printed and "select_db = 44\n" in printed


def test_other_code_written_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, {"code": 27.0}, TRAN)
    assert filter_tran.main() == 1


def test_missing_transient_figure_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, {"code": 13.0}, {k: v for k, v in TRAN.items() if k != "power_mw"})
    assert filter_tran.main() == 1
