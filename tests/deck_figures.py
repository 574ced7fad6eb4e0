# ---------------------------------------------------------------------------
# deck_figures.py    figures that a stand-in deck prints
# ---------------------------------------------------------------------------

import re
import subprocess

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


def bench_lines(deck):
    """Lines of a bench with its own .inc files in place and no cell.

    Includes beside the deck are expanded, those of cells and the channel
    are dropped, and so is every subcircuit instance with its continuation
    lines, which leaves the deck's sources, stimulus and control.
    """
    lines = []
    dropping = False
    control = False
    for line in deck.read_text().splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        control = (control or word == ".control") and word != ".endc"
        if control:
            lines.append(line)
            continue
        if word.startswith("+"):
            if not dropping:
                lines.append(line)
            continue
        dropping = word.startswith("x")
        if dropping:
            continue
        if word == ".include":
            target = deck.parent / words[1]
            if target.resolve().parent == deck.parent.resolve():
                lines += bench_lines(target)
            continue
        lines.append(line)
    return lines


def stand_in_deck(deck, stand_in):
    """The bench's text with a stand-in circuit ahead of its control block."""
    lines = []
    for line in bench_lines(deck):
        if line.split()[:1] == [".control"]:
            lines.append(stand_in)
        lines.append(line)
    return "\n".join(lines) + "\n"
