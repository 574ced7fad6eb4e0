# ---------------------------------------------------------------------------
# model_blocks.py    block simulations that set the lane model's parameters
# ---------------------------------------------------------------------------
"""Block simulations at one corner and the model parameters drawn from them.

Frame time 0 is the bench c4 rising edge that launches transmit word 0. The
decks put that edge at T0 in simulation time, as the lane bench does.

    python3 -m alnstrobe.model_blocks --out params.json

runs under signoff with every leaf block as a cell. A relative --out is
taken in the run folder ($SIGNOFF_DIR).
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bench, model_params, pad_edges, strobe_path, timestep
from .waveform import WaveformError, crossings, read_wrdata, sample

ROOT = Path(__file__).resolve().parent.parent.parent
LEVELS = ROOT / "spice" / "levels"
CHANNEL = ROOT / "spice" / "channel"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CODES = 64
TRIM_MID = 32
VREF_MID = 32

# lane timing, as benches/lane.py drives it
UI = 500e-12
WORD = 8 * UI
T0 = 1e-9
EDGE = 30e-12
DATA_EDGE = 40e-12
DATA_LAUNCH = 150e-12
NEIGHBOUR_SERIES = 30           # ohm, within the driver's 23 to 33 over the corners

# pulse run
VICTIM_WORD = 1
NEIGHBOUR_WORDS = {"a": 1, "b": 2}
# bits with an edge of every kind, from slot 1 of a word after the pulses' windows
KIND_PATTERN = (1, 0, 0, 1, 0, 1, 1, 0, 1, 1)
VICTIM_PATTERN_WORD = 2
NEIGHBOUR_PATTERN_WORD = 3
STROBE_WORD = 1                 # strobe rise timed in slot 0 of this word
PULSE_BEFORE = 0.5e-9           # response starts this long before slot 0
PULSE_LENGTH = 4.0e-9
PULSE_DT = 5e-12
TAIL_LENGTH = 0.5e-9            # end of the response that must be quiet
TAIL_LIMIT = 0.01               # of the supply
QUIET_LIMIT = 0.002             # of the supply, two all-zeros words against each other
QUIET_LENGTH = 2.5e-9           # compared at the end of the word before the victim's
PULSE_STOP = 20.0e-9            # frame time, room for 6.1 ns of transmit latency
NEIGHBOUR_STOP = 24.0e-9
NEIGHBOUR_RAMPS = (10e-12, 20e-12, 35e-12, 50e-12, 75e-12, 100e-12, 150e-12)
RAMP_SPACING = 2e-9             # between the ramp sweep's pulses, a rise and a fall each
LATCH_MUXES = ("xm04", "xm15", "xm26", "xm37", "xeven", "xodd", "xlast")

# slicer search
SLICER_CODES = (0, 8, 15, 16, 24, 31, 32, 33, 40, 47, 48, 56, 63)
SLICER_CHECK_CODES = (20, 44)
SLICER_WIDE = 0.512             # bracket of codes 0, 32 and 63, 12 halvings
SLICER_NARROW = 0.048           # bracket about the guess at other codes, 9 halvings
SLICER_RESOLUTION = 0.25e-3

# wake runs
WAKE_CODE = 63
WAKE_RELEASE = 1e-9             # park release and first strobe rise
WAKE_PERIOD = 1e-9
WAKE_WINDOW = 14e-9             # strobe rises timed in the first run
WAKE_STOP = WAKE_RELEASE + WAKE_WINDOW + strobe_path.STATIC_BOUND \
    + strobe_path.STATIC_BOUND_PER_CODE * WAKE_CODE
BIAS_WAKE_ALLOWANCE = 64e-9     # plan section 5, eight word clocks
WAKE_TAIL = 8                   # edges at the end of a run that must agree
WAKE_LONG_STOP = WAKE_RELEASE + BIAS_WAKE_ALLOWANCE + (WAKE_TAIL + 1) * WAKE_PERIOD
WAKE_JUMP = 100e-12             # largest delay change from one edge to the next
DIVIDER_RELEASE = 0.3e-9
DIVIDER_STOP = 10e-9
SHIFT_PROBE = "xdeserf0"        # victim fall deserializer, shifts on clk
SHIFT_NODES = tuple(f"v({SHIFT_PROBE}.s{bit})" for bit in range(4))
COPY_CELL = "sg13g2_dfrbpq_1"   # output register of rx_deserializer
COPY_EDGE = 1.5e-9              # clock rise that the data meets, after one that loads the old bit
COPY_STOP = 2.3e-9
COPY_OFFSETS = np.arange(-250, 51, 10) * 1e-12
COPY_PUSH_OUT = 1.1             # clock-to-output, of the earliest data, that still counts as a clean capture
COPY_GLITCH = 0.1               # of the supply, on an output that keeps its bit
COPY_SETTLED = 1.02             # spread of the three earliest clock-to-output times
COPY_REPLAY = (-200e-12, 450e-12)   # part of the clk4 rise replayed, about its mid-supply crossing
COPY_REPLAY_STEP = 5e-12
WAKE_TOLERANCE = 2e-12

# direct strobe check
CHECK_CODES = (16, 48)
CHECK_STOP = 16e-9              # frame time
PAIR_WINDOW = 0.4e-9
STROBE_DRIFT_LIMIT = 2e-12      # reduced strobe sweeps only


class BiasWakeError(RuntimeError):
    """The strobe path wakes later than its allowance after a park release."""

    def __init__(self, wake_s, measured):
        self.wake_s = wake_s
        self.measured = measured
        bound = "" if measured else "at least "
        super().__init__(f"strobe bias wake {bound}{wake_s * 1e9:.1f} ns, against an allowance "
                         f"of {BIAS_WAKE_ALLOWANCE * 1e9:.0f} ns")


class BlockError(ValueError):
    """A block run whose figures cannot be measured."""


# ---------------------------------------------------------------------------
# Shared deck parts
# ---------------------------------------------------------------------------

def kit_subcircuits(names, netlist_text):
    text = KIT_CELLS.read_text()
    found = []
    for name in names:
        if f".subckt {name} " in netlist_text:
            continue
        start = text.find(f".subckt {name} ")
        stop = text.find(".ends", start)
        if start < 0 or stop < 0:
            raise BlockError(f"kit cell {name} not found in {KIT_CELLS}")
        found.append(text[start:stop] + ".ends")
    return "\n".join(found)


def bench_clocks(vdd):
    """c1, c2 and c4 from the bench through 50 ohm, rising together at T0."""
    lines = []
    for name, period in (("c1", 1e-9), ("c2", 2e-9), ("c4", 4e-9)):
        lines.append(f"v{name} {name}_src 0 pulse(0 {vdd} {T0 - EDGE / 2:.4e} "
                     f"{EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})")
        lines.append(f"r{name} {name}_src {name} 50")
    return lines


def control(saved, analysis, data, extra=()):
    return [
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {' '.join(saved)}",
        analysis,
        *extra,
        f"wrdata {data} {' '.join(saved)}",
        ".endc",
        ".end",
    ]


def code_sources(prefix, code, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6)]


def pwl_steps(steps, edge):
    """PWL text for (time, level) steps with a fixed edge time."""
    points = []
    previous = None
    for when, level in steps:
        if previous is None:
            points.append((0.0, level))
        elif level != previous:
            points += [(when, previous), (when + edge, level)]
        previous = level
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


# ---------------------------------------------------------------------------
# Transmit, channel and receive pads
# ---------------------------------------------------------------------------
# The victim's transient carries its pulse in word VICTIM_WORD with the
# strobe running from word 0, and is taken less the all-zeros word before
# it, at the same phase. The operating point of a latch tree may hold ones,
# so the victim tree's nodes are held at stored zeros (.ic) while it is
# found, and its pad is quiet from the start.
#
# The neighbours are bench sources through 30 ohm into their own pads, so
# their pulses come from a second deck with the victim's driver held low by
# its predriver, in words 1 and 2 of the same frame. The tree that drives
# that predriver in the lane holds a static low while the victim sends
# zeros, so it is left out. Every driver of the byte switches on the same
# c1 edge, so the neighbours' edges are placed on the victim's: a short
# sweep of source ramps finds the ramp whose edge at the near pad takes the
# victim's 10-90% time, and where its mid-supply crossing falls. The last
# rank launches even and odd slots from two latches, later when a latch's
# input has just changed, and these launches differ by up to 40 ps at slow.
# The victim and both neighbours therefore also send a short pattern with
# an edge of every kind (pad_edges.edge_kind) after the responses' windows,
# and the neighbours take the victim's launch of each kind.
#
# The transmit clock buffer carries the lane's load of the seven other
# trees (tx_tree_held and tx_tree_last, m = 7), and the receive pins have the lane's routes.
# The strobe pins of the pulse run keep only the last rank of their trees,
# because their fixed 1010 data leaves every other latch holding.

def serial_bits(words, pulse_word, pattern_word):
    """Serial bits of a number of words: a one in slot 0 of the pulse's
    word, and the kind pattern from slot 1 of its word."""
    bits = [0] * (words * 8)
    bits[8 * pulse_word] = 1
    first = 8 * pattern_word + 1
    bits[first:first + len(KIND_PATTERN)] = KIND_PATTERN
    return bits[:words * 8]


def transmit_lines(vdd, words, receive=(), strobe_trees=True):
    victim = serial_bits(words, VICTIM_WORD, VICTIM_PATTERN_WORD)
    strobe = [1, 0] * (words * 4)
    sources = (("vd", victim), ("sp", strobe), ("sn", [1 - b for b in strobe])) if strobe_trees \
        else (("vd", victim),)
    lines = [
        "",
        "* supply",
        f"vdd vdd 0 {vdd}",
        "",
        "* bench clocks through 50 ohm",
    ]
    lines += bench_clocks(vdd)

    lines += ["", "* 16:8 stage of the RTL: PWL into kit buffers"]
    for k in range(8):
        for name, bits in sources:
            steps = [(T0 + n * WORD + DATA_LAUNCH, vdd * bits[8 * n + k]) for n in range(words)]
            lines.append(f"v{name}{k} {name}{k}_src 0 pwl({pwl_steps(steps, DATA_EDGE)})")
            lines.append(f"xb{name}{k} {name}{k} {name}{k}_src vdd 0 sg13g2_buf_2")

    lines += ["", "* neighbours sending zeros"]
    for side in NEIGHBOUR_WORDS:
        lines += neighbour_source(side, "0")

    lines += ["", "* victim tree starts from stored zeros"]
    for mux in LATCH_MUXES:
        for node, level in (("x0", vdd), ("y0", 0), ("x1", vdd), ("y1", 0),
                            ("x2", vdd), ("y2", 0), ("m", vdd)):
            lines.append(f".ic v(xtxv.xtree.{mux}.{node})={level}")
    for node in ("xtree.s04", "xtree.s15", "xtree.s26", "xtree.s37", "xtree.even",
                 "xtree.odd", "serial"):
        lines.append(f".ic v(xtxv.{node})=0")

    vd = " ".join(f"vd{k}" for k in range(8))
    sp = " ".join(f"sp{k}" for k in range(8))
    sn = " ".join(f"sn{k}" for k in range(8))
    clocks = "c1t c1c c2t c2c c4t c4c"
    lines += [
        "",
        "* transmit clocks and the ten trees of the byte",
        "xtxclk c1 c2 c4 c1t c1c c2t c2c c4t c4c vdd 0 tx_clock_buffer",
        f"xtxv {vd} {clocks} pad_tx vdd 0 tx_pin",
    ]
    if strobe_trees:
        lines += [f"xtxsp {sp} {clocks} spad_p vdd 0 tx_pin",
                  f"xtxsn {sn} {clocks} spad_n vdd 0 tx_pin"]
    else:
        lines += strobe_last_rank()
    lines += ["xtrees_held c2t c2c c4t c4c vdd 0 tx_tree_held m=7",
              "xtrees_last c1t c1c vdd 0 tx_tree_last m=7"]
    lines += [
        "",
        "* interposer and receive pads",
        "xstrobe spad_p spad_n rpad_p rpad_n 0 strobe_pair",
        "xpad_sp rpad_p vdd 0 pad_esd",
        "xpad_sn rpad_n vdd 0 pad_esd",
    ] + receive_pin_lines(vdd)
    return lines + list(receive)


def strobe_last_rank():
    """The strobe pins with only the last rank of their trees. With the
    strobe's fixed data every latch of the first two ranks holds, so the
    last rank's inputs hold the rails, and those ranks load c2 and c4 as
    two held-rank loads (tx_tree_held). The strobe so runs from the start
    of the run rather than from the first word."""
    lines = ["", "* strobe pins, last rank of the trees only",
             "xstrobe_held c2t c2c c4t c4c vdd 0 tx_tree_held m=2",
             "",
             "* second-rank stand-ins, one buffer for each held level",
             "xbstrobe_high strobe_high vdd vdd 0 sg13g2_buf_2",
             "xbstrobe_low strobe_low 0 vdd 0 sg13g2_buf_2"]
    for pin, (even, odd), pad in (("sp", ("strobe_high", "strobe_low"), "spad_p"),
                                  ("sn", ("strobe_low", "strobe_high"), "spad_n")):
        lines.append(f"x{pin}last {even} {odd} c1t c1c {pad} vdd 0 tx_last_rank")
    return lines


def channel_lines():
    """Interposer, far pads and pad-to-slicer routes of the three data lines."""
    lines = [
        "xdata near_a pad_tx near_b far_a pad_rx far_b 0 data_lines",
        "xpad_rx pad_rx vdd 0 pad_esd",
        "xpad_a far_a vdd 0 pad_esd",
        "xpad_b far_b vdd 0 pad_esd",
        "",
        "* pad to slicer routes, 100 um of Metal3 as in the lane",
    ]
    for pad, node in (("pad_rx", "slicer_in"), ("far_a", "slicer_in_a"), ("far_b", "slicer_in_b")):
        lines += [f"xr{node} {pad} {node} Rparasitic R=10.3",
                  f"c{node}_near {pad} 0 10f",
                  f"c{node}_far {node} 0 10f"]
    return lines


def receive_pin_lines(vdd):
    return channel_lines() + [
        "",
        "* victim slicers on bench clocks, Vref from 1 kohm and 20.7 pF",
        f"vclk clk_src 0 pulse(0 {vdd} {T0 + 0.25e-9:.4e} 40p 40p 460p 1n)",
        f"vclkb clkb_src 0 pulse(0 {vdd} {T0 + 0.75e-9:.4e} 40p 40p 460p 1n)",
        "rclk clk_src sclk 50",
        "rclkb clkb_src sclkb 50",
        f"vvref vref_src 0 {0.5 * vdd}",
        "rvref vref_src vref 1k",
        "cvref vref 0 20.7p",
        "vcal cal 0 0",
    ] + code_sources("trim", TRIM_MID, vdd) + [
        "xsr slicer_in vref sclk cal 0 trim0 trim1 trim2 trim3 trim4 trim5 dr vdd 0 rx_slicer",
        "xsf slicer_in vref sclkb cal 0 trim0 trim1 trim2 trim3 trim4 trim5 df vdd 0 rx_slicer",
    ]


def neighbour_source(side, value):
    """A neighbour's source through the driver's resistance into its near pad."""
    return [f"vn{side} near_{side}_src 0 {value}",
            f"rn{side} near_{side}_src near_{side} {NEIGHBOUR_SERIES}",
            f"xnpad_{side} near_{side} vdd 0 pad_esd"]


def neighbour_points(bits, drive, vdd):
    """PWL corners (deck time, level) of a neighbour sending serial bits
    from bit 0 of the frame, with the drive's edges."""
    points = [(0.0, vdd * bits[0])]
    for j in range(1, len(bits)):
        if bits[j] == bits[j - 1]:
            continue
        ramp = drive.rise_ramp_s if bits[j] else drive.fall_ramp_s
        when = T0 + drive.starts[pad_edges.edge_kind(bits, j)] + j * UI
        if when <= points[-1][0]:
            raise BlockError(f"neighbour edge of bit {j} starts before the one ahead of it ends")
        points += [(when, vdd * bits[j - 1]), (when + ramp, vdd * bits[j])]
    return points


def points_text(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def victim_header(run, title):
    return [
        f"* {title}, written by alnstrobe.model_blocks",
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {CHANNEL / 'data_lines.spice'}",
        "",
        f"vdd vdd 0 {run.vdd}",
        "",
        "* victim sending zeros",
        "vserial serial 0 0",
        "xpre serial gatep gaten vdd 0 tx_predriver",
        "xdrv gatep gaten pad_tx vdd 0 tx_driver",
        "xesd pad_tx vdd 0 pad_esd",
    ]


def ramp_deck(run, data="ramps.dat", ramps=NEIGHBOUR_RAMPS):
    """Neighbour a's near pad for a pulse of each source ramp, b quiet."""
    vdd = run.vdd
    points = [(0.0, 0.0)]
    for k, ramp in enumerate(ramps):
        rise = T0 + k * RAMP_SPACING
        fall = rise + RAMP_SPACING / 2
        points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    stop = T0 + len(ramps) * RAMP_SPACING
    lines = victim_header(run, "neighbour source ramps") + [
        "",
        "* neighbour a sweeping its source ramp, b quiet",
    ] + neighbour_source("a", f"pwl({points_text(points)})") + neighbour_source("b", "0")
    lines += [""] + channel_lines()
    lines += [""] + control(["v(near_a)"], f"tran 5p {stop:.4e} 0 20p", data)
    return "\n".join(lines) + "\n"


def neighbour_deck(run, stop, drive, data="neighbours.dat"):
    vdd = run.vdd
    words = int(np.ceil((stop - T0) / WORD)) + 1
    lines = victim_header(run, "neighbour pulses") + ["", "* neighbours on the victim's edges"]
    for side, word in NEIGHBOUR_WORDS.items():
        points = neighbour_points(serial_bits(words, word, NEIGHBOUR_PATTERN_WORD), drive, vdd)
        lines += neighbour_source(side, f"pwl({points_text(points)})")
    lines += [""] + receive_pin_lines(vdd)
    lines += [""] + control(["v(slicer_in)", "v(near_a)", "v(near_b)"],
                            f"tran 5p {stop:.4e} 0 20p", data)
    return "\n".join(lines) + "\n"


def transmit_deck(run, title, stop, receive=(), saved=(), data="pulse.dat", strobe_trees=True):
    netlist = Path(run.netlist).read_text()
    words = int(np.ceil((stop - T0) / WORD)) + 1
    lines = [
        f"* {title}, written by alnstrobe.model_blocks",
        f".include {run.header}",
        f".include {run.netlist}",
        kit_subcircuits(("sg13g2_buf_2",), netlist),
        f".include {LEVELS / 'tx_serializer.spice'}",
        f".include {LEVELS / 'tx_pin.spice'}",
        f".include {LEVELS / 'tx_tree_load.spice'}",
        f".include {LEVELS / 'tx_last_rank.spice'}",
        f".include {CHANNEL / 'data_lines.spice'}",
        f".include {CHANNEL / 'strobe_pair.spice'}",
    ] + transmit_lines(run.vdd, words, receive, strobe_trees)
    saved = ["v(pad_tx)", "v(slicer_in)", "v(rpad_p)", "v(rpad_n)", *saved]
    lines += [""] + control(saved, f"tran 5p {stop:.4e} 0 20p", data)
    return "\n".join(lines) + "\n"


def pulse_response(t, v, start, words_back, length=PULSE_LENGTH, dt=PULSE_DT):
    """Response from `start` on a grid of dt, less the waveform `words_back`
    words earlier."""
    grid = start + dt * np.arange(int(round(length / dt)) + 1)
    try:
        now = sample(t, v, grid)
        earlier = sample(t, v, grid - words_back * WORD)
    except WaveformError as error:
        raise BlockError(f"pulse window at {start * 1e9:.3f} ns: {error}") from error
    return now - earlier


def quiet_difference(t, v, start, length=QUIET_LENGTH):
    """Largest difference between the `length` before start and the same
    stretch one word earlier."""
    grid = np.linspace(start - length, start, 401)
    try:
        return float(np.max(np.abs(sample(t, v, grid) - sample(t, v, grid - WORD))))
    except WaveformError as error:
        raise BlockError(f"quiet words before {start * 1e9:.3f} ns: {error}") from error


def tail(response, dt=PULSE_DT, length=TAIL_LENGTH):
    """Largest magnitude over the last `length` of a response."""
    count = max(1, int(round(length / dt)))
    return float(np.max(np.abs(np.asarray(response)[-count:])))


def worst(figures):
    """Name and value of the largest figure of a dict."""
    if not figures:
        raise BlockError("no figures to pick the worst of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def edge_near(t, v, level, direction, nominal, window=UI / 2):
    """The one crossing within `window` of `nominal`."""
    found = crossings(t, v, level, direction)
    inside = found[np.abs(found - nominal) < window]
    if inside.size != 1:
        raise BlockError(f"{inside.size} {direction} crossings within {window * 1e12:.0f} ps "
                         f"of {nominal * 1e9:.3f} ns, one expected")
    return float(inside[0])


def first_edge_after(t, v, level, direction, after):
    found = crossings(t, v, level, direction)
    found = found[found > after]
    if found.size == 0:
        raise BlockError(f"no {direction} crossing after {after * 1e9:.3f} ns")
    return float(found[0])


def pulse_set(t, pad, frame_start, pulses, vdd):
    """Responses of the named pulses {name: word}, each less the all-zeros
    word before word 1, with the tail and periodicity figures."""
    baseline_start = T0 + frame_start
    responses, tails = {}, {}
    for name, word in pulses.items():
        responses[name] = pulse_response(t, pad, T0 + word * WORD + frame_start, word)
        tails[name] = tail(responses[name])
    tail_name, tail_worst = worst(tails)
    if tail_worst > TAIL_LIMIT * vdd:
        raise BlockError(f"{tail_name} response still moves {tail_worst * 1e3:.1f} mV at the "
                         f"end of its {PULSE_LENGTH * 1e9:.1f} ns window")
    quiet = quiet_difference(t, pad, baseline_start + WORD)
    if quiet > QUIET_LIMIT * vdd:
        raise BlockError(f"the all-zeros word differs from the one before by "
                         f"{quiet * 1e3:.1f} mV, so the baseline is not periodic")
    before = (t > baseline_start) & (t < baseline_start + WORD)
    return responses, tail_worst, quiet, float(np.mean(pad[before]))


def kind_phases(t, pad, vdd, grid, start, stop):
    """Mean phase of each kind of edge in [start, stop], on the grid of slot
    boundaries from `grid`."""
    try:
        return {kind: pad_edges.mean_phase(t, pad, vdd, grid, UI, start, stop, kind)
                for kind in pad_edges.KINDS}
    except (pad_edges.PadEdgeError, WaveformError) as error:
        raise BlockError(f"edges at a near pad: {error}") from error


def victim_edges(t, pad, vdd):
    """Transmit latency of the victim's pulse at its own pad, the phase of
    each kind of edge there, and the 10-90% time of the pulse's edges."""
    launch = T0 + VICTIM_WORD * WORD
    rise = first_edge_after(t, pad, vdd / 2, "rise", launch)
    fall = first_edge_after(t, pad, vdd / 2, "fall", rise)
    if not 0.6 * UI < fall - rise < 1.4 * UI:
        raise BlockError(f"victim pulse at the transmit pad is {(fall - rise) * 1e12:.0f} ps wide, "
                         f"one UI expected")
    latency = rise - launch
    phases = kind_phases(t, pad, vdd, T0 + latency, rise - UI / 2, t[-1] - UI)
    edges = {direction: edge_after(t, pad, vdd, direction, launch)
             for direction in pad_edges.DIRECTIONS}
    return {"tx_latency_s": latency, "phase_s": phases, "edge_s": edges}


def edge_after(t, v, vdd, direction, after):
    """10 to 90% time of the first edge in the direction after a time."""
    late = t > after
    return edge_time(t[late], v[late], vdd, direction)


def measure_ramps(path, vdd, ramps=NEIGHBOUR_RAMPS):
    """Pad edge and lead of the mid crossing after the ramp's start, for
    each ramp of the sweep and each direction."""
    wave = read_wrdata(path, ["v(near_a)"])
    t, pad = wave["time"], wave["v(near_a)"]
    found = {direction: ([], []) for direction in pad_edges.DIRECTIONS}
    for k in range(len(ramps)):
        for direction, start in (("rise", T0 + k * RAMP_SPACING),
                                 ("fall", T0 + (k + 0.5) * RAMP_SPACING)):
            middle = first_edge_after(t, pad, vdd / 2, direction, start)
            if middle - start > RAMP_SPACING / 4:
                raise BlockError(f"ramp {ramps[k] * 1e12:.0f} ps: no {direction} at the "
                                 f"near pad within {RAMP_SPACING / 4 * 1e12:.0f} ps")
            found[direction][0].append(edge_after(t, pad, vdd, direction, start))
            found[direction][1].append(middle - start)
    return {direction: (np.array(edges), np.array(leads))
            for direction, (edges, leads) in found.items()}


def neighbour_drive(victim, swept, ramps=NEIGHBOUR_RAMPS):
    """Neighbour source edges on the victim's, and whether the source
    reached the victim's edge time in both directions."""
    chosen, reached = {}, True
    for direction in pad_edges.DIRECTIONS:
        edges, leads = swept[direction]
        try:
            ramp, lead, ok = pad_edges.source_edge(ramps, edges, leads, victim["edge_s"][direction])
        except pad_edges.PadEdgeError as error:
            raise BlockError(f"neighbour {direction}: {error}") from error
        chosen[direction] = (lead, ramp)
        reached = reached and ok
    starts = {kind: victim["tx_latency_s"] + phase - chosen[kind[0]][0]
              for kind, phase in victim["phase_s"].items()}
    return pad_edges.Drive(starts, chosen["rise"][1], chosen["fall"][1]), reached


def neighbour_edges(t, near, vdd, grid, word):
    """Phases of each kind of a neighbour's edges from its pulse's word on,
    and the 10-90% times of the pulse's edges."""
    start = grid + word * WORD - UI / 2
    return kind_phases(t, near, vdd, grid, start, t[-1] - UI), \
        {direction: edge_after(t, near, vdd, direction, start) for direction in pad_edges.DIRECTIONS}


def measure_pulses(victim_path, neighbour_path, vdd):
    wave = read_wrdata(victim_path, ["v(pad_tx)", "v(slicer_in)", "v(rpad_p)", "v(rpad_n)"])
    t = wave["time"]
    victim = victim_edges(t, wave["v(pad_tx)"], vdd)
    tx_latency = victim["tx_latency_s"]
    frame_start = tx_latency - PULSE_BEFORE

    victim_pulse, victim_tail, victim_quiet, baseline = pulse_set(
        t, wave["v(slicer_in)"], frame_start, {"victim": VICTIM_WORD}, vdd)

    neighbours = read_wrdata(neighbour_path, ["v(slicer_in)", "v(near_a)", "v(near_b)"])
    aggressors, aggressor_tail, aggressor_quiet, _ = pulse_set(
        neighbours["time"], neighbours["v(slicer_in)"], frame_start,
        {f"neighbour_{side}": word for side, word in NEIGHBOUR_WORDS.items()}, vdd)

    # neighbour edges at their near pads against the victim's at its own
    phases, edges = {}, {}
    for side, word in NEIGHBOUR_WORDS.items():
        phases[side], edges[side] = neighbour_edges(
            neighbours["time"], neighbours[f"v(near_{side})"], vdd, T0 + tx_latency, word)
    try:
        offset = pad_edges.worst_offset(victim["phase_s"], phases)
        edge_error = pad_edges.worst_offset(victim["edge_s"], edges)
    except pad_edges.PadEdgeError as error:
        raise BlockError(f"neighbour pulses at the near pads: {error}") from error

    # the strobe's rising crossing at the pads that starts slot 0
    strobe = wave["v(rpad_p)"] - wave["v(rpad_n)"]
    strobe_rise = edge_near(t, strobe, 0.0, "rise", T0 + STROBE_WORD * WORD + tx_latency) \
        - T0 - STROBE_WORD * WORD

    return {
        "tx_latency_s": tx_latency,
        "pulse": {
            "dt_s": PULSE_DT,
            "t0_s": frame_start,
            "victim_v": [float(x) for x in victim_pulse["victim"]],
            "neighbour_a_v": [float(x) for x in aggressors["neighbour_a"]],
            "neighbour_b_v": [float(x) for x in aggressors["neighbour_b"]],
            "baseline_v": baseline,
        },
        "strobe_pad_rise_s": strobe_rise,
        "figures": {
            "tx_latency_ps": tx_latency * 1e12,
            "pulse_peak_mv": float(np.max(victim_pulse["victim"])) * 1e3,
            "neighbour_a_peak_mv": float(np.max(np.abs(aggressors["neighbour_a"]))) * 1e3,
            "neighbour_b_peak_mv": float(np.max(np.abs(aggressors["neighbour_b"]))) * 1e3,
            "pulse_tail_mv": max(victim_tail, aggressor_tail) * 1e3,
            "pulse_quiet_mv": max(victim_quiet, aggressor_quiet) * 1e3,
            "strobe_pad_rise_ps": strobe_rise * 1e12,
            "neighbour_offset_ps": offset.offset_s * 1e12,
            "neighbour_edge_error_ps": edge_error.offset_s * 1e12,
            "victim_pad_rise_ps": victim["edge_s"]["rise"] * 1e12,
            "victim_pad_fall_ps": victim["edge_s"]["fall"] * 1e12,
        },
    }


# ---------------------------------------------------------------------------
# Strobe delay per code
# ---------------------------------------------------------------------------

def compose_strobe(pad_rise, delays):
    """Frame times of clk and clkb rise per code from the strobe's pad
    crossing and the pad-to-clock delays of the sweep."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES, 2):
        raise BlockError(f"strobe sweep gave {delays.shape}, ({CODES}, 2) expected")
    if not np.all(np.isfinite(delays)):
        raise BlockError("strobe sweep holds a non-finite delay")
    rise = pad_rise + delays[:, 0]
    fall = pad_rise + delays[:, 1]
    gap = fall - rise
    if np.any(gap <= 0) or np.any(gap >= 2 * UI):
        raise BlockError(f"clkb rise lies {gap.min() * 1e12:.0f} to {gap.max() * 1e12:.0f} ps "
                         f"after clk rise, not inside 2 UI")
    return {"rise_sample_s": [float(x) for x in rise], "fall_sample_s": [float(x) for x in fall]}


def interpolate_strobe(codes, delays, check_codes=()):
    """Delays at all 64 codes, linear in the code between the swept codes.
    Returns the table and the largest error at the check codes, which are
    swept but left out of the interpolation."""
    swept = {int(code): tuple(delay) for code, delay in zip(codes, delays)}
    used = sorted(code for code in swept if code not in check_codes)
    if len(swept) != len(list(codes)) or not used or used[0] != 0 or used[-1] != CODES - 1:
        raise BlockError(f"an interpolated strobe sweep needs codes 0 and 63 once each, "
                         f"got {list(codes)}")
    table = np.column_stack([
        np.interp(np.arange(CODES), used, [swept[code][side] for code in used])
        for side in (0, 1)])
    errors = [float(np.max(np.abs(table[code] - np.array(swept[code])))) for code in check_codes]
    return table, max(errors) if errors else 0.0


def check_receive():
    """Receive path of the direct strobe check, code held by sources."""
    return [
        "",
        "* strobe path and its lane loads",
        f"iref vdd iref_in {{iref}}",
        "vpark park 0 0",
        f"vreset reset 0 pwl(0 {{vdd}} {T0 + 2.5e-9:.4e} {{vdd}} {T0 + 2.55e-9:.4e} 0)",
        f"vgate gate 0 pwl(0 0 {T0 + 4.5e-9:.4e} 0 {T0 + 4.55e-9:.4e} {{vdd}})",
    ] + [f"vdcode{bit} dcode{bit} 0 0" for bit in range(6)] + [
        "xrxs rpad_p rpad_n park dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 iref_in sdel vdd 0 "
        "rx_strobe",
        "xrxclk sdel gate reset clk clkb clk4 vdd 0 rx_clock_buffer",
        "vpad pad_src 0 {0.6*vdd}",
        "rpad pad_src pad 50",
    ] + strobe_path.pin_loads()


def check_deck(run, codes, data_prefix):
    text = transmit_deck(run, "direct strobe check", T0 + CHECK_STOP, check_receive(),
                         saved=("v(clk)", "v(clkb)"), data="check.dat")
    # one transient per code, with the code altered between them
    runs = []
    for code in codes:
        runs += [f"alter vdcode{bit} dc = {run.vdd * ((code >> bit) & 1)}" for bit in range(6)]
        runs += [f"tran 5p {T0 + CHECK_STOP:.4e} 0 10p",
                 f"wrdata {data_prefix}{code:02d}.dat v(rpad_p) v(rpad_n) v(clk) v(clkb)",
                 "destroy all"]
    head, _, _ = text.partition(".control")
    body = [".control", "set num_threads=1", "option klu", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=9", "save v(rpad_p) v(rpad_n) v(clk) v(clkb)"]
    return head + "\n".join(body + runs + [".endc", ".end"]) + "\n"


def direct_strobe(t, strobe, clk, clkb, vdd, tx_latency, predicted, window=PAIR_WINDOW):
    """Frame times of the clk rise nearest the predicted one, and of the
    clkb rise after it, for the strobe rise in slot 0 of STROBE_WORD.

    Both strobe trees start from their operating point, so the first edges
    at the pads can be runts, and the rises are paired with the prediction
    rather than counted. A rise further than `window` from it fails.
    """
    shift = T0 + STROBE_WORD * WORD
    edge_near(t, strobe, 0.0, "rise", shift + tx_latency)
    rises_clk = crossings(t, clk, vdd / 2, "rise") - shift
    if rises_clk.size == 0:
        raise BlockError("clk never rises")
    nearest = rises_clk[np.argmin(np.abs(rises_clk - predicted))]
    if abs(nearest - predicted) > window:
        raise BlockError(f"no clk rise within {window * 1e12:.0f} ps of the composed "
                         f"{predicted * 1e9:.3f} ns")
    after = crossings(t, clkb, vdd / 2, "rise") - shift
    after = after[after > nearest]
    if after.size == 0:
        raise BlockError("no clkb rise after the timed clk rise")
    return float(nearest), float(after[0])


# ---------------------------------------------------------------------------
# Vref per code
# ---------------------------------------------------------------------------

def vref_deck(run, data):
    vdd = run.vdd
    lines = [
        "* Vref per code, written by alnstrobe.model_blocks",
        f".include {run.header}",
        f".include {run.netlist}",
        "",
        f"vdd vdd 0 {vdd}",
        "vcodeval codeval 0 0",
    ]
    for bit in range(6):
        lines.append(f"bcode{bit} cds{bit} 0 v = {vdd} * (floor((v(codeval) + 0.25) / {2 ** bit}) "
                     f"- 2 * floor((v(codeval) + 0.25) / {2 ** (bit + 1)}))")
        lines.append(f"rcode{bit} cds{bit} code{bit} 100")
    lines += [
        "xvref code0 code1 code2 code3 code4 code5 vref vdd 0 rx_vref",
        "",
        "* sixteen slicers on Vref as the load pins of eight receive pins, clocks low",
        f".include {LEVELS / 'rx_pin_load.spice'}",
        "vclk clk 0 0",
        "vcal cal 0 0",
        "xloads vref clk clk clk cal 0 vdd 0 rx_pin_load m=8",
    ]
    lines += control(["v(codeval)", "v(vref)"], "dc vcodeval 0 63 1", data)
    return "\n".join(lines) + "\n"


def measure_vref(data_path, vdd):
    """Vref per code from the wrdata file of the dc sweep, whose scale
    column ngspice names v-sweep."""
    data_path = Path(data_path)
    try:
        text = data_path.read_text()
    except OSError as error:
        raise BlockError(f"{data_path}: cannot read ({error.strerror})") from error
    header, _, body = text.partition("\n")
    if header.split()[:1] != ["v-sweep"]:
        raise BlockError(f"{data_path}: not a dc sweep, header {header[:60]!r}")
    swept = data_path.with_name(data_path.stem + "_levels.dat")
    swept.write_text(header.replace("v-sweep", "time", 1) + "\n" + body)
    wave = read_wrdata(swept, ["v(vref)"])
    codes = wave["time"]
    if codes.size != CODES or not np.allclose(codes, np.arange(CODES)):
        raise BlockError(f"{data_path}: Vref sweep has {codes.size} points, codes 0 to 63 expected")
    level = wave["v(vref)"]
    if not np.all(np.diff(level) > 0):
        raise BlockError(f"{data_path}: Vref is not monotonic in the code")
    if not (0 < level[0] and level[-1] < vdd):
        raise BlockError(f"{data_path}: Vref leaves the supply range")
    return [float(x) for x in level]


# ---------------------------------------------------------------------------
# Slicer threshold per trim code
# ---------------------------------------------------------------------------
# A bisection on the input's offset from the reference for each code, run in
# ngspice's control language. Each step is a 1.6 ns transient with clk rising
# at 0.1 and 1.1 ns, and the decision of the second edge is used, because the
# first starts from the SR latch's operating point. The threshold is not
# linear in the code (the carry into bit 5 steps back), so codes other than
# 0, 32 and 63 are searched about a parabola through those three.

def slicer_deck(run, vref, codes, bracket, steps, polarity):
    vdd = run.vdd
    lines = [
        "* slicer threshold per trim code, written by alnstrobe.model_blocks",
        f".include {run.header}",
        f".include {run.netlist}",
        "",
        f"vdd vdd 0 {vdd}",
        "vcal cal 0 0",
    ] + code_sources("trim", TRIM_MID, vdd) + [
        f"vclk clk_src 0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)",
        "rclk clk_src clk 50",
        f"vref ref_src 0 {vref}",
        "rref ref_src ref 1k",
        "cref ref 0 1.29p",
        f"vdata data_src 0 {vref}",
        "rdata data_src in 50",
        "xdut in ref clk cal 0 trim0 trim1 trim2 trim3 trim4 trim5 out vdd 0 rx_slicer",
        "xload load out vdd 0 sg13g2_inv_1",
        "",
        ".control",
        "set num_threads=1",
        f"let vmid = {vdd / 2}",
    ]
    for code, (low, high) in zip(codes, bracket):
        lines += [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(6)]
        lines += [
            f"let low = {low}",
            f"let high = {high}",
            "let step = 0",
            f"while step < {steps}",
            "  let middle = (low + high) / 2",
            f"  alter vdata dc = {vref} + middle",
            "  tran 5p 1.6n 0 20p",
            "  meas tran decision find v(out) at=1.55n",
            f"  if (decision gt vmid) eq {1 if polarity > 0 else 0}",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "  destroy all",
            "  let step = step + 1",
            "end",
            "let threshold = (low + high) / 2",
            f"echo \"threshold_{code} = $&threshold\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def polarity_deck(run, vref, swing=0.1):
    vdd = run.vdd
    lines = slicer_deck(run, vref, [], [], 0, 1).split(".control")[0].splitlines()
    lines += [
        ".control",
        "set num_threads=1",
        f"alter vdata dc = {vref + swing}",
        "tran 5p 1.6n 0 20p",
        "meas tran above find v(out) at=1.55n",
        "echo \"decision_above = $&above\"",
        "destroy all",
        f"alter vdata dc = {vref - swing}",
        "tran 5p 1.6n 0 20p",
        "meas tran below find v(out) at=1.55n",
        "echo \"decision_below = $&below\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_figures(log_path, names):
    """name = value lines of an ngspice log; every name must be there once."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise BlockError(f"{log_path}: cannot read ({error.strerror})") from error
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"{log_path}: {name} printed {len(found)} times, once expected")
        try:
            value = float(found[0])
        except ValueError:
            raise BlockError(f"{log_path}: {name} = {found[0]!r} is not a number") from None
        if not np.isfinite(value):
            raise BlockError(f"{log_path}: {name} is not finite")
        figures[name] = value
    return figures


def polarity_of(above, below, vdd):
    high_above = above > vdd / 2
    high_below = below > vdd / 2
    if high_above == high_below:
        raise BlockError(f"slicer gives the same decision 100 mV above and below Vref "
                         f"({above:.3f} and {below:.3f} V)")
    return 1 if high_above else -1


def trim_table(measured, check_codes=()):
    """Threshold per code relative to TRIM_MID, interpolated between the
    measured codes. Returns (trim_v for all codes, largest error at the
    check codes, which are measured but left out of the interpolation)."""
    used = {code: value for code, value in measured.items() if code not in check_codes}
    if 0 not in used or CODES - 1 not in used or TRIM_MID not in used:
        raise BlockError("trim needs codes 0, 32 and 63 measured")
    codes = np.array(sorted(used))
    values = np.array([used[code] for code in codes]) - used[TRIM_MID]
    table = np.interp(np.arange(CODES), codes, values)
    for code in codes:
        table[code] = used[code] - used[TRIM_MID]
    errors = [abs(table[code] - (measured[code] - used[TRIM_MID])) for code in check_codes]
    return [float(x) for x in table], max(errors) if errors else 0.0


def bisection_edges(measured, bracket, resolution):
    """Codes whose threshold ended at an end of its bracket."""
    return [code for code, (low, high) in bracket.items()
            if min(measured[code] - low, high - measured[code]) < resolution]


# ---------------------------------------------------------------------------
# Bias wake and divider
# ---------------------------------------------------------------------------
# The wake is timed at WAKE_CODE on two copies of the strobe path in one
# transient, rx_clock_buffer loading each, with the strobe at 1 GHz from the
# park release. One copy is parked until then and the other never, so the
# line's own warm-up after the strobe starts is common to both and only the
# amplifier's wake is left in their difference. Sharing the time points
# also keeps the solver's edge scatter out of it. The warm-up itself comes
# from the strobe sweep's warmed anchor, a run never parked on the same
# time-step settings that also sets the model's delays.
#
# The divider is a short transient at code 0 with the lane's clock loads,
# its reset released while the bias is parked, so the first clk rise after
# park release is the first that the divider counts, as after idle exit.

def wake_deck(run, data, code=WAKE_CODE, release=WAKE_RELEASE, period=WAKE_PERIOD,
              stop=WAKE_STOP, loads=False):
    vdd = run.vdd
    lines = [
        "* strobe bias wake, written by alnstrobe.model_blocks",
        f".include {run.header}",
        f".include {run.netlist}",
        "",
        f"vdd vdd 0 {vdd}",
        f"vtrue true_src 0 pulse(0 {vdd} 0.2n 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
        f"vcomp comp_src 0 pulse({vdd} 0 0.2n 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
        "rtrue true_src inp 30",
        "rcomp comp_src inn 30",
        "xpadp inp vdd 0 pad_esd",
        "xpadn inn vdd 0 pad_esd",
        f"iref vdd iref {run.iref}",
        f"vpark park 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 50e-12:.4e} 0)",
        f"vreset reset 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)",
        f"vgate gate 0 {vdd}",
    ] + code_sources("code", code, vdd) + [
        "xstrobe inp inn park code0 code1 code2 code3 code4 code5 iref out vdd 0 rx_strobe",
        "xbuffer out gate reset clk clkb clk4 vdd 0 rx_clock_buffer",
    ]
    if loads:
        lines += [
            "",
            "* slicer inputs of the lane loads, static",
            f"vpad pad_src 0 {0.6 * vdd}",
            "rpad pad_src pad 50",
            f"vvref vref_src 0 {0.5 * vdd}",
            "rvref vref_src vref 1k",
        ] + strobe_path.pin_loads()
    lines += control(["v(inp)", "v(inn)", "v(out)", "v(clk)", "v(clk4)"],
                     f"tran 5p {stop:.4e} 0 20p", data)
    return "\n".join(lines) + "\n"


WAKE_COPIES = ("parked", "awake")
WAKE_SAVED = ("v(inp_awake)", "v(inn_awake)") + tuple(
    f"v({clock}_{copy})" for copy in WAKE_COPIES for clock in ("clk", "clkb"))


def wake_pair_deck(run, data, stop, code=WAKE_CODE, release=WAKE_RELEASE):
    vdd = run.vdd
    half = WAKE_PERIOD / 2 - 60e-12
    lines = [
        "* strobe bias wake against a path never parked, written by alnstrobe.model_blocks",
        f".include {run.header}",
        f".include {run.netlist}",
        "",
        f"vdd vdd 0 {vdd}",
        f"vtrue true_src 0 pulse(0 {vdd} {release:.4e} 60p 60p {half:.4e} {WAKE_PERIOD:.4e})",
        f"vcomp comp_src 0 pulse({vdd} 0 {release:.4e} 60p 60p {half:.4e} {WAKE_PERIOD:.4e})",
        f"vreset reset 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)",
        f"vgate gate 0 {vdd}",
        f"vpark_parked park_parked 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 50e-12:.4e} 0)",
        "vpark_awake park_awake 0 0",
    ] + code_sources("code", code, vdd)
    for copy in WAKE_COPIES:
        lines += [
            "",
            f"* {copy} copy",
            f"rtrue_{copy} true_src inp_{copy} 30",
            f"rcomp_{copy} comp_src inn_{copy} 30",
            f"xpadp_{copy} inp_{copy} vdd 0 pad_esd",
            f"xpadn_{copy} inn_{copy} vdd 0 pad_esd",
            f"iref_{copy} vdd iref_{copy} {run.iref}",
            f"xstrobe_{copy} inp_{copy} inn_{copy} park_{copy} code0 code1 code2 code3 code4 "
            f"code5 iref_{copy} out_{copy} vdd 0 rx_strobe",
            f"xbuffer_{copy} out_{copy} gate reset clk_{copy} clkb_{copy} clk4_{copy} vdd 0 "
            "rx_clock_buffer",
        ]
    lines += [""] + control(list(WAKE_SAVED), "\n".join(timestep.TIMING.lines(stop)), data)
    return "\n".join(lines) + "\n"


def rise_delays(t, strobe, clock, vdd, start):
    """Strobe rises from `start` on and the delays of the clock rises that
    they cause. The strobe starts at `start` from rest and the path is
    never parked, so the n-th rises of strobe and clock pair."""
    rises_in = crossings(t, strobe, 0.0, "rise")
    rises_in = rises_in[rises_in > start - WAKE_PERIOD / 4]
    rises = crossings(t, clock, vdd / 2, "rise")
    count = rises.size
    if count == 0 or count > rises_in.size:
        raise BlockError(f"the never-parked path rises {count} times on "
                         f"{rises_in.size} strobe rises")
    if rises[0] < start:
        raise BlockError("the never-parked path rose before the strobe started")
    delays = rises - rises_in[:count]
    low, high = strobe_path.DELAY_LOW, strobe_path.DELAY_HIGH
    if np.any(delays <= low) or np.any(delays >= high):
        raise BlockError(f"never-parked delay {delays.min() * 1e12:.0f} to "
                         f"{delays.max() * 1e12:.0f} ps lies outside {low * 1e12:.0f} to "
                         f"{high * 1e12:.0f} ps")
    jumps = np.abs(np.diff(delays))
    if jumps.size and jumps.max() > WAKE_JUMP:
        raise BlockError(f"never-parked delay jumps {jumps.max() * 1e12:.0f} ps from one edge "
                         "to the next, so an edge was lost or added")
    return rises_in[:count], delays


def paired_edges(t, strobe, awake, parked, vdd, start):
    """rise_delays of the never-parked copy, and the parked copy's rise
    times less the awake copy's. A parked rise pairs with the awake rise
    nearest to it, and an awake rise with no parked rise within half a
    period gets NaN."""
    sources, delays = rise_delays(t, strobe, awake, vdd, start)
    rises_awake = sources + delays
    rises_parked = crossings(t, parked, vdd / 2, "rise")
    count = rises_awake.size
    differences = np.full(count, np.nan)
    if rises_parked.size:
        nearest = np.abs(rises_parked[None, :] - rises_awake[:, None]).argmin(axis=1)
        offsets = rises_parked[nearest] - rises_awake
        near = np.abs(offsets) < WAKE_PERIOD / 2
        differences[near] = offsets[near]
    return sources, delays, differences


def wake_time(t, strobe, clocks, vdd, release, tolerance=WAKE_TOLERANCE, tail=WAKE_TAIL):
    """Time from park release to the first awake clk rise from which on
    every clk and clkb rise of the parked copy lies within `tolerance` of
    the never-parked copy's, with the strobe rises and the never-parked clk
    delays. clocks maps clk_parked, clk_awake, clkb_parked and clkb_awake
    to their waveforms. The last `tail` edges must agree."""
    sources, delays, clk = paired_edges(t, strobe, clocks["clk_awake"], clocks["clk_parked"],
                                        vdd, release)
    _, _, clkb = paired_edges(t, strobe, clocks["clkb_awake"], clocks["clkb_parked"], vdd,
                              release)
    count = min(clk.size, clkb.size)
    if count < tail:
        raise BlockError(f"{count} edges after the release, at least {tail} are needed")
    worst = np.fmax(np.abs(clk[:count]), np.abs(clkb[:count]))
    off = np.nonzero(~(worst <= tolerance))[0]
    if off.size and off[-1] >= count - tail:
        last = np.nan_to_num(worst[off[-1]], nan=np.inf)
        raise BlockError(f"the parked copy is still {last * 1e12:.1f} ps from the never-parked "
                         f"one {count - off[-1]} edges before the end")
    first = off[-1] + 1 if off.size else 0
    wake = sources[first] + delays[first] - release
    return float(wake), sources, delays


def warmup_drift(sources, delays, start, warm=strobe_path.ANCHOR_WARM):
    """Delay of every edge of a strobe started at `start`, less the delay of
    the edge `warm` after the start, against the strobe rise's time after
    the start, up to that edge."""
    since = np.asarray(sources, dtype=float) - start
    delays = np.asarray(delays, dtype=float)
    if since.size != delays.size or since.size == 0:
        raise BlockError(f"{since.size} strobe rises for {delays.size} delays")
    index = int(np.argmin(np.abs(since - warm)))
    if abs(since[index] - warm) > WAKE_PERIOD / 4:
        raise BlockError(f"the run holds no edge {warm * 1e9:.0f} ns after the strobe started, "
                         f"its last is at {since[-1] * 1e9:.1f} ns")
    return since[:index + 1], delays[:index + 1] - delays[index]


def anchor_drift(workdir, vdd, name="strobe_path"):
    """Warm-up drift of the strobe sweep's warmed anchor run. The model's
    strobe delays are set by that run's last timed edge, so the drift is
    taken against it."""
    data = Path(workdir) / f"{name}_warm_{strobe_path.REFERENCE:02d}.dat"
    wave = read_wrdata(data, ["v(inp)", "v(inn)", "v(clk)"])
    sources, delays = rise_delays(wave["time"], wave["v(inp)"] - wave["v(inn)"], wave["v(clk)"],
                                  vdd, strobe_path.STATIC_START)
    return warmup_drift(sources, delays, sources[0])


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def timed(name, cpu, action):
    before = bench.cpu_minutes()
    result = action()
    cpu[name] = bench.cpu_minutes() - before
    return result


def run_slicer(run, workdir, vref):
    vdd = run.vdd
    deck = workdir / "slicer_polarity.sp"
    deck.write_text(polarity_deck(run, vref))
    bench.ngspice(deck, "model_blocks")
    decisions = read_figures(deck.with_suffix(".log"), ["decision_above", "decision_below"])
    polarity = polarity_of(decisions["decision_above"], decisions["decision_below"], vdd)

    # the ends and the middle first, over a wide bracket
    ends = (0, TRIM_MID, CODES - 1)
    brackets = {code: (-SLICER_WIDE, SLICER_WIDE) for code in ends}
    deck = workdir / "slicer_ends.sp"
    deck.write_text(slicer_deck(run, vref, ends, [brackets[c] for c in ends], 12, polarity))
    bench.ngspice(deck, "model_blocks")
    values = read_figures(deck.with_suffix(".log"), [f"threshold_{c}" for c in ends])
    measured = {code: values[f"threshold_{code}"] for code in ends}

    # the rest about a parabola through the three
    curve = np.polyfit(ends, [measured[code] for code in ends], 2)
    others = [code for code in SLICER_CODES + SLICER_CHECK_CODES if code not in ends]
    for code in others:
        guess = float(np.polyval(curve, code))
        brackets[code] = (guess - SLICER_NARROW, guess + SLICER_NARROW)
    deck = workdir / "slicer_codes.sp"
    deck.write_text(slicer_deck(run, vref, others, [brackets[c] for c in others], 9, polarity))
    bench.ngspice(deck, "model_blocks")
    values = read_figures(deck.with_suffix(".log"), [f"threshold_{c}" for c in others])
    measured.update({code: values[f"threshold_{code}"] for code in others})

    stuck = bisection_edges(measured, brackets, SLICER_RESOLUTION)
    if stuck:
        raise BlockError(f"slicer threshold at codes {stuck} ended at its bracket's end")
    trim, error = trim_table(measured, SLICER_CHECK_CODES)
    return {"offset_v": float(measured[TRIM_MID]), "trim_v": trim, "polarity": polarity}, \
        {"slicer_offset_mv": measured[TRIM_MID] * 1e3,
         "trim_low_mv": trim[0] * 1e3, "trim_high_mv": trim[-1] * 1e3,
         "trim_interpolation_error_mv": error * 1e3}


def divider_start(t, clk, clk4, vdd, release):
    """Count (1 first) of the clk rise after release that clk4 first
    follows, and the delay from it to that clk4 rise."""
    clk_rises = crossings(t, clk, vdd / 2, "rise")
    clk_rises = clk_rises[clk_rises > release]
    clk4_rises = crossings(t, clk4, vdd / 2, "rise")
    clk4_rises = clk4_rises[clk4_rises > release]
    if clk4_rises.size == 0 or clk_rises.size == 0:
        raise BlockError(f"{clk_rises.size} clk and {clk4_rises.size} clk4 rises after "
                         f"park release")
    before = np.nonzero(clk_rises < clk4_rises[0])[0]
    if before.size == 0:
        raise BlockError("clk4 rose before any clk rise")
    count = int(before[-1]) + 1
    delay = float(clk4_rises[0] - clk_rises[before[-1]])
    if not 0 < delay < 1e-9:
        raise BlockError(f"clk4 rises {delay * 1e12:.0f} ps after its clk rise, "
                         f"not within one strobe period")
    return count, delay


def run_wake(run, workdir, stops=(WAKE_STOP, WAKE_LONG_STOP)):
    """Bias wake after a park release: (wake, measured).

    A run too short to time the wake is followed by a longer one. Where the
    longest run cannot time it either, the wake is given as the time from
    the release to that run's end, a lower bound, with measured False.
    """
    for index, stop in enumerate(stops):
        name = "wake" if index == 0 else f"wake_{index}"
        data = workdir / f"{name}.dat"
        deck = workdir / f"{name}.sp"
        deck.write_text(wake_pair_deck(run, data.name, stop))
        bench.ngspice(deck, "model_blocks")
        wave = read_wrdata(data, WAKE_SAVED)
        clocks = {f"{clock}_{copy}": wave[f"v({clock}_{copy})"]
                  for copy in WAKE_COPIES for clock in ("clk", "clkb")}
        try:
            wake = wake_time(wave["time"], wave["v(inp_awake)"] - wave["v(inn_awake)"], clocks,
                             run.vdd, WAKE_RELEASE)[0]
        except BlockError:
            continue
        return wake, True
    return stops[-1] - WAKE_RELEASE, False


def shift_delay(t, clk, shifts, vdd, release):
    """Mean time from a clk rise to the changes of the shift register outputs
    that follow it, over rising and falling outputs, and the two means.

    Every change must lie within half a strobe period after a clk rise,
    and both directions must be seen.
    """
    clk_rises = crossings(t, clk, vdd / 2, "rise")
    clk_rises = clk_rises[clk_rises > release]
    if clk_rises.size == 0:
        raise BlockError("no clk rise after park release")
    delays = {"rise": [], "fall": []}
    for wave in shifts:
        for direction, found in delays.items():
            for change in crossings(t, wave, vdd / 2, direction):
                if change <= release:
                    continue
                before = clk_rises[clk_rises < change]
                if before.size == 0 or change - before[-1] > 0.5e-9:
                    raise BlockError(f"shift register output changed at {change * 1e9:.3f} ns, "
                                     f"not within half a period after a clk rise")
                found.append(change - before[-1])
    missing = [direction for direction, found in delays.items() if not found]
    if missing:
        raise BlockError(f"no {' or '.join(missing)} change of the shift register outputs")
    rise, fall = float(np.mean(delays["rise"])), float(np.mean(delays["fall"]))
    return (rise + fall) / 2, rise, fall


def divider_deck(run, data):
    """The wake deck at code 0 with the lane's clock loads, on the strobe at
    full rate. The victim's fall deserializer takes clk4 as its data, which
    changes 290 to 560 ps after each clk rise, far from the clk rises that
    sample it, so that its shift register changes every second clk rise."""
    deck = wake_deck(run, data, code=0, release=DIVIDER_RELEASE, period=1e-9,
                     stop=DIVIDER_STOP, loads=True)
    probe = f"{SHIFT_PROBE} df0 clkb clk clk4 "
    saved = "v(clk) v(clk4)"
    if deck.count(probe) != 1 or deck.count(saved) != 2:
        raise BlockError(f"the wake deck lacks the probe line '{probe}' or its saved clocks")
    deck = deck.replace(probe, f"{SHIFT_PROBE} clk4 clkb clk clk4 ")
    return deck.replace(saved, f"{saved} {' '.join(SHIFT_NODES)}")


def clock_replay(t, clk4, vdd, span=COPY_REPLAY, step=COPY_REPLAY_STEP):
    """The first clk4 rise of the divider run as (time from its mid-supply
    crossing, voltage) samples over span."""
    rises = crossings(t, clk4, vdd / 2, "rise")
    if rises.size == 0:
        raise BlockError("no clk4 rise to replay")
    times = np.arange(span[0], span[1] + step / 2, step)
    try:
        return times, sample(t, clk4, rises[0] + times)
    except WaveformError as error:
        raise BlockError(f"the first clk4 rise lies too close to the end of the run ({error})") from error


def copy_deck(run, data, replay, data_edge, requests=None):
    """Output register flip-flops clocked by a replay of the measured clk4
    rise, each with its data edge at another offset from it. requests maps
    the new level (1 rising, 0 falling) to indices into COPY_OFFSETS, every
    offset of both directions when None. An earlier replayed rise loads the
    old bit. data_edge is the 0 to 100% time of the data ramps."""
    vdd = run.vdd
    netlist = Path(run.netlist).read_text()
    if requests is None:
        requests = {1: range(COPY_OFFSETS.size), 0: range(COPY_OFFSETS.size)}
    times, volts = replay
    points = [(0.0, volts[0])]
    points += [(COPY_EDGE - 1e-9 + time, volt) for time, volt in zip(times, volts)]
    fall = COPY_EDGE - 0.5e-9
    points += [(fall, volts[-1]), (fall + 60e-12, volts[0])]
    points += [(COPY_EDGE + time, volt) for time, volt in zip(times, volts)]
    if not all(later[0] > earlier[0] for earlier, later in zip(points, points[1:])):
        raise BlockError("the replayed clk4 rises overlap")
    lines = [
        "* output register capture window, written by alnstrobe.model_blocks",
        f".include {run.header}",
        f".include {run.netlist}",
        kit_subcircuits((COPY_CELL,), netlist),
        "",
        f"vdd vdd 0 {vdd}",
        "* clk4 as measured, so its own source resistance is already in the replay",
        "vclock clock_src 0 pwl(" + " ".join(f"{time:.5e} {volt:.5f}" for time, volt in points) + ")",
        "rclock clock_src clock 10",
    ]
    saved = ["v(clock)"]
    for group, new, (old, level) in (("r", 1, (0.0, vdd)), ("f", 0, (vdd, 0.0))):
        for index in sorted(requests.get(new, ())):
            start = COPY_EDGE + COPY_OFFSETS[index] - data_edge / 2
            name = f"{group}{index}"
            lines += [f"vd{name} d{name}_src 0 pwl(0 {old} {start:.4e} {old} {start + data_edge:.4e} {level})",
                      f"rd{name} d{name}_src d{name} 1k",
                      f"x{name} q{name} clock d{name} vdd vdd 0 {COPY_CELL}",
                      f"cq{name} q{name} 0 5f"]
            saved += [f"v(d{name})", f"v(q{name})"]
    lines += [""] + control(saved, f"tran 2p {COPY_STOP:.4e} 0 10p", data)
    return "\n".join(lines) + "\n"


def capture_rows(t, clock, new, pairs, vdd, after, glitch=COPY_GLITCH):
    """(data time less clock rise time, negative when the data leads;
    clock to output; clean) of each (data, output) pair of flip-flops whose
    data moves to level new. The clock to output is infinite when the new
    bit was not captured, and clean means the old bit was kept without a
    glitch."""
    rises = crossings(t, clock, vdd / 2, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise BlockError("no clock rise in the capture run")
    edge = rises[0]
    late = t > edge
    old_level = 0.0 if new else vdd
    rows = []
    for data, output in pairs:
        changes = crossings(t, data, vdd / 2, "rise" if new else "fall")
        changes = changes[changes > after]
        if changes.size != 1:
            raise BlockError(f"a capture data input changed {changes.size} times, once expected")
        captured = (output[-1] > vdd / 2) == bool(new)
        moved = crossings(t[late], output[late], vdd / 2, "rise" if new else "fall")
        delay = moved[0] - edge if captured and moved.size else math.inf
        clean = not captured and np.max(np.abs(output[late] - old_level)) < glitch * vdd
        rows.append((changes[0] - edge, delay, clean))
    return rows


def copy_window(probe, count=COPY_OFFSETS.size, push_out=COPY_PUSH_OUT):
    """Setup and hold time of the output register, the worse of rising and
    falling data, by bisection over a grid of count data offsets.

    probe(requests) runs the flip-flops of {new level: grid indices} and
    returns {(new, index): (data time less clock time, clock to output,
    clean)}, the first negative when the data leads the clock. Setup is
    the lead of the latest data that still gives the new bit within
    push_out times the clock to output time of the earliest data. Hold is
    the lag of the earliest data from which every later one leaves the old
    bit without a glitch. A copy is clean when the data changes more than
    setup before or more than hold after its clock rise. The bisection
    assumes one pass-to-fail boundary for each limit, which is where a
    sweep of the grid would put it.
    """
    last = count - 1
    found = probe({new: [0, 1, 2, last] for new in (1, 0)})
    for new in (1, 0):
        earliest = [found[new, index][1] for index in (0, 1, 2)]
        if not all(math.isfinite(delay) for delay in earliest):
            raise BlockError("the earliest capture data did not reach the output")
        if max(earliest) > COPY_SETTLED * min(earliest):
            raise BlockError("the earliest capture data give no settled clock to output time, "
                             "so setup lies outside the sweep")
        if found[new, last][1] <= push_out * earliest[0]:
            raise BlockError("every capture offset passed, so setup lies outside the sweep")
        if not found[new, last][2]:
            raise BlockError("the latest capture data still reached the output")

    # good (setup) and kept (hold) brackets, low index passing setup and failing hold
    brackets = {(new, side): [0, last] for new in (1, 0) for side in ("setup", "hold")}
    while any(high - low > 1 for low, high in brackets.values()):
        requests = {1: set(), 0: set()}
        for (new, _), (low, high) in brackets.items():
            if high - low > 1 and (new, (low + high) // 2) not in found:
                requests[new].add((low + high) // 2)
        if any(requests.values()):
            found.update(probe({new: sorted(indices) for new, indices in requests.items()}))
        for (new, side), bracket in brackets.items():
            low, high = bracket
            if high - low <= 1:
                continue
            middle = (low + high) // 2
            _, delay, clean = found[new, middle]
            passed = delay <= push_out * found[new, 0][1] if side == "setup" else not clean
            bracket[0 if passed else 1] = middle
    setups = [-found[new, brackets[new, "setup"][0]][0] for new in (1, 0)]
    holds = [found[new, brackets[new, "hold"][1]][0] for new in (1, 0)]
    return max(setups), max(holds)


def edge_time(t, v, vdd, direction="rise"):
    """10 to 90% time of the first edge of v in the given direction."""
    first, second = (0.1, 0.9) if direction == "rise" else (0.9, 0.1)
    starts = crossings(t, v, first * vdd, direction)
    if starts.size == 0:
        raise BlockError(f"no {direction} to time")
    ends = crossings(t, v, second * vdd, direction)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise BlockError(f"the first {direction} does not finish")
    return float(ends[0] - starts[0])


def run_copy(run, workdir, replay, data_edge):
    steps = []

    def probe(requests):
        step = len(steps)
        data = workdir / f"copy_{step}.dat"
        deck = workdir / f"copy_{step}.sp"
        deck.write_text(copy_deck(run, data.name, replay, data_edge, requests))
        bench.ngspice(deck, "model_blocks")
        steps.append(deck)
        names = {new: [(index, f"v(d{group}{index})", f"v(q{group}{index})")
                       for index in requests.get(new, ())]
                 for group, new in (("r", 1), ("f", 0))}
        wave = read_wrdata(data, ["v(clock)", *[name for rows in names.values()
                                                for row in rows for name in row[1:]]])
        found = {}
        for new, rows in names.items():
            if not rows:
                continue
            pairs = [(wave[d], wave[q]) for _, d, q in rows]
            for (index, _, _), row in zip(rows, capture_rows(wave["time"], wave["v(clock)"], new,
                                                              pairs, run.vdd, COPY_EDGE - 0.5e-9)):
                found[new, index] = row
        return found

    return copy_window(probe)


def run_divider(run, workdir):
    data = workdir / "divider.dat"
    deck = workdir / "divider.sp"
    deck.write_text(divider_deck(run, data.name))
    bench.ngspice(deck, "model_blocks")
    wave = read_wrdata(data, ["v(clk)", "v(clk4)", *SHIFT_NODES])
    count, delay = divider_start(wave["time"], wave["v(clk)"], wave["v(clk4)"], run.vdd,
                                 DIVIDER_RELEASE)
    shift = shift_delay(wave["time"], wave["v(clk)"], [wave[node] for node in SHIFT_NODES],
                        run.vdd, DIVIDER_RELEASE)

    # output register on the measured clk4 rise, data ramps as steep as the shift outputs
    late = wave["time"] > DIVIDER_RELEASE
    replay = clock_replay(wave["time"], wave["v(clk4)"], run.vdd)
    data_edge = edge_time(wave["time"][late], wave[SHIFT_NODES[0]][late], run.vdd) / 0.8
    return count, delay, shift, run_copy(run, workdir, replay, data_edge)


def extract(run, workdir, cpu=None, figures=None, strobe_codes=None, strobe_check=(),
            sources=None):
    """Run every block deck at the run's corner and return the parameters.

    With strobe_codes, the strobe path is swept at those codes only and
    interpolated in between, and the codes in strobe_check are swept too
    and give the interpolation error. The neighbours' source edges go
    into `sources` (key "neighbours"), for a lane to drive its own.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cpu = {} if cpu is None else cpu
    figures = {} if figures is None else figures
    sources = {} if sources is None else sources

    # The bias wake runs first: a slice that cannot wake within its
    # allowance fails its wake budget, and the costly runs are skipped.
    wake, measured = timed("wake", cpu, lambda: run_wake(run, workdir))
    figures["bias_wake_ns"] = wake * 1e9
    figures["bias_wake_measured"] = int(measured)
    if not measured or wake > BIAS_WAKE_ALLOWANCE:
        raise BiasWakeError(wake, measured)

    # transmit, channel and pads
    def pulses():
        deck = workdir / "pulse.sp"
        deck.write_text(transmit_deck(run, "victim pulse and strobe", T0 + PULSE_STOP,
                                      strobe_trees=False))
        bench.ngspice(deck, "model_blocks")
        wave = read_wrdata(workdir / "pulse.dat", ["v(pad_tx)"])
        victim = victim_edges(wave["time"], wave["v(pad_tx)"], run.vdd)

        # neighbour source edges on the victim's
        deck = workdir / "ramps.sp"
        deck.write_text(ramp_deck(run))
        bench.ngspice(deck, "model_blocks")
        drive, reached = neighbour_drive(victim, measure_ramps(workdir / "ramps.dat", run.vdd))

        deck = workdir / "neighbours.sp"
        deck.write_text(neighbour_deck(run, T0 + NEIGHBOUR_STOP, drive))
        bench.ngspice(deck, "model_blocks")
        result = measure_pulses(workdir / "pulse.dat", workdir / "neighbours.dat", run.vdd)
        result["figures"].update({"neighbour_ramp_rise_ps": drive.rise_ramp_s * 1e12,
                                  "neighbour_ramp_fall_ps": drive.fall_ramp_s * 1e12,
                                  "neighbour_edge_reached": int(reached)})
        return result, drive
    transmit, drive = timed("pulse", cpu, pulses)
    figures.update(transmit["figures"])
    sources["neighbours"] = drive

    # strobe path per code
    if strobe_codes is None:
        # The model takes the cell fit of the mismatch samples, four static
        # runs about the warmed anchor, since its delays need only be within
        # a small part of a step and the lane and model benches run it six
        # times a sign-off.
        delays = timed("strobe", cpu, lambda: strobe_path.sweep(
            run.header, run.netlist, run.vdd, run.iref, workdir,
            basis=strobe_path.SAMPLE_BASIS, check=(strobe_path.REFERENCE,), fit=True))
    else:
        swept = list(strobe_codes) + [code for code in strobe_check if code not in strobe_codes]
        # steps of 16 codes leave the bias about 1 ps from settled after the
        # sweep's settling time, so the drift allowed is raised to 2 ps
        partial = timed("strobe", cpu, lambda: strobe_path.sweep(
            run.header, run.netlist, run.vdd, run.iref, workdir, codes=swept,
            drift_limit=STROBE_DRIFT_LIMIT))
        delays, error = interpolate_strobe(swept, partial, strobe_check)
        figures["strobe_interpolation_error_ps"] = error * 1e12
    strobe = compose_strobe(transmit["strobe_pad_rise_s"], delays)
    drift_times, drift_delays = anchor_drift(workdir, run.vdd)
    figures["warmup_drift_first_ps"] = drift_delays[0] * 1e12
    figures["warmup_drift_10ns_ps"] = float(np.interp(10e-9, drift_times, drift_delays)) * 1e12

    # Vref and slicer
    def vref():
        deck = workdir / "vref.sp"
        deck.write_text(vref_deck(run, "vref.dat"))
        bench.ngspice(deck, "model_blocks")
        return measure_vref(workdir / "vref.dat", run.vdd)
    vref_v = timed("vref", cpu, vref)
    slicer, slicer_figures = timed("slicer", cpu, lambda: run_slicer(run, workdir, vref_v[VREF_MID]))
    figures.update(slicer_figures)

    first_clk4, clk4_delay, shift, (copy_setup, copy_hold) = timed(
        "divider", cpu, lambda: run_divider(run, workdir))
    figures["clk4_delay_ps"] = clk4_delay * 1e12
    figures["shift_delay_ps"] = shift[0] * 1e12
    figures["shift_delay_rise_ps"] = shift[1] * 1e12
    figures["shift_delay_fall_ps"] = shift[2] * 1e12
    figures["copy_setup_ps"] = copy_setup * 1e12
    figures["copy_hold_ps"] = copy_hold * 1e12

    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "vdd": run.vdd,
        "ui_s": UI,
        "tx_latency_s": transmit["tx_latency_s"],
        "pulse": transmit["pulse"],
        "strobe": strobe,
        "vref_v": vref_v,
        "slicer": slicer,
        "wake_s": wake,
        "strobe_drift": {"time_s": [float(x) for x in drift_times],
                         "delay_s": [float(x) for x in drift_delays]},
        "divider": {"first_clk4_after_rise": first_clk4, "clk4_delay_s": clk4_delay,
                    "shift_delay_s": shift[0], "copy_setup_s": copy_setup, "copy_hold_s": copy_hold},
        "source": {"run": f"alnstrobe.model_blocks.extract at the "
                          f"{os.environ.get('SIGNOFF_CORNER', 'unknown')} corner in {workdir}",
                   "netlist": str(run.netlist)},
    }


def check_strobe(run, workdir, params, codes=CHECK_CODES):
    """Direct run of the strobe through pads and channel at two codes,
    against the composed strobe times. Returns the differences (s)."""
    deck = workdir / "check.sp"
    deck.write_text(check_deck(run, codes, "check"))
    bench.ngspice(deck, "model_blocks")
    differences = {}
    for code in codes:
        wave = read_wrdata(workdir / f"check{code:02d}.dat",
                           ["v(rpad_p)", "v(rpad_n)", "v(clk)", "v(clkb)"])
        rise, fall = direct_strobe(wave["time"], wave["v(rpad_p)"] - wave["v(rpad_n)"],
                                   wave["v(clk)"], wave["v(clkb)"], run.vdd,
                                   params["tx_latency_s"], params["strobe"]["rise_sample_s"][code])
        differences[code] = (params["strobe"]["rise_sample_s"][code] - rise,
                             params["strobe"]["fall_sample_s"][code] - fall)
    return differences


def main():
    parser = argparse.ArgumentParser(description="block simulations for the lane model")
    parser.add_argument("--out", required=True, help="parameter file; relative to $SIGNOFF_DIR")
    parser.add_argument("--check-strobe", action="store_true",
                        help="also run the strobe directly through pads and channel at two codes")
    parser.add_argument("--strobe-codes", help="sweep the strobe path at these codes only, "
                        "e.g. 0,16,32,48,63, and interpolate")
    parser.add_argument("--strobe-check", default="", help="codes swept but left out of "
                        "the interpolation, whose error is printed")
    args = parser.parse_args()

    def code_list(text):
        return [int(code) for code in text.split(",") if code.strip()]

    run = bench.environment("model_blocks")
    cpu, figures = {}, {}
    try:
        strobe_codes = code_list(args.strobe_codes) if args.strobe_codes else None
        params = extract(run, run.workdir, cpu, figures, strobe_codes, code_list(args.strobe_check))
        if args.check_strobe:
            differences = timed("check", cpu, lambda: check_strobe(run, run.workdir, params))
            for code, (rise, fall) in differences.items():
                figures[f"check_rise_{code}_ps"] = rise * 1e12
                figures[f"check_fall_{code}_ps"] = fall * 1e12
    except (BlockError, BiasWakeError, WaveformError, strobe_path.StrobePathError) as error:
        sys.exit(f"model_blocks: {error}")

    corner = params["corner"]
    sweep = "composed at every code from the static runs of alnstrobe.strobe_path" \
        if not args.strobe_codes else \
        f"swept at codes {args.strobe_codes} and interpolated in between"
    extracted = bench.extracted_cells(run.netlist)
    source = (f"with {', '.join(extracted)} from the extracted layout and every other block from "
              f"its schematic with estimated wire loads") if extracted else \
        "on the schematic netlist with estimated wire loads"
    params = {"note": f"Generated by python3 -m alnstrobe.model_blocks {' '.join(sys.argv[1:])}, "
                      f"run by signoff sim at the {corner} corner {source}, in {run.workdir}. "
                      f"The strobe path's delay was {sweep}.", **params}
    try:
        model_params.ModelParams.from_dict(params)
    except model_params.ModelParamsError as error:
        sys.exit(f"model_blocks: parameters fail their own check: {error}")
    out = Path(args.out)
    if not out.is_absolute():
        out = run.workdir / out
    out.write_text(json.dumps(params, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, minutes in cpu.items():
        print(f"cpu_{name}_min = {minutes:.4g}")
    print(f"cpu_min = {bench.cpu_minutes():.4g}")


if __name__ == "__main__":
    main()
