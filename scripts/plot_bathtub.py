#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_bathtub.py    estimated bathtub of the model at the trained codes
# ---------------------------------------------------------------------------
"""Plot the model's estimated error rate against the sampling instant.

Reads model_params.json and training.json that the model bench left at
each corner, and writes doc/plots/bathtub.png with one curve a corner.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import model_params, stat_eye  # noqa: E402
from alnstrobe.model import PulseTable  # noqa: E402

RUNS = ROOT / "build" / "signoff"
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

# the lane bench's assumptions for its estimate
NOISE_V_RMS = 1e-3
RJ_S_RMS = 2e-12
DJ_S_PP = 20e-12


class BathtubError(ValueError):
    """A model run that cannot be plotted."""


def corner_bathtub(folder):
    """Bathtub at the trained codes of one model run, the sampling instant
    after the bit centre, and the codes."""
    try:
        params = model_params.load(folder / "model_params.json")
        result = json.loads((folder / "training.json").read_text())
        delay, vref = int(result["delay_code"]), int(result["vref_code"])
    except (OSError, ValueError, KeyError, TypeError, model_params.ModelParamsError) as error:
        raise BathtubError(f"{folder}: {error}") from error
    if result.get("status") != 0:
        raise BathtubError(f"{folder}: training ended with status {result.get('status')}")

    pulses = PulseTable(params.pulse, params.ui_s)
    centre = pulses.bit_centre_s()
    position = (params.strobe.rise_sample_s[delay] - centre) / params.ui_s
    instant = (position - round(position)) * params.ui_s
    tub = stat_eye.bathtub(pulses, params.vref_v[vref], NOISE_V_RMS, RJ_S_RMS, DJ_S_PP, centre)
    return tub, instant, delay, vref, params.ui_s


def plot(curves, out):
    figure, axis = plt.subplots(figsize=(7.0, 4.2))
    for corner, (tub, instant, delay, vref, ui) in curves.items():
        rate = np.log10(np.maximum(tub.error_rate, 1e-30))
        axis.plot(tub.offset_s / ui, rate, color=COLOURS[corner],
                  label=f"{corner}: width {tub.width_ui:.2f} UI, delay {delay}, Vref {vref}")
        axis.axvline(instant / ui, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axis.axhline(math.log10(stat_eye.TARGET), color="grey", linewidth=0.8)
    axis.set_ylim(-30, 0)
    axis.set_xlabel("sampling instant after the bit centre (UI)")
    axis.set_ylabel("log10 estimated error rate")
    axis.set_title(f"Model estimate at the trained codes, {NOISE_V_RMS * 1e3:g} mV rms noise, "
                   f"{RJ_S_RMS * 1e12:g} ps rms + {DJ_S_PP * 1e12:g} ps pp jitter", fontsize=9)
    axis.legend(loc="lower center", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="folder of signoff runs (build/signoff)")
    args = parser.parse_args()

    curves = {}
    for corner in CORNERS:
        found = sorted(args.runs.glob(f"*/spec/model/{corner}/training.json"))
        if not found:
            sys.exit(f"plot_bathtub: no model run at {corner} under {args.runs}")
        try:
            curves[corner] = corner_bathtub(found[-1].parent)
        except (BathtubError, stat_eye.StatEyeError) as error:
            sys.exit(f"plot_bathtub: {error}")
    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    plot(curves, plots / "bathtub.png")


if __name__ == "__main__":
    main()
