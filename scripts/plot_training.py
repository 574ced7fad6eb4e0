#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_training.py    training trace of a model bench run
# ---------------------------------------------------------------------------
"""Plot the delay and Vref codes and the error counts through training.

Reads the training result (training.json) that a model or lane bench run
left in its folder and writes doc/plots/training_CORNER.png.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
COLUMNS = ("word_clock", "phase", "delay_code", "vref_code", "errors")


class TraceError(ValueError):
    """A training result that cannot be plotted."""


def read_trace(path):
    """Training result and its trace as arrays, one per column."""
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TraceError(f"{path}: {error}") from error
    trace = result.get("trace") if isinstance(result, dict) else None
    if not trace:
        raise TraceError(f"{path}: no trace")
    rows = []
    for number, row in enumerate(trace):
        if not isinstance(row, list) or len(row) != len(COLUMNS):
            raise TraceError(f"{path}: trace row {number} is not {len(COLUMNS)} values: {row!r}")
        rows.append(row)
    columns = {name: [row[k] for row in rows] for k, name in enumerate(COLUMNS)}
    arrays = {name: np.asarray(values, dtype=float) for name, values in columns.items()
              if name != "phase"}
    arrays["phase"] = [str(phase) for phase in columns["phase"]]
    if np.any(np.diff(arrays["word_clock"]) < 0):
        raise TraceError(f"{path}: word clocks go backwards")
    return result, arrays


def plot(result, trace, out, label):
    figure, (codes, errors) = plt.subplots(2, 1, figsize=(7.0, 5.0), sharex=True)
    clocks = trace["word_clock"]
    codes.step(clocks, trace["delay_code"], where="post", color="tab:blue", label="delay code")
    codes.step(clocks, trace["vref_code"], where="post", color="tab:orange", label="Vref code")
    codes.set_ylabel("code")
    codes.set_ylim(-2, 65)
    codes.set_title(f"Training on the model, {label}")
    codes.legend(loc="center right", fontsize=8)
    codes.grid(alpha=0.3)

    errors.step(clocks, trace["errors"], where="post", color="tab:red")
    errors.set_yscale("symlog", linthresh=1)
    errors.set_xlabel("word clock")
    errors.set_ylabel("errors counted")
    errors.grid(alpha=0.3)

    # phase names at their first word clock
    phases = trace["phase"]
    for k, phase in enumerate(phases):
        if k == 0 or phase != phases[k - 1]:
            for axis in (codes, errors):
                axis.axvline(clocks[k], color="grey", linewidth=0.6, linestyle=":")
            codes.annotate(phase, (clocks[k], 63), fontsize=7, rotation=90, va="top")

    status = result.get("status_name", result.get("status"))
    errors.annotate(f"status {status}, delay {result.get('delay_code')}, "
                    f"Vref {result.get('vref_code')}, slip {result.get('slip')}",
                    (0.01, 0.92), xycoords="axes fraction", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="folder of signoff runs (build/signoff)")
    parser.add_argument("--trace", type=Path, help="a training.json in place of a run's")
    args = parser.parse_args()

    if args.trace:
        found = [args.trace]
    else:
        found = sorted(args.runs.glob(f"*/spec/model/{args.corner}/training.json"))
    if not found:
        sys.exit(f"plot_training: no model run at {args.corner} under {args.runs}")
    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    try:
        result, trace = read_trace(found[-1])
    except TraceError as error:
        sys.exit(f"plot_training: {error}")
    plot(result, trace, plots / f"training_{args.corner}.png",
         f"{args.corner} corner")


if __name__ == "__main__":
    main()
