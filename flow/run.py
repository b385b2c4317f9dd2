#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()
CORNERS = ("slow", "fast")
STAGE = Path("sky130hd/boclin_tune/base")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def corner_slacks(text):
    """{(corner, "max" or "min"): worst slack in ns} from the per-corner report_checks -format slack_only."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        header = re.fullmatch(r"corner (\S+) (max|min)", line)
        if header:
            section = header.groups()
            if section in slacks:
                raise FlowError(f"line {number}: corner {section[0]} {section[1]} appears twice")
            slacks[section] = None
            continue
        row = re.fullmatch(r"(\S+)\s+(-?\d+\.\d+)", line)
        if not row or section is None:
            raise FlowError(f"line {number}: cannot read '{line}'")
        slack = float(row.group(2))
        slacks[section] = slack if slacks[section] is None else min(slacks[section], slack)
    return slacks


def worst_slack(slacks, delay):
    """Worst slack of one delay ("max" for setup and recovery, "min" for hold and removal) over every corner."""
    values = []
    for corner in CORNERS:
        value = slacks.get((corner, delay))
        if value is None:
            raise FlowError(f"no {delay} slack at corner {corner}")
        values.append(value)
    return min(values)


def route_violations(text):
    """The detailed router's last count of violations."""
    counts = re.findall(r"Number of violations = (.*)$", text, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed route log has no count of violations")
    count = re.fullmatch(r"(\d+)\.?", counts[-1].strip())
    if not count:
        raise FlowError(f"cannot read the violation count '{counts[-1]}'")
    return int(count.group(1))


def liberty_files(text):
    """{corner: Liberty file} as read by the final report."""
    files = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)$", text, re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in files]
    if missing:
        raise FlowError(f"no Liberty read at corner {', '.join(missing)}")
    return files


def run_flow(work):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    # a parent make's flags and variables would leak into the flow's own make
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = [
        "make", f"--file={FLOW_HOME}/Makefile", f"FLOW_HOME={FLOW_HOME}",
        f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}", "NUM_CORES=2",
    ]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow failed with exit code {result.returncode}, see {work / 'flow.log'}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def main(arguments):
    target = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not target:
        raise FlowError("usage: flow/run.py OUTPUT_FOLDER, or set SIGNOFF_DIR")
    work = Path(target).resolve()
    if work == FLOW_HOME or FLOW_HOME in work.parents:
        raise FlowError(f"{work} is inside {FLOW_HOME}")
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work)

    files = liberty_files(read(work / "logs" / STAGE / "6_report.log"))
    slacks = corner_slacks(read(work / "reports" / STAGE / "6_corner_slack.rpt"))
    setup = worst_slack(slacks, "max")
    hold = worst_slack(slacks, "min")
    violations = route_violations(read(work / "logs" / STAGE / "5_2_route.log"))

    for corner in CORNERS:
        print(f"corner {corner}: {Path(files[corner]).name}, setup {slacks[corner, 'max']:.4f} ns, hold {slacks[corner, 'min']:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
