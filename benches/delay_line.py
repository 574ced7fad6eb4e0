#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# delay_line.py    strobe-path delay over the 64 codes
# ---------------------------------------------------------------------------
"""Strobe-path delay at every code, from the receive pads to clk and clkb.

The 64 codes are stepped one at a time in a single transient with the strobe
running, on rx_clock_buffer loaded as in the lane (the victim pin's slicers
and deserializers and one load pin with m = 7). A second pair of runs at the
first and last code compares those load pins with the whole cells of eight
pins. A mismatch sample runs the 64-code sweep only.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import bench, delay_measure, strobe_path  # noqa: E402

CODES = range(64)
ENDS = (0, 63)

# The load comparison is differential, so both runs start from the same
# bias transient and need no full warm-up.
COMPARE_WARM = 4e-9
COMPARE_DRIFT = 5e-12

# The sweep prints its worst drift between the two timed pulses of a code,
# and stops only beyond this.
SWEEP_DRIFT = 5e-12


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    run = bench.environment("delay_line")
    args = (run.header, run.netlist, run.vdd, run.iref, run.workdir)

    slots, wave = strobe_path.run(*args, list(CODES), "pins", "sweep")
    edges = strobe_path.timed_edges(*wave, run.vdd, slots, SWEEP_DRIFT)
    clk = np.array([edge.clk for edge in edges])
    figures = delay_measure.code_figures(clk)
    for name, value in figures._asdict().items():
        print_figure(name, value)
    print_figure("step_max_code", int(np.argmax(np.diff(clk))))
    print_figure("drift_worst_ps", max(edge.drift for edge in edges) * 1e12)
    (run.workdir / "delay_per_code.txt").write_text(
        "".join(f"{code} {edge.clk * 1e12:.3f} {edge.clkb * 1e12:.3f}\n"
                for code, edge in zip(CODES, edges)))

    if not run.sample:
        skew = max(abs(edge.clkb - edge.clk - delay_measure.PERIOD / 2) for edge in edges)
        duty = [edge.clk_high / delay_measure.PERIOD * 100 for edge in edges]
        print_figure("clkb_skew_worst_ps", skew * 1e12)
        print_figure("buffer_first_ps", (edges[0].clk - edges[0].out) * 1e12)
        print_figure("buffer_last_ps", (edges[-1].clk - edges[-1].out) * 1e12)
        print_figure("duty_worst_pct", max(duty, key=lambda value: abs(value - 50)))

        pins = strobe_path.sweep(*args, ENDS, "pins", "compare_pins",
                                 COMPARE_WARM, COMPARE_DRIFT)
        cells = strobe_path.sweep(*args, ENDS, "cells", "compare_cells",
                                  COMPARE_WARM, COMPARE_DRIFT)
        errors = [abs(pin[0] - cell[0]) for pin, cell in zip(pins, cells)]
        print_figure("load_pin_error_ps", max(errors) * 1e12)
        print_figure("cells_first_ps", cells[0][0] * 1e12)
        print_figure("cells_last_ps", cells[1][0] * 1e12)

    print_figure("cpu_min", bench.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except strobe_path.StrobePathError as error:
        sys.exit(f"delay_line: {error}")
