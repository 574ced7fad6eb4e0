#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# idle_entry.py    idle entry, exit and bias wake on transistors
# ---------------------------------------------------------------------------
"""Idle entry and exit of rx_strobe and rx_clock_buffer at code 63.

The idle deck times strobe, gate and park as the logic does. It counts the
clk rises inside each gate window, which must be a multiple of 8. The wake
deck releases the park with the strobe running and times every pulse.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import bench, strobe_path  # noqa: E402
from alnstrobe.strobe_path import StrobePathError, gate_window_counts, wake_time  # noqa: E402
from alnstrobe.waveform import crossings, read_wrdata  # noqa: E402

CODE = 63
WORD = 8e-9
PERIOD = 1e-9
STROBE_START = 1e-9
TRAFFIC_WORDS = 1
POSTAMBLE_WORDS = 4
PREAMBLE_WORDS = 4
GATE_CLOSE_WORDS = 3
PARK_AFTER = 1e-9
IDLE = 10e-9
WAKE_WAIT = 24e-9
WAKE_RELEASE = 20e-9
WAKE_STOP = 82e-9
SAVED = ("v(inp)", "v(inn)", "v(clk)", "v(clk4)", "v(gate)", "v(park)")


# ---------------------------------------------------------------------------
# Timing of the logic
# ---------------------------------------------------------------------------

def idle_times():
    """Event times of one entry and one exit, on the word grid of the strobe."""
    words = TRAFFIC_WORDS + POSTAMBLE_WORDS
    stop = STROBE_START + words * WORD
    close = stop + GATE_CLOSE_WORDS * WORD
    park = close + PARK_AFTER
    release = park + IDLE
    opening = release + WAKE_WAIT
    restart = STROBE_START + WORD * np.ceil((opening - STROBE_START) / WORD + 0.1)
    stop_again = restart + (PREAMBLE_WORDS + TRAFFIC_WORDS) * WORD
    close_again = stop_again + GATE_CLOSE_WORDS * WORD
    return dict(stop=stop, close=close, park=park, release=release, open=opening,
                restart=restart, stop_again=stop_again, close_again=close_again,
                end=close_again + 2e-9)


def bursts(times):
    return [(STROBE_START, times["stop"]), (times["restart"], times["stop_again"])]


def strobe_pwl(spans, vdd, invert=False):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for start, stop in spans:
        for rise in np.arange(start, stop - PERIOD / 2, PERIOD):
            points += [(rise, low), (rise + 60e-12, high),
                       (rise + 500e-12, high), (rise + 560e-12, low)]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def step_pwl(edges, vdd, start_high=False):
    """Logic level changing at each time in `edges`, with 50 ps edges."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for time in edges:
        points += [(time, level), (time + 50e-12, vdd - level)]
        level = vdd - level
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck(run, strobe_spans, gate_edges, park_edges, park_high, stop, data):
    vdd = run.vdd
    lines = [
        "* idle entry and exit, written by benches/idle_entry.py",
        f".include {run.header}",
        f".include {run.netlist}",
        "",
        "* supplies",
        f"vdd vdd 0 {vdd}",
        f"vstrobe vdd_strobe 0 {vdd}",
        "",
        "* strobe pair from 30 ohm with 60 ps edges into the pads",
        f"vtrue true_source 0 pwl({strobe_pwl(strobe_spans, vdd)})",
        f"vcomp comp_source 0 pwl({strobe_pwl(strobe_spans, vdd, invert=True)})",
        "rtrue true_source inp 30",
        "rcomp comp_source inn 30",
        "xpadp inp vdd 0 pad_esd",
        "xpadn inn vdd 0 pad_esd",
        "",
        "* bias, park, gate and divider reset from 100 ohm",
        f"iref vdd_strobe iref {run.iref}",
        f"vpark park_source 0 pwl({step_pwl(park_edges, vdd, park_high)})",
        f"vgate gate_source 0 pwl({step_pwl(gate_edges, vdd)})",
        f"vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)",
        "rpark park_source park 100",
        "rgate gate_source gate 100",
        "rreset reset_source reset 100",
    ] + [f"vcode{bit} code{bit} 0 {vdd * ((CODE >> bit) & 1)}" for bit in range(6)] + [
        "",
        "xstrobe inp inn park code0 code1 code2 code3 code4 code5 iref out vdd_strobe 0 rx_strobe",
        "xbuffer out gate reset clk clkb clk4 vdd 0 rx_clock_buffer",
        "",
        "* eight load pins, which carry every clock device of the slicers and flip-flops",
        f"vvref vref_source 0 {0.5 * vdd}",
        "rvref vref_source vref 1k",
        f".include {strobe_path.PIN_LOAD}",
        "xpins vref clk clkb clk4 0 park vdd 0 rx_pin_load m=8",
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {' '.join(SAVED)}",
        f"tran {strobe_path.STEP:.3e} {stop:.6e} 0 {strobe_path.STEP:.3e}",
        f"wrdata {data} {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def main():
    run = bench.environment("idle_entry")
    times = idle_times()

    idle = run.workdir / "idle.sp"
    idle.write_text(deck(run, bursts(times),
                         [0.5e-9, times["close"], times["open"], times["close_again"]],
                         [times["park"], times["release"]], False, times["end"], "idle.dat"))
    bench.ngspice(idle, "idle_entry")
    wave = read_wrdata(run.workdir / "idle.dat", SAVED)
    counts = gate_window_counts(wave["time"], wave["v(clk)"], wave["v(gate)"], run.vdd)
    clk4 = crossings(wave["time"], wave["v(clk4)"], run.vdd / 2, "rise").size
    print(f"entry_clk_rises = {counts[0]}")
    print(f"exit_clk_rises = {counts[1]}")
    print(f"clk4_rises = {clk4}")
    print(f"whole_words = {int(all(count % 8 == 0 for count in counts))}")

    wake = run.workdir / "wake.sp"
    wake.write_text(deck(run, [(STROBE_START, WAKE_STOP - 8e-9)], [0.5e-9],
                         [WAKE_RELEASE], True, WAKE_STOP, "wake.dat"))
    bench.ngspice(wake, "idle_entry")
    wave = read_wrdata(run.workdir / "wake.dat", SAVED)
    wake_s, delays = wake_time(wave["time"], wave["v(inp)"] - wave["v(inn)"], wave["v(clk)"],
                               run.vdd, WAKE_RELEASE)

    print(f"wake_ns = {wake_s * 1e9:.6g}")
    print(f"wake_first_delay_ps = {delays[0] * 1e12:.6g}")
    print(f"wake_final_delay_ps = {delays[-strobe_path.WAKE_TAIL - 1] * 1e12:.6g}")
    print(f"cpu_min = {bench.cpu_minutes():.6g}")


if __name__ == "__main__":
    try:
        main()
    except StrobePathError as error:
        sys.exit(f"idle_entry: {error}")
