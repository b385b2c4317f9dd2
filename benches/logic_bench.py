"""Icarus runs of the tuning logic's self-checking bench and reset test."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# figure and the bench that prints it
BENCHES = [
    ("failures", ROOT / "benches" / "boclin_tune_tb.sv"),
    ("unknown_outputs", ROOT / "benches" / "boclin_tune_reset_tb.sv"),
]


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The count that a bench prints once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if line.split("=")[0].strip() == name]
    if not lines:
        raise BenchError(f"no line '{name} = N'")
    if len(lines) > 1:
        raise BenchError(f"'{name}' printed {len(lines)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if match is None:
        raise BenchError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def run_bench(bench, rtl, out):
    """What vvp prints for the bench compiled with the RTL."""
    image = out / f"{bench.stem}.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(bench), str(rtl)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (out / f"{bench.stem}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"{bench.name}: iverilog exit {build.returncode}\n{build.stderr.strip()}")

    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (out / f"{bench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench.name}: vvp exit {run.returncode}\n{(run.stdout + run.stderr).strip()[-2000:]}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="folder for images and logs, $SIGNOFF_DIR by default")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "boclin_tune.sv"))
    arguments = parser.parse_args(argv)
    if not arguments.out:
        parser.error("no --out and no SIGNOFF_DIR")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for name, bench in BENCHES:
            figures.append((name, read_figure(run_bench(bench, arguments.rtl, out), name)))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
