import sys
import re

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(text):
    """The 'name = number' lines of a log; a line of that form with no number raises ValueError."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"figure line {line.strip()!r} is not a number") from None
    return figures


def report(bench, measure, errors):
    """Prints the figures that measure() returns as 'name = number' lines and returns 0, or prints the
    error of one of the given kinds on stderr and returns 1."""
    try:
        figures = measure()
    except errors as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
