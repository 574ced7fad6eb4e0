#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# delay_line.py    strobe-path delay over the 64 codes
# ---------------------------------------------------------------------------
"""Measure the strobe path's delay at every code and print its figures.

Two ngspice decks. The first holds each code static in its own transient
and times an edge from the strobe pads to the delay line's output, with
rx_clock_buffer as its load. The second adds the lane's loads on the clock
buffer (16 slicers and 16 deserializers) and times the buffer at the first
and last code. The path delay per code is the line's plus the loaded
buffer's, which is taken as linear in the code between the two.

A mismatch sample (SIGNOFF_SEED set) runs the line deck alone and prints
only the figures that do not need the loaded buffer. The buffer adds the
same delay at every code to within 0.1 ps at typical, so it moves no step.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import bench, delay_measure, waveform  # noqa: E402

EDGE = 2                    # input rise that is timed, after one whole period
STROBE_START = 0.2e-9
LINE_STOP = 7.0e-9          # edge 2 leaves the line by 6.5 ns at slow
LOADED_STOP = 8.5e-9        # and its clk pulse ends by 7.3 ns
CODES = range(64)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def common(header, netlist, vdd, iref):
    return [
        "* strobe path, written by benches/delay_line.py",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies",
        f"vdd vdd 0 {vdd}",
        f"vstrobe vdd_strobe 0 {vdd}",
        "",
        "* strobe pair, 1 GHz from 30 ohm with 60 ps edges into the pads",
        f"vtrue true_src 0 pulse(0 {vdd} {STROBE_START:.3e} 60p 60p 440p 1n)",
        f"vcomp comp_src 0 pulse({vdd} 0 {STROBE_START:.3e} 60p 60p 440p 1n)",
        "rtrue true_src inp 30",
        "rcomp comp_src inn 30",
        "xpadp inp vdd 0 pad_esd",
        "xpadn inn vdd 0 pad_esd",
        "",
        "* bias, modes and code",
        f"iref vdd_strobe iref {iref}",
        "vpark park 0 0",
        f"vreset reset 0 pwl(0 {vdd} 50p {vdd} 100p 0)",
        f"vgate gate 0 pwl(0 0 120p 0 170p {vdd})",
    ] + [f"vcode{bit} code{bit} 0 0" for bit in range(6)] + [
        "",
        "xstrobe inp inn park code0 code1 code2 code3 code4 code5 iref out vdd_strobe 0 rx_strobe",
        "xbuffer out gate reset clk clkb clk4 vdd 0 rx_clock_buffer",
    ]


def lane_loads():
    lines = ["", "* lane loads: slicers and deserializers of eight pins",
             "vpad pad_src 0 {0.6*vdd}", "rpad pad_src pad 50",
             "vref ref_src 0 {0.5*vdd}", "rref ref_src ref 1k"]
    for pin in range(8):
        for side, (first, second) in (("r", ("clk", "clkb")), ("f", ("clkb", "clk"))):
            name = f"{side}{pin}"
            lines.append(f"xslice{name} pad ref {first} 0 0 0 0 0 0 vdd d{name} vdd 0 rx_slicer")
            lines.append(f"xdeser{name} d{name} {first} {second} clk4 "
                         f"q{name}0 q{name}1 q{name}2 q{name}3 vdd 0 rx_deserializer")
    return lines


def control(codes, saved, prefix, vdd, stop):
    lines = [".control", "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", f"save {' '.join(saved)}"]
    for code in codes:
        for bit in range(6):
            lines.append(f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1)}")
        lines += [f"tran 5p {stop:.3e} 0 20p", "linearize",
                  f"wrdata {prefix}{code:02d}.dat {' '.join(saved)}", "destroy all"]
    return lines + [".endc", ".end"]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def main():
    run = bench.environment("delay_line")
    workdir, vdd, iref = run.workdir, run.vdd, run.iref
    header, netlist = run.header, run.netlist

    line_deck = workdir / "line.sp"
    line_deck.write_text("\n".join(
        common(header, netlist, vdd, iref)
        + control(CODES, ["v(inp)", "v(inn)", "v(out)"], "line", vdd, LINE_STOP)) + "\n")
    loaded_deck = workdir / "loaded.sp"
    loaded_deck.write_text("\n".join(
        common(header, netlist, vdd, iref) + lane_loads()
        + control((CODES[0], CODES[-1]), ["v(inp)", "v(inn)", "v(out)", "v(clk)", "v(clkb)"],
                  "loaded", vdd, LOADED_STOP)) + "\n")
    bench.ngspice(line_deck, "delay_line")
    if not run.sample:
        bench.ngspice(loaded_deck, "delay_line")

    line = []
    for code in CODES:
        wave = waveform.read_wrdata(workdir / f"line{code:02d}.dat")
        line.append(delay_measure.edge_delay(wave["time"], wave["v(inp)"] - wave["v(inn)"],
                                             wave["v(out)"], 0.0, vdd / 2, EDGE))

    if run.sample:
        figures = delay_measure.code_figures(line)
        print(f"monotonic = {figures.monotonic}")
        print(f"span_ps = {figures.span_ps:.6g}")
        print(f"step_max_ps = {figures.step_max_ps:.6g}")
        print(f"step_min_ps = {figures.step_min_ps:.6g}")
        return

    buffer = []
    duty = []
    for code in (CODES[0], CODES[-1]):
        wave = waveform.read_wrdata(workdir / f"loaded{code:02d}.dat")
        t = wave["time"]
        buffer.append(delay_measure.edge_delay(t, wave["v(out)"], wave["v(clk)"],
                                               vdd / 2, vdd / 2, EDGE, low=0.0, high=1e-9))
        duty.append(delay_measure.high_time(t, wave["v(clk)"], vdd / 2, EDGE)
                    / delay_measure.PERIOD * 100)

    figures = delay_measure.code_figures(delay_measure.path_delays(line, *buffer))
    for name, value in figures._asdict().items():
        print(f"{name} = {value:.6g}")
    print(f"buffer_first_ps = {buffer[0] * 1e12:.6g}")
    print(f"buffer_last_ps = {buffer[1] * 1e12:.6g}")
    print(f"duty_worst_pct = {max(duty, key=lambda value: abs(value - 50)):.6g}")
    (workdir / "delay_per_code.txt").write_text(
        "".join(f"{code} {delay * 1e12:.3f}\n" for code, delay in
                zip(CODES, delay_measure.path_delays(line, *buffer))))


if __name__ == "__main__":
    main()
