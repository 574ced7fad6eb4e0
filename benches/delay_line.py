#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# delay_line.py    strobe-path delay over the 64 codes
# ---------------------------------------------------------------------------
"""Strobe-path delay at every code, from the receive pads to clk and clkb.

The delay of every code is composed from the cell delays of static runs at
11 codes on the unloaded clock buffer (alnstrobe.strobe_path). Its level is
set by a run at code 32 with the strobe warmed for 24 ns, plus the delay the
lane's loads (the victim pin's slicers and deserializers and one load pin
with m = 7) add to the clock buffer. A short run of the buffer under the
whole cells of eight pins checks the load pin. Static runs at codes 0, 32
and 63 with the receive supply or the reference current raised by 1% give
the sensitivities.

A mismatch sample runs static runs only, because its figures are
differences, at four codes that a cubic in the load count of each cell
carries to every code, and at code 32, which checks that fit.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import bench, delay_measure, strobe_path  # noqa: E402

def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    run = bench.environment("delay_line")
    args = (run.header, run.netlist, run.vdd, run.iref, run.workdir)

    # composed sweep
    if run.sample:
        result = strobe_path.path_sweep(*args, anchor=False, basis=strobe_path.SAMPLE_BASIS,
                                        check=(strobe_path.REFERENCE,), fit=True)
    else:
        result = strobe_path.path_sweep(*args)
    figures = delay_measure.code_figures(result.clk)
    error_ps = result.composition_error * 1e12
    print_figure("composition_error_ps", error_ps)

    # step figures bounded by the composition error
    # A composed step is known only to within the composition error, so the
    # largest step is printed with the error added, and the line counts as
    # monotonic only where its smallest step exceeds the error.
    for name, value in figures._asdict().items():
        if name == "monotonic":
            value = int(bool(value) and figures.step_min_ps > error_ps)
        elif name == "step_max_ps":
            value = figures.step_max_ps + error_ps
        print_figure(name, value)
    print_figure("step_max_composed_ps", figures.step_max_ps)
    print_figure("step_min_composed_ps", figures.step_min_ps)
    print_figure("step_max_code", int(np.argmax(np.diff(result.clk))))
    (run.workdir / "delay_per_code.txt").write_text(
        "".join(f"{code} {clk * 1e12:.3f} {clkb * 1e12:.3f}\n"
                for code, (clk, clkb) in enumerate(zip(result.clk, result.clkb))))

    # clkb against clk
    clocks = delay_measure.clock_figures(result.clk, result.clkb, result.clk_fall)
    for name, value in clocks._asdict().items():
        print_figure(name, value)

    if not run.sample:
        anchor = result.anchor
        reference = strobe_path.REFERENCE
        print_figure("drift_worst_ps", anchor.drift * 1e12)
        print_figure("warm_shift_ps", (result.warmed.clk - result.static[reference].clk) * 1e12)

        # load pin against whole cells
        buffers = dict(result.buffers)
        buffers.update(strobe_path.buffer_runs(run.header, run.netlist, run.vdd, run.workdir,
                                               ("cells",), "compare"))
        for load in ("light", "pins", "cells"):
            print_figure(f"buffer_{load}_ps", buffers[load].clk * 1e12)
        print_figure("load_pin_error_ps", max(
            abs(getattr(buffers["pins"], edge) - getattr(buffers["cells"], edge))
            for edge in ("clk", "clkb")) * 1e12)

        # supply and reference sensitivity
        sensitivity = strobe_path.sensitivity_runs(
            run.header, run.netlist, run.vdd, run.iref, run.workdir,
            {code: result.static[code].clkb for code in strobe_path.SENSITIVITY_CODES},
            result.buffers)
        for kind, table in sensitivity._asdict().items():
            for code, (clk, clkb) in table.items():
                print_figure(f"{kind}_clk_code{code}_ps_per_pct", clk)
                print_figure(f"{kind}_clkb_code{code}_ps_per_pct", clkb)
            worst, _ = delay_measure.worst_magnitude(
                value for pair in table.values() for value in pair)
            print_figure(f"{kind}_sensitivity_ps_per_pct", worst)

    print_figure("cpu_min", bench.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (strobe_path.StrobePathError, delay_measure.DelayMeasureError) as error:
        sys.exit(f"delay_line: {error}")
