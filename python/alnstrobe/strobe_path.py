# ---------------------------------------------------------------------------
# strobe_path.py    strobe-path delay per code from cell delays
# ---------------------------------------------------------------------------
"""Strobe-path delay of rx_strobe and rx_clock_buffer at every code.

sweep(header, netlist, vdd, iref, workdir, codes=range(64), loads="pins")
    -> list of (clk_rise_delay_s, clkb_rise_delay_s), one per code

Delays run from the rising zero crossing of inp - inn at the receive pads to
the clk rise and to the clkb rise that follows it, both at vdd/2.

Every delay cell squares its input, so its delay depends only on the load
units on its own s node. Static runs at the BASIS codes time every cell at
every load count it can take, and the delay of a code is the sum of its
cells' delays plus the fixed part of the path. Two more codes, composed from
the others, give the composition error. A light run with the strobe warmed
at REFERENCE, plus the delay that the lane's loads add to the clock buffer,
sets the absolute level.

Fewer codes serve where a least-squares cubic in the load count stands in
for each cell's delays (fit_table). The supply and reference sensitivities
are differences of static runs in one deck, with the receive supply or the
reference current raised by 1%.
"""

from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import bench, delay_measure, timestep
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
        lines.append(f"xslice{name} pad vref {first} 0 0 0 0 0 0 0 0 d{name} vdd 0 rx_slicer")
        lines.append(f"xdeser{name} d{name} {first} {second} clk4 "
                     f"q{name}0 q{name}1 q{name}2 q{name}3 vdd 0 rx_deserializer")
    return lines


def pin_loads():
    if not PIN_LOAD.is_file():
        raise StrobePathError(f"{PIN_LOAD} does not exist, so loads='pins' cannot run")
    return ["* lane loads, the victim pin's cells and seven load pins",
            f".include {PIN_LOAD}"] + pin_cells("0") + [
            "xpins vref clk clkb clk4 0 0 vdd 0 rx_pin_load m=7"]


def _loads(loads):
    if loads == "pins":
        return pin_loads()
    if loads == "cells":
        return cell_loads()
    if loads == "light":
        return ["* clock buffer unloaded"]
    raise StrobePathError(f"loads must be 'light', 'pins' or 'cells', got {loads!r}")


def _front(vdd, iref, true_source, comp_source):
    return [
        "",
        "* supplies",
        f"vdd vdd 0 {vdd}",
        f"vstrobe vdd_strobe 0 {vdd}",
        "",
        "* strobe pair from 30 ohm with 60 ps edges into the pads",
        f"vtrue true_source 0 {true_source}",
        f"vcomp comp_source 0 {comp_source}",
        "rtrue true_source inp 30",
        "rcomp comp_source inn 30",
        "xpadp inp vdd 0 pad_esd",
        "xpadn inn vdd 0 pad_esd",
        "",
        "* bias, park, gate and divider reset",
        f"iref vdd_strobe iref {iref}",
        "vpark park 0 0",
    ] + _gate(vdd)


def _gate(vdd):
    return [
        f"vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)",
        f"vgate gate_source 0 pwl(0 0 0.4n 0 0.45n {vdd})",
        "rreset reset_source reset 100",
        "rgate gate_source gate 100",
    ]


def _path(vdd, load_lines):
    return [
        "",
        "* path under test",
        "xstrobe inp inn park code0 code1 code2 code3 code4 code5 iref out vdd_strobe 0 rx_strobe",
    ] + _buffer(vdd, load_lines)


def _buffer(vdd, load_lines):
    return [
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
    ]


def deck(header, netlist, vdd, iref, codes, loads, data, warm=WARM):
    slots = schedule(codes, warm)
    load_lines = _loads(loads)
    stop = slots[-1].stop + FLUSH
    first = slots[0].code
    lines = [
        "* strobe path over the codes, written by alnstrobe.strobe_path",
        f".include {header}",
        f".include {netlist}",
    ] + _front(vdd, iref, f"pwl({strobe_pwl(slots, vdd)})",
               f"pwl({strobe_pwl(slots, vdd, invert=True)})") + [
        "",
        "* code from 200 ohm with 80 ps edges",
    ]
    for bit in range(6):
        lines += [f"vcode{bit} code{bit}_source 0 dc {vdd * ((first >> bit) & 1)} "
                  f"pwl({code_pwl(slots, bit, vdd)})",
                  f"rcode{bit} code{bit}_source code{bit} 200"]
    lines += [
    ] + _path(vdd, load_lines) + [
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
# Cells and load counts
# ---------------------------------------------------------------------------

CELLS         = 16
COUNTS        = 9
LOW_CELLS     = {0: range(1, 3), 1: range(3, 7), 2: range(7, 15)}
BASIS         = (0, 7, 15, 23, 31, 39, 47, 55, 63)
REFERENCE     = 32
CHECK         = (19, 32)

# The third pulse is timed. The first one after a rest is up to 70 ps late
# on its rise and 100 ps early on its fall at the slow corner, because every
# cell still remembers the long low before it, and by the third pulse the
# line runs within 2 ps of its steady timing.
STATIC_START  = 0.05e-9
STATIC_EDGE   = 3
ANCHOR_WARM   = 24e-9
STOP_MARGIN   = 0.1e-9
CELL_LIMIT    = 0.5e-9
STATIC_BOUND          = 5.2e-9
STATIC_BOUND_PER_CODE = 30e-12
SPAN_BOUND    = 0.006
SPAN_FLOOR    = 0.001

# A mismatch sample at the typical corner composes every code from four codes
# and checks the fit at REFERENCE, where no cell of the line takes a load count
# that they measure. At the fast corner the same fit misses the full table by
# up to 2.4 ps at a code, so the corner runs keep BASIS.
SAMPLE_BASIS  = (0, 15, 47, 63)
FIT_DEGREE    = 3

SENSITIVITY_CODES = (0, 32, 63)
RAISE             = 0.01
RAISE_ALLOWANCE   = 0.03

BUFFER_START  = 0.6e-9
BUFFER_EDGE   = 1
BUFFER_TAIL   = 0.6e-9
BUFFER_SLEW   = 40e-12
BUFFER_SOURCE = 100
BUFFER_SAVED  = ("v(out)", "v(clk)", "v(clkb)")
NODES         = tuple(f"v(xstrobe.n{cell})" for cell in range(CELLS + 1))
STATIC_SAVED  = ("v(inp)", "v(inn)") + NODES + ("v(out)", "v(clk)", "v(clkb)")

def load_count(cell, code):
    """Load units on the s node of cell 1 to 16 at a code."""
    if not 1 <= cell <= CELLS:
        raise StrobePathError(f"cells are numbered 1 to {CELLS}, got {cell}")
    own = next((((code >> bit) & 1) for bit, cells in LOW_CELLS.items() if cell in cells), 0)
    return own + ((code >> 3) & 1) + 2 * ((code >> 4) & 1) + 4 * ((code >> 5) & 1)


def load_counts(code):
    return np.array([load_count(cell, code) for cell in range(1, CELLS + 1)])


# ---------------------------------------------------------------------------
# Static runs
# ---------------------------------------------------------------------------

def static_stop(code, edge=STATIC_EDGE):
    """End of a light run, past the clkb rise of `edge` at the slow corner."""
    return STATIC_START + edge * PERIOD + STATIC_BOUND + STATIC_BOUND_PER_CODE * code


class Condition(NamedTuple):
    name: str
    supply: float
    iref: float


def static_name(prefix, code, condition=None):
    return f"{prefix}_{code:02d}" + (f"_{condition.name}" if condition else "")


def static_deck(header, netlist, vdd, iref, codes, stops, loads, prefix, conditions=None,
                step=None):
    """One ngspice deck that holds each code static in its own transient,
    each from its own operating point, with the strobe running at 1 GHz
    from STATIC_START. With `conditions`, one Condition per code sets the
    supply of the receive blocks and the reference current of its run, and
    the strobe, code and slicer input sources stay at vdd. `step` is a
    timestep.TimeStep, STEP by default."""
    load_lines = _loads(loads)
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code <= 63 for code in codes):
        raise StrobePathError(f"codes must lie in 0 to 63, got {codes}")
    if conditions is None:
        conditions = [None] * len(codes)
    if len(conditions) != len(codes) or len(stops) != len(codes):
        raise StrobePathError(f"{len(codes)} codes with {len(stops)} stops and "
                              f"{len(conditions)} conditions")
    lines = [
        "* strobe path at static codes, written by alnstrobe.strobe_path",
        f".include {header}",
        f".include {netlist}",
    ] + _front(vdd, iref, f"pulse(0 {vdd} {STATIC_START:.3e} 60p 60p 440p 1n)",
               f"pulse({vdd} 0 {STATIC_START:.3e} 60p 60p 440p 1n)") + [
        "",
        "* code, set before each transient",
    ] + [f"vcode{bit} code{bit} 0 dc {vdd * ((codes[0] >> bit) & 1)}" for bit in range(6)] + [
    ] + _path(vdd, load_lines) + [
        f"save {' '.join(STATIC_SAVED)}",
    ]
    step = step or timestep.TimeStep(STEP, STEP)
    for code, stop, condition in zip(codes, stops, conditions):
        lines += [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(6)]
        if condition:
            lines += [f"alter vdd dc = {condition.supply:.6g}",
                      f"alter vstrobe dc = {condition.supply:.6g}",
                      f"alter iref dc = {condition.iref:.6g}"]
        lines += step.lines(stop) + [
            f"wrdata {static_name(prefix, code, condition)}.dat {' '.join(STATIC_SAVED)}",
            "destroy all"]
    lines += ["rusage totiter traniter trantime time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class StaticEdge(NamedTuple):
    rise_cells: np.ndarray
    fall_cells: np.ndarray
    clk: float
    clkb: float
    clk_fall: float
    out: float
    drift: float


def chain(t, nodes, vdd, start, rising):
    """Crossing times of n0 to n16 for the strobe edge at `start`. Even
    nodes follow the strobe and odd nodes are inverted."""
    times = []
    previous = start
    for index, v in enumerate(nodes):
        direction = "rise" if (index % 2 == 0) == rising else "fall"
        if (np.interp(previous, t, v) >= vdd / 2) == (direction == "rise"):
            raise StrobePathError(
                f"n{index} is already {'high' if direction == 'rise' else 'low'} when its "
                f"{direction} is due, so the edges are swapped")
        found = crossings(t, v, vdd / 2, direction)
        found = found[found > previous]
        if found.size == 0 or found[0] - previous > CELL_LIMIT:
            raise StrobePathError(
                f"n{index} does not {direction} within {CELL_LIMIT * 1e12:.0f} ps of its input")
        times.append(found[0])
        previous = found[0]
    return np.array(times)


def _next(times, after, name, within=PERIOD / 2):
    found = times[times > after]
    if found.size == 0 or found[0] - after > within:
        raise StrobePathError(f"no {name} within {within * 1e12:.0f} ps of its input")
    return float(found[0])


def static_edges(t, strobe, nodes, out, clk, clkb, vdd, edge=STATIC_EDGE, drift_limit=None):
    """Cell delays and path delays of the `edge`-th strobe pulse.

    The strobe runs from a static start, so the n-th rises of strobe and
    clk pair. With drift_limit, the clk delay of the pulse before must lie
    within it.
    """
    if len(nodes) != CELLS + 1:
        raise StrobePathError(f"{len(nodes)} line nodes given, {CELLS + 1} needed")
    rises_in = crossings(t, strobe, 0.0, "rise")
    falls_in = crossings(t, strobe, 0.0, "fall")
    if rises_in.size < edge:
        raise StrobePathError(f"strobe rises {rises_in.size} times, pulse {edge} is timed")
    start = rises_in[edge - 1]
    fall_start = _next(falls_in, start, "strobe fall", PERIOD)

    rise_times = chain(t, nodes, vdd, start, True)
    fall_times = chain(t, nodes, vdd, fall_start, False)
    out_rise = _next(crossings(t, out, vdd / 2, "rise"), rise_times[-1], "out rise")
    out_fall = _next(crossings(t, out, vdd / 2, "fall"), fall_times[-1], "out fall")
    rises_clk = crossings(t, clk, vdd / 2, "rise")
    clk_rise = _next(rises_clk, out_rise, "clk rise")
    clk_fall = _next(crossings(t, clk, vdd / 2, "fall"), out_fall, "clk fall")
    clkb_rise = _next(crossings(t, clkb, vdd / 2, "rise"), out_fall, "clkb rise")

    index = int(np.nonzero(rises_clk == clk_rise)[0][0])
    if index != edge - 1:
        raise StrobePathError(f"clk rise of pulse {edge} is clk rise {index + 1}, so a clk "
                              "edge was lost or added")
    delay = clk_rise - start
    if not DELAY_LOW < delay < DELAY_HIGH:
        raise StrobePathError(f"clk delay {delay * 1e12:.1f} ps lies outside "
                              f"{DELAY_LOW * 1e12:.0f} to {DELAY_HIGH * 1e12:.0f} ps")
    drift = 0.0
    if drift_limit is not None:
        if edge < 2:
            raise StrobePathError("the drift needs a pulse before the timed one")
        drift = abs(delay - (rises_clk[index - 1] - rises_in[edge - 2]))
        if drift > drift_limit:
            raise StrobePathError(f"delay moved {drift * 1e12:.2f} ps from the pulse before, "
                                  f"more than {drift_limit * 1e12:.1f} ps")
    return StaticEdge(np.diff(rise_times), np.diff(fall_times), float(delay),
                      clkb_rise - start, clk_fall - start, out_rise - start, float(drift))


def static_runs(header, netlist, vdd, iref, workdir, codes, stops, loads, prefix,
                edge=STATIC_EDGE, drift_limit=None, step=None):
    """Simulate the codes in one deck and return their StaticEdge by code."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    codes = [int(code) for code in codes]
    path = workdir / f"{prefix}.sp"
    path.write_text(static_deck(header, netlist, vdd, iref, codes, stops, loads, prefix,
                                step=step))
    bench.ngspice(path, prefix)
    return {code: read_static(workdir, prefix, code, vdd, edge, drift_limit) for code in codes}


def read_static(workdir, prefix, code, vdd, edge=STATIC_EDGE, drift_limit=None,
                condition=None):
    wave = read_wrdata(Path(workdir) / f"{static_name(prefix, code, condition)}.dat",
                       STATIC_SAVED)
    try:
        return static_edges(
            wave["time"], wave["v(inp)"] - wave["v(inn)"], [wave[name] for name in NODES],
            wave["v(out)"], wave["v(clk)"], wave["v(clkb)"], vdd, edge, drift_limit)
    except StrobePathError as error:
        raise StrobePathError(f"{static_name(prefix, code, condition)}: {error}") from error


# ---------------------------------------------------------------------------
# Clock buffer under its loads
# ---------------------------------------------------------------------------

class BufferEdge(NamedTuple):
    clk: float
    clkb: float
    clk_fall: float


def buffer_stop():
    """End of a buffer run, BUFFER_TAIL after the out fall of the timed pulse."""
    return BUFFER_START + (BUFFER_EDGE - 0.5) * PERIOD + BUFFER_TAIL


def buffer_deck(header, netlist, vdd, loads, prefix):
    """rx_clock_buffer alone, fed at 1 GHz with the edge of the line's output
    stage, under `loads`."""
    return "\n".join([
        "* clock buffer under its loads, written by alnstrobe.strobe_path",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply",
        f"vdd vdd 0 {vdd}",
        "",
        f"* line output from {BUFFER_SOURCE} ohm with {BUFFER_SLEW * 1e12:.0f} ps edges",
        f"vline line_source 0 pulse(0 {vdd} {BUFFER_START:.3e} {BUFFER_SLEW:.3e} "
        f"{BUFFER_SLEW:.3e} {PERIOD / 2 - BUFFER_SLEW:.3e} {PERIOD:.3e})",
        f"rline line_source out {BUFFER_SOURCE}",
        "",
        "* gate and divider reset",
    ] + _gate(vdd) + ["", "* buffer under test"] + _buffer(vdd, _loads(loads)) + [
        f"save {' '.join(BUFFER_SAVED)}",
        f"tran {STEP:.3e} {buffer_stop():.6e} 0 {STEP:.3e}",
        f"wrdata {prefix}.dat {' '.join(BUFFER_SAVED)}",
        "rusage totiter traniter trantime time",
        ".endc",
        ".end",
    ]) + "\n"


def buffer_edges(t, out, clk, clkb, vdd, edge=BUFFER_EDGE):
    """Delays from the rise of out in pulse `edge` to the clk rise, the clkb
    rise and the clk fall that follow it."""
    rises_out = crossings(t, out, vdd / 2, "rise")
    if rises_out.size < edge:
        raise StrobePathError(f"out rises {rises_out.size} times, pulse {edge} is timed")
    start = rises_out[edge - 1]
    out_fall = _next(crossings(t, out, vdd / 2, "fall"), start, "out fall", PERIOD)
    rises_clk = crossings(t, clk, vdd / 2, "rise")
    clk_rise = _next(rises_clk, start, "clk rise")
    if int(np.nonzero(rises_clk == clk_rise)[0][0]) != edge - 1:
        raise StrobePathError(f"clk rise of pulse {edge} is not clk rise {edge}, so a clk "
                              "edge was lost or added")
    clk_fall = _next(crossings(t, clk, vdd / 2, "fall"), out_fall, "clk fall")
    clkb_rise = _next(crossings(t, clkb, vdd / 2, "rise"), out_fall, "clkb rise")
    return BufferEdge(float(clk_rise - start), float(clkb_rise - start), float(clk_fall - start))


def buffer_runs(header, netlist, vdd, workdir, loads, name):
    """BufferEdge by load set, one deck each."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    edges = {}
    for load in loads:
        prefix = f"{name}_{load}"
        path = workdir / f"{prefix}.sp"
        path.write_text(buffer_deck(header, netlist, vdd, load, prefix))
        bench.ngspice(path, prefix)
        wave = read_wrdata(workdir / f"{prefix}.dat", BUFFER_SAVED)
        try:
            edges[load] = buffer_edges(wave["time"], wave["v(out)"], wave["v(clk)"],
                                       wave["v(clkb)"], vdd)
        except StrobePathError as error:
            raise StrobePathError(f"{prefix}: {error}") from error
    return edges


# ---------------------------------------------------------------------------
# Composition
# ---------------------------------------------------------------------------

def cell_table(codes, cell_delays):
    """Mean delay of each cell at each load count, NaN where unmeasured."""
    cell_delays = np.asarray(cell_delays, dtype=float)
    if cell_delays.shape != (len(codes), CELLS) or not np.all(np.isfinite(cell_delays)):
        raise StrobePathError(f"need {CELLS} finite cell delays per code, got shape "
                              f"{cell_delays.shape} for {len(codes)} codes")
    total = np.zeros((CELLS, COUNTS))
    seen = np.zeros((CELLS, COUNTS))
    cells = np.arange(CELLS)
    for code, delays in zip(codes, cell_delays):
        counts = load_counts(code)
        total[cells, counts] += delays
        seen[cells, counts] += 1
    with np.errstate(invalid="ignore"):
        return np.where(seen > 0, total / np.maximum(seen, 1), np.nan)


def fit_table(table, degree=FIT_DEGREE):
    """Each cell's delay at every load count from a least-squares polynomial
    in the load count through the counts that were measured."""
    table = np.asarray(table, dtype=float)
    if table.shape != (CELLS, COUNTS):
        raise StrobePathError(f"need a {CELLS} by {COUNTS} cell table, got {table.shape}")
    counts = np.arange(COUNTS)
    fitted = np.empty_like(table)
    for cell, delays in enumerate(table):
        known = np.isfinite(delays)
        if np.count_nonzero(known) <= degree:
            raise StrobePathError(f"cell {cell + 1} is measured at load counts "
                                  f"{counts[known].tolist()}, {degree + 1} are needed for "
                                  f"a fit of degree {degree}")
        fitted[cell] = np.polyval(np.polyfit(counts[known], delays[known], degree), counts)
    return fitted


def compose(codes, cell_delays, totals, targets, fit=False):
    """Path delay at `targets` as the sum of the cells' delays at their load
    counts, plus the fixed part, the mean over the measured codes. With
    `fit`, the cells' delays come from fit_table."""
    codes = [int(code) for code in codes]
    totals = np.asarray(totals, dtype=float)
    if totals.shape != (len(codes),) or not np.all(np.isfinite(totals)):
        raise StrobePathError(f"need one finite path delay per code, got {totals.shape}")
    table = cell_table(codes, cell_delays)
    if fit:
        table = fit_table(table)
    cells = np.arange(CELLS)

    def line(code):
        delays = table[cells, load_counts(code)]
        if not np.all(np.isfinite(delays)):
            missing = [(int(cell) + 1, int(load_counts(code)[cell]))
                       for cell in cells[~np.isfinite(delays)]]
            raise StrobePathError(f"code {code} needs cell delays at (cell, load count) "
                                  f"{missing}, which codes {codes} do not measure")
        return float(delays.sum())

    fixed = np.mean([total - line(code) for code, total in zip(codes, totals)])
    return np.array([fixed + line(int(code)) for code in targets])


def composition_error(codes, cell_delays, totals, check=CHECK, fit=False):
    """Largest difference between each code in `check`, composed from the
    other codes alone, and its own run."""
    codes = [int(code) for code in codes]
    cell_delays = np.asarray(cell_delays, dtype=float)
    totals = np.asarray(totals, dtype=float)
    worst = 0.0
    for code in check:
        if code not in codes:
            raise StrobePathError(f"check code {code} has no run of its own")
        keep = [index for index, other in enumerate(codes) if other != code]
        composed = compose([codes[index] for index in keep], cell_delays[keep], totals[keep],
                           [code], fit)[0]
        worst = max(worst, abs(composed - totals[codes.index(code)]))
    return worst


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

class PathSweep(NamedTuple):
    clk: np.ndarray
    clkb: np.ndarray
    clk_fall: np.ndarray
    composition_error: float
    static: dict
    anchor: object
    warmed: object
    buffers: dict


def compose_static(static, check=CHECK, fit=False):
    """clk, clkb and clk fall delays of all 64 codes from StaticEdge by code,
    clk from the rising strobe edge's cells and the others from the falling
    one's, with the larger composition error of clk and clkb."""
    codes = sorted(static)
    rise = [static[code].rise_cells for code in codes]
    fall = [static[code].fall_cells for code in codes]
    series = {}
    for field, cells in (("clk", rise), ("clkb", fall), ("clk_fall", fall)):
        totals = [getattr(static[code], field) for code in codes]
        series[field] = compose(codes, cells, totals, range(64), fit)
    error = max(composition_error(codes, rise, [static[code].clk for code in codes], check, fit),
                composition_error(codes, fall, [static[code].clkb for code in codes], check,
                                  fit))
    return series, error


def direct_error(static, series):
    """Largest difference of composed clk and clkb from their own runs."""
    return max(abs(series[field][code] - getattr(static[code], field))
               for field in ("clk", "clkb") for code in static)


def shift_to(series, reference, code=REFERENCE):
    """Series moved so that each equals the reference run at `code`."""
    return {field: values + getattr(reference, field) - values[code]
            for field, values in series.items()}


def path_sweep(header, netlist, vdd, iref, workdir, loads="pins", name="strobe_path",
               anchor=True, warm=ANCHOR_WARM, drift_limit=DRIFT_LIMIT, check=CHECK,
               direct=False, basis=BASIS, fit=False):
    """Delays of all 64 codes composed from the light static runs at `basis`
    and `check`, and shifted to the anchor at REFERENCE when `anchor` is set.
    The anchor is a light run with the strobe warmed for `warm`, whose pulse
    STATIC_EDGE is also the static run of REFERENCE, plus the delay that
    `loads` add to the clock buffer. With `fit`, the cells' delays come from
    fit_table. With `direct`, all 64 codes run and the series are theirs, and
    the composition error is the largest over every code."""
    codes = sorted((set(range(64)) if direct else set(basis) | set(check)) | {REFERENCE})
    args = (header, netlist, vdd, iref, workdir)

    # REFERENCE runs first, warmed or not, to the slow corner's bound, and
    # every other code stops at bounded_stop from its clkb rise.
    warmed = None
    if anchor:
        edge = 1 + int(round(warm / PERIOD))
        warmed = static_runs(*args, [REFERENCE], [static_stop(REFERENCE, edge)], "light",
                             f"{name}_warm", edge, drift_limit, step=timestep.TIMING)[REFERENCE]
        static = {REFERENCE: read_static(workdir, f"{name}_warm", REFERENCE, vdd)}
    else:
        static = static_runs(*args, [REFERENCE], [static_stop(REFERENCE)], "light",
                             f"{name}_reference")
    # The warmed anchor runs on the finer time step, so REFERENCE runs again
    # on the static runs' own step for the composition, whose cells must
    # share one step.
    others = [code for code in codes if code != REFERENCE or anchor]
    bound = static[REFERENCE].clkb
    cells = static_runs(*args, others, [bounded_stop(code, bound) for code in others],
                        "light", f"{name}_cells")
    static.update({code: edge for code, edge in cells.items() if code != REFERENCE})

    series, error = compose_static({code: cells.get(code, static[code]) for code in codes
                                    if code in basis or code in check}, check, fit)
    if direct:
        error = direct_error(static, series)
        series = {field: np.array([getattr(static[code], field) for code in range(64)])
                  for field in series}

    # The loads hang on the clock buffer's outputs, so the delay they add is
    # the same at every code and comes from short runs of the buffer alone.
    reference = None
    buffers = {}
    if anchor:
        buffers = buffer_runs(header, netlist, vdd, workdir, ("light", loads), f"{name}_buffer")
        reference = anchor_edge(warmed, buffers["light"], buffers[loads])
        series = shift_to(series, reference)
    return PathSweep(series["clk"], series["clkb"], series["clk_fall"], error, static,
                     reference, warmed, buffers)


def bounded_stop(code, clkb, reference=REFERENCE):
    """End of a light run at `code`, STOP_MARGIN after the clkb rise of
    STATIC_EDGE, from the clkb delay of `reference`. The delay is taken to
    change by at most SPAN_BOUND and at least SPAN_FLOOR of it a code."""
    if code >= reference:
        scale = 1 + SPAN_BOUND * (code - reference)
    else:
        scale = 1 - SPAN_FLOOR * (reference - code)
    return STATIC_START + (STATIC_EDGE - 1) * PERIOD + clkb * scale + STOP_MARGIN


def anchor_edge(warmed, light, loaded):
    """The warmed light run plus the delay that the loads add to the clock
    buffer, from its light and loaded BufferEdge."""
    return warmed._replace(**{field: getattr(warmed, field) + getattr(loaded, field)
                              - getattr(light, field)
                              for field in ("clk", "clkb", "clk_fall")})


# ---------------------------------------------------------------------------
# Supply and reference sensitivity
# ---------------------------------------------------------------------------

class Sensitivity(NamedTuple):
    supply: dict
    reference: dict


def conditions(vdd, iref, rise=RAISE):
    """Nominal run, receive supply raised by `rise`, reference current
    raised by `rise`."""
    return (Condition("nominal", vdd, iref), Condition("supply", vdd * (1 + rise), iref),
            Condition("reference", vdd, iref * (1 + rise)))


def sensitivities(static, buffers, raised, loads="pins", rise=RAISE):
    """Change of the loaded clk and clkb delays by code, in ps per % of
    supply and of reference current, as (clk, clkb) pairs. `static` holds
    StaticEdge by (condition name, code), `buffers` and `raised` BufferEdge
    by load set at the nominal and the raised supply. The loaded delay is
    the light run's plus the delay that the loads add to the clock buffer at
    the run's supply, which the reference current does not change."""
    for edges, name in ((buffers, "nominal"), (raised, "raised")):
        if "light" not in edges or loads not in edges:
            raise StrobePathError(f"{name} buffer runs lack light or {loads}")
    codes = sorted({code for name, code in static if name == "nominal"})
    if not codes:
        raise StrobePathError("no nominal run")

    def loaded(condition, code, field):
        if (condition, code) not in static:
            raise StrobePathError(f"code {code} has no {condition} run")
        edges = raised if condition == "supply" else buffers
        return (getattr(static[condition, code], field) + getattr(edges[loads], field)
                - getattr(edges["light"], field))

    tables = []
    for condition in ("supply", "reference"):
        table = {}
        for code in codes:
            table[code] = tuple(delay_measure.per_percent(loaded("nominal", code, field),
                                                          loaded(condition, code, field),
                                                          rise * 100)
                                for field in ("clk", "clkb"))
        tables.append(table)
    return Sensitivity(*tables)


def sensitivity_runs(header, netlist, vdd, iref, workdir, clkb, buffers, loads="pins",
                     name="sensitivity", rise=RAISE):
    """Sensitivities from light static runs of every code in `clkb` (the
    clkb delay of a nominal light run at that code, for the stops) under
    each of conditions(), in one deck, and from the buffer under `loads` at
    the raised supply against `buffers` at the nominal one."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    codes = sorted(int(code) for code in clkb)
    runs = [(condition, code) for condition in conditions(vdd, iref, rise) for code in codes]
    stops = [STATIC_START + (STATIC_EDGE - 1) * PERIOD + clkb[code] * (1 + RAISE_ALLOWANCE)
             + STOP_MARGIN for _, code in runs]
    path = workdir / f"{name}.sp"
    path.write_text(static_deck(header, netlist, vdd, iref, [code for _, code in runs], stops,
                                "light", name, [condition for condition, _ in runs]))
    bench.ngspice(path, name)
    static = {(condition.name, code): read_static(workdir, name, code, condition.supply,
                                                  condition=condition)
              for condition, code in runs}
    raised = buffer_runs(header, netlist, vdd * (1 + rise), workdir, ("light", loads),
                         f"{name}_buffer")
    return sensitivities(static, buffers, raised, loads, rise)


def sweep(header, netlist, vdd, iref, workdir, codes=range(64), loads="pins",
          name="strobe_path", warm=ANCHOR_WARM, drift_limit=DRIFT_LIMIT, anchor=True,
          direct=False, basis=BASIS, check=CHECK, fit=False):
    """Strobe-path delays at `codes` as (clk, clkb) pairs, from path_sweep."""
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code <= 63 for code in codes):
        raise StrobePathError(f"codes must lie in 0 to 63, got {codes}")
    result = path_sweep(header, netlist, vdd, iref, workdir, loads, name, anchor, warm,
                        drift_limit, check=check, direct=direct, basis=basis, fit=fit)
    return [(float(result.clk[code]), float(result.clkb[code])) for code in codes]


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


def stepped_sweep(header, netlist, vdd, iref, workdir, codes=range(64), loads="pins",
                  name="strobe_path", warm=WARM, drift_limit=DRIFT_LIMIT):
    """Direct delays at `codes`, stepped in one operating point and one
    transient. It costs about 6 CPU s per ns with the lane's loads."""
    slots, wave = run(header, netlist, vdd, iref, workdir, list(codes), loads, name, warm)
    return measure(*wave, vdd, slots, drift_limit)
