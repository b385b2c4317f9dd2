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
