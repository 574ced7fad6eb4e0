# ---------------------------------------------------------------------------
# deck_figures.py    figures that a stand-in deck prints
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_figures(folder, text, name="deck.sp"):
    """Numeric `name = value` lines of an ngspice batch run, and its output."""
    deck = folder / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    found = {}
    for figure, value in FIGURE.findall(result.stdout):
        try:
            found[figure] = float(value)
        except ValueError:
            pass
    return found, result.stdout


def with_stand_in(deck, stand_in):
    """Text of `deck` with its instances dropped and `stand_in` placed
    ahead of its .control block."""
    lines = []
    for line in Path(deck).read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word.startswith("x"):
            continue
        if word == ".control":
            lines.append(stand_in)
        lines.append(line)
    return "\n".join(lines) + "\n"
