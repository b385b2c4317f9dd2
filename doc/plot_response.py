"""Datasheet plot of the filter response, transistors against the ideal ladder.

python3 doc/plot_response.py RESPONSE PNG reads the response.txt that filter_ac writes.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from synth import ladder


def read_response(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if "response_db" not in names or table.ndim != 2 or len(table) < 10:
        raise SystemExit(f"{path}: not a filter_ac response")
    return table[:, 0], table[:, names.index("response_db")]


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_response.py RESPONSE PNG")
    frequency, measured = read_response(argv[1])
    ideal = 20 * np.log10(abs(ladder.Design().response(frequency)))

    figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 3.2))
    for axes in (whole, band):
        axes.semilogx(frequency / 1e6, measured, label="schematic, tt")
        axes.semilogx(frequency / 1e6, ideal, "--", label="ideal ladder")
        axes.set_xlabel("frequency (MHz)")
        axes.grid(True, which="both", alpha=0.3)
    whole.set_ylabel("gain (dB)")
    whole.set_ylim(-100, 5)
    whole.legend(loc="lower left")
    band.set_xlim(0.1, 12)
    band.set_ylim(-4, 1)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=100)


if __name__ == "__main__":
    main(sys.argv)
