#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_channel.py    channel loss and crosstalk plot
# ---------------------------------------------------------------------------
"""Plot victim loss and crosstalk from neighbour a of the committed ladder.

Writes doc/plots/channel_loss.png from ngspice AC runs made in a temporary
folder.
"""

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import channel  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"
SPACING = 10e6
TOP = 10e9
MARK = 1e9


def decibel(values):
    return 20 * np.log10(np.abs(values))


def main():
    with tempfile.TemporaryDirectory() as folder:
        frequency, s21 = channel.victim_s21(Path(folder) / "victim", spacing=SPACING, top=TOP)
        _, near, far = channel.crosstalk(Path(folder) / "crosstalk", spacing=SPACING, top=TOP)

    # Skip the 0 Hz point on the log axis
    shown = frequency > 0
    mark = np.flatnonzero(np.isclose(frequency, MARK))[0]
    curves = [("victim S21", s21, "C0"),
              ("near-end crosstalk from a", near, "C1"),
              ("far-end crosstalk from a", far, "C2")]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for label, values, colour in curves:
        axes.semilogx(frequency[shown] / 1e9, decibel(values[shown]), color=colour, label=label)
        axes.plot(MARK / 1e9, decibel(values[mark]), "o", color=colour)
        axes.annotate(f"{decibel(values[mark]):.1f} dB", (MARK / 1e9, decibel(values[mark])),
                      textcoords="offset points", xytext=(6, 4), fontsize=8, color=colour)
    axes.axvline(MARK / 1e9, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(frequency[shown][0] / 1e9, TOP / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB, 50 ohm reference)")
    axes.set_title("3 mm interposer line, RLGC ladder model, ngspice AC", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
