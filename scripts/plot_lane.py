#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_lane.py    eye and delay-line plots from bench runs
# ---------------------------------------------------------------------------
"""Plot the lane's eye at the slicer input and the strobe delay per code.

Reads the waveforms that a lane run left (lane.dat) and the delay per code
that a delay_line run left (delay_per_code.txt), and writes PNG files.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import waveform  # noqa: E402

UI = 500e-12
RUNS = ROOT / "build" / "signoff"
SLICER_INPUT = "v(xlane.slicer_in)"
SLICER_VREF = "v(xlane.vref_pin)"


def eye(lane_dat, out, vdd, label):
    wave = waveform.read_wrdata(lane_dat, [SLICER_INPUT, SLICER_VREF, "v(clk)", "v(clkb)"])
    t = wave["time"]
    data = wave[SLICER_INPUT]

    # sampling edges of both slicers once the strobe has run 12 ns
    samples = np.sort(np.concatenate([
        waveform.crossings(t, wave["v(clk)"], vdd / 2, "rise"),
        waveform.crossings(t, wave["v(clkb)"], vdd / 2, "rise")]))
    if samples.size == 0:
        sys.exit(f"plot_lane: no clock edges in {lane_dat}")
    samples = samples[(samples > samples[0] + 12e-9) & (samples < t[-1] - 2 * UI)]

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    offsets = np.linspace(-UI, UI, 401)
    for instant in samples:
        axis.plot(offsets * 1e12, waveform.sample(t, data, instant + offsets),
                  color="tab:blue", linewidth=0.5, alpha=0.4)
    vref = float(np.median(wave[SLICER_VREF]))
    axis.axhline(vref, color="tab:red", linewidth=1, label=f"Vref {vref:.3f} V")
    axis.axvline(0, color="black", linewidth=1, label="slicer clock edge")
    axis.set_xlabel("time from the sampling clock edge (ps)")
    axis.set_ylabel("slicer input (V)")
    axis.set_title(f"Eye at the slicer input, {label}, {samples.size} samples")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def delay(table, out, label):
    data = np.loadtxt(table)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(data[:, 0], data[:, 1], marker=".", color="tab:blue")
    top.set_ylabel("path delay (ps)")
    top.set_title(f"Strobe path delay per code, {label}")
    top.grid(alpha=0.3)
    bottom.bar(data[1:, 0], np.diff(data[:, 1]), color="tab:green")
    bottom.axhline(25, color="tab:red", linewidth=1, label="25 ps limit")
    bottom.set_xlabel("delay code")
    bottom.set_ylabel("step (ps)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="folder of signoff runs (build/signoff)")
    args = parser.parse_args()

    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    found = sorted(args.runs.glob(f"*/spec/lane/{args.corner}/lane.dat"))
    if not found:
        sys.exit(f"plot_lane: no lane run at {args.corner} under {args.runs}")
    eye(found[-1], plots / f"lane_eye_{args.corner}.png", args.vdd,
        f"{args.corner} corner, rx_strobe extracted")
    found = sorted(args.runs.glob(f"*/spec/delay_line/{args.corner}/delay_per_code.txt"))
    if not found:
        sys.exit(f"plot_lane: no delay_line run at {args.corner} under {args.runs}")
    delay(found[-1], plots / f"delay_line_{args.corner}.png", f"{args.corner} corner, rx_strobe extracted")


if __name__ == "__main__":
    main()
