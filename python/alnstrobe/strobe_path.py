# ---------------------------------------------------------------------------
# strobe_path.py    strobe-path delay per code in one transient
# ---------------------------------------------------------------------------
"""Strobe-path delay of rx_strobe and rx_clock_buffer at many codes.

sweep(header, netlist, vdd, iref, workdir, codes=range(64), loads="pins")
    -> list of (clk_rise_delay_s, clkb_rise_delay_s), one per code

Delays run from the rising zero crossing of inp - inn at the receive pads to
the clk rise and to the clkb rise that follows it, both at vdd/2.
"""

from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import bench
from .waveform import crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent.parent
PIN_LOAD = ROOT / "spice" / "levels" / "rx_pin_load.spice"

PERIOD = 1e-9
START = 1.0e-9
WARM = 24e-9
SETTLE = 3.0e-9
TRANSIT = 4.3e-9
TRANSIT_PER_CODE = 20e-12
FLUSH = 8.0e-9
STEP = 10e-12
DRIFT_LIMIT = 0.5e-12
WAKE_TOLERANCE = 2e-12
WAKE_TAIL = 8
DELAY_LOW = 0.5e-9
DELAY_HIGH = 9e-9
SAVED = ("v(inp)", "v(inn)", "v(out)", "v(clk)", "v(clkb)")


class StrobePathError(ValueError):
    """A strobe-path run whose delays cannot be measured."""


class Slot(NamedTuple):
    code: int
    start: float
    stop: float


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def schedule(codes, warm=WARM):
    """One slot per code, a whole number of periods long, starting 50 ps
    before a strobe rise. It holds SETTLE for the bias after the code step,
    then two timed pulses and their way through the line at the slow corner.
    The strobe runs for `warm` before the first slot."""
    codes = [int(code) for code in codes]
    if not codes:
        raise StrobePathError("no codes asked")
    if any(not 0 <= code <= 63 for code in codes):
        raise StrobePathError(f"codes must lie in 0 to 63, got {codes}")
    slots = []
    start = START + warm - 50e-12
    for code in codes:
        need = SETTLE + 1.6 * PERIOD + TRANSIT + TRANSIT_PER_CODE * code
        stop = start + PERIOD * np.ceil(need / PERIOD)
        slots.append(Slot(code, start, stop))
        start = stop
    return slots


def strobe_rises(slots):
    """Start of every strobe rise, at 1 GHz from START to the last slot's end."""
    count = int(round((slots[-1].stop - START) / PERIOD))
    return [START + k * PERIOD for k in range(count)]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def strobe_pwl(slots, vdd, invert=False):
    """The strobe runs through every slot and then stops low (high when
    inverted), with 60 ps edges and 500 ps high at the middle of the swing."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for rise in strobe_rises(slots):
        points += [(rise, low), (rise + 60e-12, high),
                   (rise + 500e-12, high), (rise + 560e-12, low)]
    return _pwl(points)


def code_pwl(slots, bit, vdd):
    level = [vdd * ((slot.code >> bit) & 1) for slot in slots]
    points = [(0.0, level[0])]
    for previous, slot, value in zip(level, slots[1:], level[1:]):
        if value != previous:
            points += [(slot.start, previous), (slot.start + 80e-12, value)]
    return _pwl(points)


def cell_loads():
    lines = ["* lane loads, the whole cells of eight pins"]
    for pin in range(8):
        lines += pin_cells(f"{pin}")
    return lines


def pin_cells(pin):
    lines = []
    for side, (first, second) in (("r", ("clk", "clkb")), ("f", ("clkb", "clk"))):
        name = f"{side}{pin}"
        lines.append(f"xslice{name} pad vref {first} 0 0 0 0 0 0 0 d{name} vdd 0 rx_slicer")
        lines.append(f"xdeser{name} d{name} {first} {second} clk4 "
                     f"q{name}0 q{name}1 q{name}2 q{name}3 vdd 0 rx_deserializer")
    return lines


def pin_loads():
    if not PIN_LOAD.is_file():
        raise StrobePathError(f"{PIN_LOAD} does not exist, so loads='pins' cannot run")
    return ["* lane loads, the victim pin's cells and seven load pins",
            f".include {PIN_LOAD}"] + pin_cells("0") + [
            "xpins vref clk clkb clk4 0 vdd 0 rx_pin_load m=7"]


def deck(header, netlist, vdd, iref, codes, loads, data, warm=WARM):
    slots = schedule(codes, warm)
    if loads == "pins":
        load_lines = pin_loads()
    elif loads == "cells":
        load_lines = cell_loads()
    else:
        raise StrobePathError(f"loads must be 'pins' or 'cells', got {loads!r}")
    stop = slots[-1].stop + FLUSH
    first = slots[0].code
    lines = [
        "* strobe path over the codes, written by alnstrobe.strobe_path",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies",
        f"vdd vdd 0 {vdd}",
        f"vstrobe vdd_strobe 0 {vdd}",
        "",
        "* strobe pair from 30 ohm with 60 ps edges into the pads",
        f"vtrue true_source 0 pwl({strobe_pwl(slots, vdd)})",
        f"vcomp comp_source 0 pwl({strobe_pwl(slots, vdd, invert=True)})",
        "rtrue true_source inp 30",
        "rcomp comp_source inn 30",
        "xpadp inp vdd 0 pad_esd",
        "xpadn inn vdd 0 pad_esd",
        "",
        "* bias, park, gate and divider reset",
        f"iref vdd_strobe iref {iref}",
        "vpark park 0 0",
        f"vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)",
        f"vgate gate_source 0 pwl(0 0 0.4n 0 0.45n {vdd})",
        "rreset reset_source reset 100",
        "rgate gate_source gate 100",
        "",
        "* code from 200 ohm with 80 ps edges",
    ]
    for bit in range(6):
        lines += [f"vcode{bit} code{bit}_source 0 dc {vdd * ((first >> bit) & 1)} "
                  f"pwl({code_pwl(slots, bit, vdd)})",
                  f"rcode{bit} code{bit}_source code{bit} 200"]
    lines += [
        "",
        "* path under test",
        "xstrobe inp inn park code0 code1 code2 code3 code4 code5 iref out vdd_strobe 0 rx_strobe",
        "xbuffer out gate reset clk clkb clk4 vdd 0 rx_clock_buffer",
        "",
        "* slicer inputs, static",
        f"vpad pad_source 0 {0.6 * vdd}",
        "rpad pad_source pad 50",
        f"vvref vref_source 0 {0.5 * vdd}",
        "rvref vref_source vref 1k",
    ] + load_lines + [
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {' '.join(SAVED)}",
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        "rusage totiter traniter trantime time",
        f"wrdata {data.name} {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

class Edge(NamedTuple):
    clk: float
    clkb: float
    out: float
    clk_high: float
    drift: float


def timed_edges(t, strobe, out, clk, clkb, vdd, slots, drift_limit=DRIFT_LIMIT):
    """The timed pulse of each slot, with its delays from the rise of
    inp - inn to the rises of clk, clkb and out, and the clk high time.

    The strobe stops after the last slot and every edge leaves the path, so
    the n-th rises of strobe, out and clk pair. In each slot the last two
    rises that come after SETTLE, and whose pulse has left out before the
    next code step, are timed. Their clk delays must agree to within
    drift_limit, which shows that the bias has settled after the code step.
    """
    rises_in = crossings(t, strobe, 0.0, "rise")
    rises_out = crossings(t, out, vdd / 2, "rise")
    falls_out = crossings(t, out, vdd / 2, "fall")
    rises_clk = crossings(t, clk, vdd / 2, "rise")
    falls_clk = crossings(t, clk, vdd / 2, "fall")
    rises_clkb = crossings(t, clkb, vdd / 2, "rise")
    sent = len(strobe_rises(slots))
    for name, rises in (("strobe", rises_in), ("out", rises_out), ("clk", rises_clk)):
        if rises.size != sent:
            raise StrobePathError(f"{name} has {rises.size} rises, {sent} strobe pulses were sent")
    delays = rises_clk - rises_in
    if np.any(delays <= DELAY_LOW) or np.any(delays >= DELAY_HIGH):
        raise StrobePathError(
            f"clk delay {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps lies "
            f"outside {DELAY_LOW * 1e12:.0f} to {DELAY_HIGH * 1e12:.0f} ps")

    edges = []
    for slot in slots:
        timed = []
        for index in np.nonzero(rises_in >= slot.start + SETTLE)[0]:
            fall = falls_out[falls_out > rises_out[index]]
            if fall.size and fall[0] < slot.stop:
                timed.append(index)
        if len(timed) < 2:
            raise StrobePathError(
                f"code {slot.code}: {len(timed)} pulses left the line within its slot, 2 needed")
        last, before = timed[-1], timed[-2]
        drift = abs(delays[last] - delays[before])
        if drift > drift_limit:
            raise StrobePathError(
                f"code {slot.code}: delay moved {drift * 1e12:.2f} ps between its last two "
                f"timed pulses, more than {drift_limit * 1e12:.1f} ps")
        after = rises_clkb[rises_clkb > rises_clk[last]]
        if after.size == 0 or after[0] - rises_clk[last] >= PERIOD:
            raise StrobePathError(f"code {slot.code}: no clkb rise within a period after clk")
        fall = falls_clk[falls_clk > rises_clk[last]]
        if fall.size == 0:
            raise StrobePathError(f"code {slot.code}: clk does not fall after its rise")
        edges.append(Edge(float(delays[last]), float(after[0] - rises_in[last]),
                          float(rises_out[last] - rises_in[last]),
                          float(fall[0] - rises_clk[last]), float(drift)))
    return edges


def measure(t, strobe, out, clk, clkb, vdd, slots, drift_limit=DRIFT_LIMIT):
    """Delays per slot as (clk, clkb) pairs, from timed_edges."""
    return [(edge.clk, edge.clkb)
            for edge in timed_edges(t, strobe, out, clk, clkb, vdd, slots, drift_limit)]


# ---------------------------------------------------------------------------
# Idle
# ---------------------------------------------------------------------------

def gate_window_counts(t, clk, gate, vdd):
    """clk rises inside each window in which the gate is open. A clk rise
    outside every window raises."""
    opens = crossings(t, gate, vdd / 2, "rise")
    closes = crossings(t, gate, vdd / 2, "fall")
    if opens.size == 0 or opens.size != closes.size or np.any(closes <= opens):
        raise StrobePathError(f"gate opens {opens.size} times and closes {closes.size} times")
    rises = crossings(t, clk, vdd / 2, "rise")
    inside = np.zeros(rises.size, dtype=bool)
    counts = []
    for start, stop in zip(opens, closes):
        window = (rises > start) & (rises < stop)
        inside |= window
        counts.append(int(np.count_nonzero(window)))
    if not np.all(inside):
        raise StrobePathError(f"{np.count_nonzero(~inside)} clk rises lie outside the gate windows")
    return counts


def wake_time(t, strobe, clk, vdd, release, tolerance=WAKE_TOLERANCE):
    """Time from the park release to the first strobe rise after which every
    delay to clk lies within `tolerance` of the final one, with the delays.

    The strobe must stop before the run ends, so that the last rises pair
    and the pairing runs back from them past any pulse cut by the release.
    The last WAKE_TAIL pulses are left out and the one before them is the
    final delay, because the bias moves again once the strobe stops.
    """
    rises_in = crossings(t, strobe, 0.0, "rise")
    rises_clk = crossings(t, clk, vdd / 2, "rise")
    rises_clk = rises_clk[rises_clk > release]
    count = rises_clk.size
    if count < 8 or rises_in.size < count:
        raise StrobePathError(f"{count} clk rises after the release, at least 8 are needed")
    if rises_in[-1] > rises_clk[-1]:
        raise StrobePathError("the last strobe rise has no clk rise, so the run stopped too early")
    rises_in = rises_in[-count:]
    delays = rises_clk - rises_in
    if np.any(delays <= DELAY_LOW) or np.any(delays >= DELAY_HIGH):
        raise StrobePathError(
            f"delay after the release {delays.min() * 1e12:.0f} to "
            f"{delays.max() * 1e12:.0f} ps lies outside {DELAY_LOW * 1e12:.0f} to "
            f"{DELAY_HIGH * 1e12:.0f} ps")
    settled = delays[:-WAKE_TAIL]
    off = np.nonzero(np.abs(settled - settled[-1]) > tolerance)[0]
    if settled.size < 8 or (off.size and off[-1] >= settled.size - 4):
        raise StrobePathError("the delay has not settled within four pulses of the end")
    first = 0 if off.size == 0 else off[-1] + 1
    return float(rises_in[first] - release), delays


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

def run(header, netlist, vdd, iref, workdir, codes, loads, name, warm=WARM):
    """Write and simulate the deck, and return its slots and waveforms."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    slots = schedule(codes, warm)
    data = workdir / f"{name}.dat"
    path = workdir / f"{name}.sp"
    path.write_text(deck(header, netlist, vdd, iref, codes, loads, data, warm))
    bench.ngspice(path, name)
    wave = read_wrdata(data, SAVED)
    return slots, (wave["time"], wave["v(inp)"] - wave["v(inn)"], wave["v(out)"],
                   wave["v(clk)"], wave["v(clkb)"])


def sweep(header, netlist, vdd, iref, workdir, codes=range(64), loads="pins",
          name="strobe_path", warm=WARM, drift_limit=DRIFT_LIMIT):
    """Strobe-path delays at `codes`, in one operating point and one transient."""
    slots, wave = run(header, netlist, vdd, iref, workdir, list(codes), loads, name, warm)
    return measure(*wave, vdd, slots, drift_limit)
