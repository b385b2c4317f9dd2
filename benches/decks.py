"""Decks that a command bench writes and runs itself, through the header and netlist of signoff."""
import math
import os
import re
import subprocess
from pathlib import Path

from benches.figures import FIGURE, read_figures

ROOT = Path(__file__).resolve().parents[1]
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "failed!", "unable to open",
            "mismatched")
SEARCH = ".include benches/code_search.inc"


class RunError(Exception):
    pass


def environment():
    names = {"directory": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    missing = [name for name in names.values() if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set, run through signoff")
    return {key: Path(os.environ[name]) for key, name in names.items()}


def deck_body(name):
    """A committed deck without its title line."""
    return (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]


def replace_search(deck, text):
    """A deck's one code search replaced by other control lines."""
    if deck.count(SEARCH) != 1:
        raise RunError("the deck no longer has exactly one code search")
    return deck.replace(SEARCH, text)


def set_param(deck, name, value):
    """A deck's one .param line of name given a new value."""
    pattern = re.compile(rf"(?m)^\.param {name}=\S+$")
    if len(pattern.findall(deck)) != 1:
        raise RunError(f"the deck has no single line .param {name}=")
    return pattern.sub(f".param {name}={value}", deck)


def root_files(body, folder):
    """Each "$ROOT/path" of a deck linked into its run folder, since ngspice lowers the case of a
    model's strings and the deck changes folder before its analyses."""
    targets = []

    def link(match):
        target = ROOT / match.group(1)
        if not target.is_file():
            raise RunError(f"no file {target}")
        path = folder / f"cosim{len(targets)}"
        targets.append(target)
        path.unlink(missing_ok=True)
        path.symlink_to(target)
        return f'"./{path.name}"'

    return re.sub(r'"\$ROOT/([^"]+)"', link, body)


def run_deck(name, title, body, run, cells, folder=None):
    """Writes and runs one deck in the run folder or one below it, and returns its figures and log."""
    folder = folder or run["directory"]
    folder.mkdir(parents=True, exist_ok=True)
    body = root_files(body, folder)
    deck = folder / f"{name}.sp"
    lines = [title, ".control", f"cd {folder}", ".endc", f".include {run['header']}", cells, body]
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if not FIGURE.match(line.strip()) and not line.startswith("Current directory:")
                and any(word in line.lower() for word in FAILURES)]
    if result.returncode != 0 or problems:
        raise RunError(f"{name}: ngspice failed: {(problems or [f'exit {result.returncode}'])[0].strip()}")
    try:
        return read_figures(log), log
    except ValueError as error:
        raise RunError(f"{name}: {error}") from None


def needed(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise RunError(f"{deck}: no figure {name}")
    return figures[name]
