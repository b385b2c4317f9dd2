import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run  # noqa: E402

CASES = Path(__file__).parent / "cases"
SLACK = (CASES / "flow_corner_slack.rpt").read_text()


def sections(text):
    return ["corner " + part for part in text.split("corner ") if part]


def test_worst_slack_over_groups_and_corners():
    slacks = run.corner_slacks(SLACK)
    assert slacks["slow", "max"] == pytest.approx(6.9480, abs=1e-6)
    assert slacks["fast", "min"] == pytest.approx(-0.0421, abs=1e-6)
    assert run.worst_slack(slacks, "max") == pytest.approx(6.9480, abs=1e-6)
    assert run.worst_slack(slacks, "min") == pytest.approx(-0.0421, abs=1e-6)


def test_worst_corner_in_either_order():
    reversed_text = "".join(reversed(sections(SLACK)))
    swapped = SLACK.replace("corner slow", "corner other").replace("corner fast", "corner slow").replace("corner other", "corner fast")
    for text in (reversed_text, swapped):
        slacks = run.corner_slacks(text)
        assert run.worst_slack(slacks, "max") == pytest.approx(6.9480, abs=1e-6)
        assert run.worst_slack(slacks, "min") == pytest.approx(-0.0421, abs=1e-6)


def test_missing_corner_fails():
    slow_only = "".join(part for part in sections(SLACK) if part.startswith("corner slow"))
    slacks = run.corner_slacks(slow_only)
    with pytest.raises(run.FlowError):
        run.worst_slack(slacks, "max")


def test_repeated_corner_fails():
    with pytest.raises(run.FlowError):
        run.corner_slacks(SLACK + SLACK)


def test_garbled_slack_fails():
    with pytest.raises(run.FlowError):
        run.corner_slacks((CASES / "flow_corner_slack_garbled.rpt").read_text())


def test_route_violations_last_count():
    assert run.route_violations((CASES / "flow_route.log").read_text()) == 2


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log"])
def test_route_log_without_count_fails(name):
    with pytest.raises(run.FlowError):
        run.route_violations((CASES / name).read_text())


def test_liberty_of_each_corner():
    text = (CASES / "flow_report.log").read_text()
    files = run.liberty_files(text)
    assert files["slow"].endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert files["fast"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    with pytest.raises(run.FlowError):
        run.liberty_files("\n".join(line for line in text.splitlines() if "-corner fast" not in line))


def test_missing_report_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "run_flow", lambda work: None)
    with pytest.raises(run.FlowError):
        run.main([str(tmp_path)])
    assert "=" not in capsys.readouterr().out


def test_folder_inside_the_flow_fails(monkeypatch):
    monkeypatch.setattr(run, "run_flow", lambda work: pytest.fail("the flow must not start"))
    with pytest.raises(run.FlowError):
        run.main([str(run.FLOW_HOME / "designs")])
