#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py    model and transistor lane benches of the byte slice
# ---------------------------------------------------------------------------
"""Block runs, model, training and idle exit, then the transistor lane.

Run by signoff as the model bench (--bench model) or the lane bench
(--bench lane), with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_IREF set. Prints its figures as name = value and
exits non-zero when a simulation, the training or a measurement fails.
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import (bench, lane_measure, model_blocks, pad_edges, prbs,  # noqa: E402
                       strobe_path, timestep, vref_path, waveform)
from alnstrobe.lane_measure import LaneMeasureError  # noqa: E402

UI = 500e-12
WORD = 8 * UI               # one c4 period carries one 8-bit transmit word
T0 = 1e-9                   # frame time 0 in the deck
EDGE = 30e-12               # bench clock edges
DATA_EDGE = 40e-12          # PWL edges into the 16:8 stand-in buffers
DATA_LAUNCH = 150e-12       # 16:8 stage clock-to-out after the c4 edge
RESET_RELEASE = T0 + 2.5e-9
GATE_OPEN = T0 + 4.5e-9
NIBBLE_SAMPLE = 0.6e-9      # after the clk4 rise that loads a nibble, as rx_clocks samples
CLK4_LAG = 0.6e-9           # latest clk4 rise after its clk rise, any corner
STROBE_WORD = 1             # first strobe word, P
FRAME_OFFSET = 8            # serial bit of the first 16-bit word boundary
STOP_MARGIN = 0.2e-9        # after the last nibble sample

# The victim is d2, an interior pin between data pins d1 and d3. d1 and d6
# sit further along the Vref spine, but with eight zero bits ahead of PRBS7
# d1's seed leaves a shifted start within 2 bits of the true one, below the
# correlation's contrast, and d6 gives some latencies three edges of a kind.
VICTIM_PIN = 2
MIN_PRBS_BITS = 127         # PRBS7 bits compared, one period
MIN_ZERO_BITS = 8           # zero bits compared ahead of PRBS7
NEIGHBOUR_LEAD = 40         # neighbour PRBS7 bits sent before the victim's first
RECEIVE_PAD = "v(pad_rx)"
NEAR_PADS = {"victim": "v(pad_tx)", "a": "v(near_a)", "b": "v(near_b)"}
MIN_PAD_EDGES = 4           # of each kind of edge on each near pad
SLICER_INPUT = "v(xlane.slicer_in)"     # victim slicers' data input, after the pad route
SLICER_VREF = "v(xlane.vref_pin)"       # and their Vref, at the end of its spine

SEED = 1                    # model mismatch, noise and traffic
IDLE_WORDS = 16
NOISE_V_RMS = 1e-3          # assumed by the estimate
RJ_S_RMS = 2e-12
DJ_S_PP = 20e-12

LEVELS = [ROOT / "spice" / "levels" / "tx_serializer.spice",
          ROOT / "spice" / "levels" / "tx_pin.spice",
          ROOT / "spice" / "channel" / "data_lines.spice",
          ROOT / "spice" / "channel" / "strobe_pair.spice",
          ROOT / "spice" / "levels" / "lane.spice"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BENCH_CELLS = ("sg13g2_buf_2",)


class BenchError(RuntimeError):
    """A stage of the bench that did not give its result."""


# ---------------------------------------------------------------------------
# Patterns
# ---------------------------------------------------------------------------

def pin_seeds():
    """PRBS7 seeds of the eight pins, 16 bits apart on the sequence from 7F."""
    return [prbs.state_after(prbs.VICTIM_SEED, 16 * pin) for pin in range(8)]


def victim_serial(seed, zero_bits, count):
    """Zero bits up to a 16-bit word boundary, then PRBS7 from the seed."""
    if (zero_bits - FRAME_OFFSET) % 16 or zero_bits < FRAME_OFFSET:
        raise BenchError(f"PRBS7 at serial bit {zero_bits} does not start a 16-bit word")
    if count <= zero_bits:
        raise BenchError(f"{count} serial bits leave no room after {zero_bits} zero bits")
    return np.concatenate((np.zeros(zero_bits, dtype=np.uint8), prbs.prbs7(seed, count - zero_bits)))


def neighbour_serial(seed, zero_bits, count):
    """Neighbour PRBS7, NEIGHBOUR_LEAD bits into its sequence where the victim's starts.

    The victim's PRBS7 bits then meet the same neighbour bits at every
    corner, whatever the zero bits ahead of them.
    """
    return prbs.prbs7(prbs.state_after(seed, (NEIGHBOUR_LEAD - zero_bits) % prbs.PERIOD), count)


def strobe_serial(strobe_word, count):
    """Strobe true line, low up to the given word and then 1010 with slot 0 high."""
    bits = np.zeros(count, dtype=np.uint8)
    bits[8 * strobe_word::2] = 1
    return bits


def words_for(serial_bits):
    """Split a serial bit list into 8-bit transmit words, slot 0 as d0."""
    serial_bits = list(serial_bits)
    if len(serial_bits) % 8:
        raise BenchError(f"{len(serial_bits)} serial bits are not whole words")
    return [serial_bits[start:start + 8] for start in range(0, len(serial_bits), 8)]


# ---------------------------------------------------------------------------
# Frame arithmetic
# ---------------------------------------------------------------------------
# Receive bit j carries serial bit 8 P + m + j, where P is the transmit word
# whose slot 0 holds the first strobe rise after the gate opens and m the
# latency that word lock recorded. Clk rise i (from 1 after the gate opens)
# falls at frame time 4P ns + rise sample + (i - 1) ns, and the nibble that
# clk4 loads after clk rise 4n + 5 holds receive bits 8n to 8n + 7.
#
# The logic's 16-bit words leave with their low byte in an odd transmit
# word, and the strobe starts in one as well, so the lane takes P = 1.
#
# At least 8 zeros are compared, more than the longest run of zeros in
# PRBS7 (6), so a latency one PRBS7 period off meets a 1 among them. The
# zeros run up to the next 16-bit word boundary, 8 to 23 of them, and each
# compared bit costs 0.5 ns of lane time. The first PRBS7 edges then arrive
# 4 to 12 ns after the first strobe edge, while the strobe path still warms.
# On the earlier victim pin 3, 9 and 10 zeros (typical and fast) left the
# setup margin 1.1 and 2.1 ps below that with 25 and 26 zeros.

class Traffic(NamedTuple):
    strobe_word: int
    zero_bits: int
    nibbles: int
    words: int
    stop_s: float


def plan_traffic(latency_bits, rise_sample_s,
                 min_prbs_bits=MIN_PRBS_BITS, min_zero_bits=MIN_ZERO_BITS):
    """Transmit words, zero bits and the run length for one lane run."""
    first_serial = 8 * STROBE_WORD + latency_bits
    if first_serial < 0:
        raise BenchError(f"latency {latency_bits} bits lies before the first word")
    frames = math.ceil((first_serial + min_zero_bits - FRAME_OFFSET) / 16)
    zero_bits = FRAME_OFFSET + 16 * max(frames, 0)
    zeros_compared = zero_bits - first_serial
    nibbles = math.ceil((min_prbs_bits + zeros_compared) / 8)
    last_rise = 4 * nibbles + 1
    stop = T0 + STROBE_WORD * WORD + rise_sample_s + (last_rise - 1) * 1e-9 \
        + CLK4_LAG + NIBBLE_SAMPLE + STOP_MARGIN
    words = max(math.ceil((first_serial + 8 * nibbles) / 8) + 1,
                math.ceil((stop - T0) / WORD) + 1)
    return Traffic(STROBE_WORD, zero_bits, nibbles, words, stop)


def check_word_lock(latency_bits, slip, first_clk4_after_rise):
    """The slip must put the logic's word boundary on a transmit 16-bit word.

    The receive stage's first word starts at receive bit 2 f - 10 (f the
    clk rise after which clk4 first rises), and the slipped word at slip
    bits later, so 8 P + m + slip + 2 f - 10 must be a word boundary.
    """
    start = 8 * STROBE_WORD + latency_bits + slip + 2 * first_clk4_after_rise - 10
    if (start - FRAME_OFFSET) % 16:
        raise BenchError(f"latency {latency_bits} bits and slip {slip} start the received "
                         f"words at serial bit {start}, which is no 16-bit word boundary")


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def pwl_levels(times_levels, edge):
    """PWL text for a list of (time, level) steps with a fixed edge time."""
    points = []
    previous = None
    for time, level in times_levels:
        if previous is None:
            points.append((0.0, level))
        elif level != previous:
            points.append((time, previous))
            points.append((time + edge, level))
        previous = level
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


# A PWL voltage source sets a breakpoint at every corner, where ngspice cuts
# the step to a tenth and restarts at first order. The traffic sources are
# therefore behavioural PWL in time, and the lane's own edges bound the step
# wherever it moves. The pwl function extends its last segment beyond the
# last corner, so a flat segment closes every source.

HOLD_AFTER = 1e-6


def behavioural_pwl(name, node, steps, edge):
    points = pwl_levels(steps, edge).split()
    points += [f"{float(points[-2]) + HOLD_AFTER:.6e}", points[-1]]
    return f"b{name} {node} 0 v=pwl(time, {', '.join(points)})"


def word_source(name, node, bits_by_word, vdd):
    steps = [(T0 + n * WORD + DATA_LAUNCH, vdd * bit) for n, bit in enumerate(bits_by_word)]
    return behavioural_pwl(name, f"{node}_src", steps, DATA_EDGE)


def neighbour_source(name, node, bits, drive, vdd):
    """Neighbour source on the victim's edges, from model_blocks' drive."""
    points = model_blocks.neighbour_points(bits, drive, vdd)
    points.append((points[-1][0] + HOLD_AFTER, points[-1][1]))
    text = ", ".join(f"{t:.6e}, {v:.4g}" for t, v in points)
    return f"b{name} {node} 0 v=pwl(time, {text})"


def stand_in_stage(prefix, words, vdd):
    """16:8 stage of one pin, and the node that drives each slot's input.

    Slots that carry the same bits in every word share one stand-in buffer,
    and a slot that never changes is tied to a rail, so each strobe line
    needs one buffer.
    """
    lines, nodes, shared = [], {}, {}
    for slot in range(8):
        bits = tuple(word[slot] for word in words)
        port = f"{prefix}{slot}"
        if len(set(bits)) == 1:
            nodes[port] = "vdd_other" if bits[0] else "0"
        elif bits in shared:
            nodes[port] = shared[bits]
        else:
            shared[bits] = nodes[port] = port
            lines.append(word_source(port, port, bits, vdd))
            lines.append(f"xb{port} {port} {port}_src vdd_other 0 sg13g2_buf_2")
    return lines, nodes


# The strobe's trees hold fixed words, so the lane keeps only their last
# ranks and drives each one's even and odd inputs from the bench, through
# kit buffers that stand in for the second rank. The last rank sends slot 0
# of transmit word n on the c1 rise at T0 + n WORD + 5 ns, and a change of
# its inputs anywhere between the c1 rise before and about 100 ps ahead of
# that rise leaves the pad unchanged. The inputs step 0.75 ns after that
# earlier rise, where the second rank's outputs step at slow and fast within
# 0.45 ns.
#
# While c1 is low the last rank sends its odd latch, whose state the
# operating point picks at random, and two strobe pads at one level leave
# the strobe amplifier's output undecided. A wrong pick sends a clk rise
# when the gate opens, so both last ranks start from the idle state of the
# first word (.ic on their latches), true line low and complement high, and
# the inputs hold that state until the strobe starts.
LAST_RANK_STEP = 4.75e-9    # after the word's frame time
LATCH_STATE = (("x0", 0), ("y0", 1), ("x1", 0), ("y1", 1), ("x2", 0), ("y2", 1), ("m", 0))


def strobe_sources(strobe_words, vdd):
    """Buffered even and odd inputs of the two strobe last ranks, the node
    that drives each, and the .ic lines of their starting state. Inputs
    with equal waveforms share one buffer, and an input that never changes
    has its buffer's input on a rail."""
    first = set(strobe_words[0])
    if len(first) != 1:
        raise BenchError("the strobe's first word must hold one level, where the lane starts")
    start = first.pop()
    lines, nodes, shared = [], {}, {}
    for parity, slot in (("even", 0), ("odd", 1)):
        bits = [word[slot] for word in strobe_words]
        if any(word[other] != word[slot] for word in strobe_words for other in range(slot, 8, 2)):
            raise BenchError(f"the strobe words differ between {parity} slots")
        for pin, level_of in (("sp", lambda bit: bit), ("sn", lambda bit: 1 - bit)):
            levels = tuple(level_of(bit) for bit in bits)
            port = f"{pin}_{parity}"
            if levels in shared:
                nodes[port] = shared[levels]
                continue
            shared[levels] = nodes[port] = port
            if len(set(levels)) == 1:
                source = "vdd_other" if levels[0] else "0"
            else:
                source = f"{port}_src"
                steps = [(0.0, vdd * levels[0])] + \
                    [(T0 + n * WORD + LAST_RANK_STEP, vdd * level) for n, level in enumerate(levels)]
                lines.append(behavioural_pwl(port, source, steps, DATA_EDGE))
            lines.append(f"xb{port} {port} {source} vdd_other 0 sg13g2_buf_2")
    for pin, level in (("sp", start), ("sn", 1 - start)):
        lines += [f".ic v(xlane.xtx{pin}.xlast.{node})={vdd * (stored if level else 1 - stored)}"
                  for node, stored in LATCH_STATE]
    return lines, nodes


def code_bits(code):
    if not 0 <= code <= 63:
        raise BenchError(f"code {code} outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def subckt_ports(path, name):
    """Port names of a subcircuit, continuation lines joined."""
    lines = Path(path).read_text().splitlines()
    for k, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise BenchError(f"{path}: no .subckt {name}")


def trim_sources(ports, trims, vdd):
    """Trim codes of the victim's slicers on whichever trim ports the lane has.

    Returns the source lines and whether each slicer got its own code.
    """
    rise, fall = trims
    if "trimr0" in ports and "trimf0" in ports:
        lines = [f"v{prefix}{bit} {prefix}{bit} 0 {vdd * level}"
                 for prefix, code in (("trimr", rise), ("trimf", fall))
                 for bit, level in enumerate(code_bits(code))]
        return lines, True
    if "trim0" in ports:
        # One bus serves both slicers, so the rise slicer's code is applied
        # to both. Their nominal offsets are equal, and trained codes differ
        # only by the model's noise.
        lines = [f"vtrim{bit} trim{bit} 0 {vdd * level}"
                 for bit, level in enumerate(code_bits(rise))]
        return lines, rise == fall
    raise BenchError("the lane has no trim ports")


OUTPUTS = {"pad_tx", "pad_rx", "vref", "clk", "clkb", "clk4",
           "qr0", "qr1", "qr2", "qr3", "qf0", "qf1", "qf2", "qf3"}


def write_deck(path, header, netlist, levels, codes, vdd, iref, traffic, seeds, drive):
    """Lane deck on the trained codes.

    Returns the victim's serial bits and whether both slicers got the trim
    code that training found for each.
    """
    count = 8 * traffic.words
    victim = victim_serial(seeds[VICTIM_PIN], traffic.zero_bits, count)
    strobe = strobe_serial(traffic.strobe_word, count)
    victim_words = words_for(victim)
    strobe_words = words_for(strobe)
    ports = subckt_ports(levels[-1], "lane")

    lines = [
        "* alnstrobe lane, written by benches/lane.py",
        f".include {header}",
        f".include {netlist}",
        model_blocks.kit_subcircuits(BENCH_CELLS, Path(netlist).read_text()),
        vref_path.at_code(Path(netlist).read_text(), codes["vref"]),
    ] + [f".include {level}" for level in levels] + [
        "",
        "* supplies, booked apart for energy",
        f"vpin vdd_pin 0 {vdd}",
        f"vshared vdd_shared 0 {vdd}",
        f"vother vdd_other 0 {vdd}",
        "",
        "* bench clocks through 50 ohm",
    ]
    lines += model_blocks.bench_clocks(vdd)

    lines += ["", "* 16:8 stage of the logic, PWL into kit buffers"]
    stage_lines, stage_nodes = stand_in_stage("vd", victim_words, vdd)
    lines, inputs = lines + stage_lines, dict(stage_nodes)
    lines += ["", "* last ranks of the strobe trees, through kit buffers"]
    strobe_lines, strobe_nodes = strobe_sources(strobe_words, vdd)
    lines += strobe_lines
    inputs.update(strobe_nodes)

    # neighbour edges leave their near pads with the victim's, as in the model's pulse runs
    lines += ["", f"* neighbours, PRBS7 of pins {VICTIM_PIN - 1} and {VICTIM_PIN + 1} "
                  f"through {model_blocks.NEIGHBOUR_SERIES} ohm"]
    for side, pin in zip("ab", (VICTIM_PIN - 1, VICTIM_PIN + 1)):
        bits = neighbour_serial(seeds[pin], traffic.zero_bits, count)
        lines.append(neighbour_source(f"n{side}", f"near_{side}_src", bits, drive, vdd))
        lines.append(f"rn{side} near_{side}_src near_{side} {model_blocks.NEIGHBOUR_SERIES}")

    lines += ["", "* trained codes and modes"]
    for prefix, code in (("dcode", codes["delay"]), ("vcode", codes["vref"])):
        for bit, level in enumerate(code_bits(code)):
            lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * level}")
    trim_lines, as_trained = trim_sources(ports, codes["trims"], vdd)
    lines += trim_lines
    lines.append("vcal cal 0 0")
    lines.append("vpark park 0 0")
    lines.append(f"vreset reset 0 pwl(0 {vdd} {RESET_RELEASE:.4e} {vdd} "
                 f"{RESET_RELEASE + 50e-12:.4e} 0)")
    lines.append(f"vgate gate 0 pwl(0 0 {GATE_OPEN:.4e} 0 {GATE_OPEN + 50e-12:.4e} {vdd})")
    lines.append(f"iref vdd_shared iref {iref}")

    driven = {node for line in lines if line[:1] in "bvrxi" for node in line.split()[1:3]}
    driven.update(("0", "vss"))
    nodes = [inputs.get(port, "0" if port == "vss" else port) for port in ports]
    loose = [port for port, node in zip(ports, nodes) if node not in driven and port not in OUTPUTS]
    if loose:
        raise BenchError(f"lane ports without a source: {loose}")
    lines += ["", "xlane " + " ".join(nodes) + " lane", ""]

    saved = [RECEIVE_PAD, SLICER_INPUT, SLICER_VREF, "v(clk)", "v(clkb)", "v(clk4)"]
    saved += list(NEAR_PADS.values())
    saved += [f"v(qr{b})" for b in range(4)] + [f"v(qf{b})" for b in range(4)]
    saved += ["i(vpin)", "i(vshared)"]
    lines += [
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"save {' '.join(saved)}",
        *timestep.TIMING.lines(traffic.stop_s),
        "rusage traniter tranpoints",
        "linearize",
        f"wrdata lane.dat {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return victim, as_trained


def ngspice_effort(log_path):
    """Transient time points and iterations from the rusage lines of a log."""
    text = Path(log_path).read_text(errors="replace")
    found = {}
    for key, pattern in (("time_points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)")):
        match = re.search(pattern, text)
        if not match:
            raise BenchError(f"{log_path}: no '{pattern.split(chr(92))[0]}' line")
        found[key] = int(match.group(1))
    return found


# ---------------------------------------------------------------------------
# Time-step error
# ---------------------------------------------------------------------------
# The strobe path at the trained code under the lane's loads, from a static
# start, once on the lane's time-step settings and once on the reference's.
# The solver's error is made inside each edge's way through the path, and
# the timed pulse is the static runs' third, which lies within 2 ps of the
# running line, so two pulses before it are enough. The reference stops
# just after the timed clkb rise of the first run.

def timestep_runs(run, workdir, code):
    """StaticEdge of the timed pulse on TIMING and on REFERENCE."""
    args = (run.header, run.netlist, run.vdd, run.iref, workdir)
    timed = strobe_path.static_runs(*args, [code], [strobe_path.static_stop(code)], "pins",
                                    "timestep_lane", step=timestep.TIMING)[code]
    stop = strobe_path.STATIC_START + (strobe_path.STATIC_EDGE - 1) * strobe_path.PERIOD \
        + timed.clkb + strobe_path.STOP_MARGIN
    reference = strobe_path.static_runs(*args, [code], [stop], "pins", "timestep_reference",
                                        step=timestep.REFERENCE)[code]
    return timed, reference


def timestep_figures(timed, reference):
    error, (clk, clkb) = timestep.timestep_error(timed, reference)
    return {"timestep_error_ps": error * 1e12, "timestep_clk_error_ps": clk * 1e12,
            "timestep_clkb_error_ps": clkb * 1e12}


# ---------------------------------------------------------------------------
# Bit comparison at the recorded latency
# ---------------------------------------------------------------------------

class Comparison(NamedTuple):
    bits: int
    prbs_bits: int
    errors: int
    correlation_latency: int


def count_errors(received, sent, first_serial, prbs_start):
    """Errors with receive bit j taken as sent bit first_serial + j."""
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    count = received.size
    if count == 0:
        raise LaneMeasureError("no received bits")
    if first_serial < 0 or first_serial + count > sent.size:
        raise LaneMeasureError(
            f"serial bits {first_serial} to {first_serial + count - 1} lie outside the "
            f"{sent.size} bits sent")
    errors = int(np.count_nonzero(received != sent[first_serial:first_serial + count]))
    prbs_bits = int(max(0, first_serial + count - max(prbs_start, first_serial)))
    return count, prbs_bits, errors


def correlation_start(received, sent, first_serial, min_contrast=0.02):
    """Serial bit that best matches receive bit 0, which must be word lock's.

    Every start that fits inside the sent stream is scored, and the one
    word lock recorded must be the single best match.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    count = received.size
    windows = np.lib.stride_tricks.sliding_window_view(sent, count)
    matches = (windows == received[None, :]).sum(axis=1)
    best = int(np.argmax(matches))
    ranked = np.sort(matches)
    contrast = (ranked[-1] - ranked[-2]) / count if ranked.size > 1 else 1.0
    if best != first_serial or contrast < min_contrast:
        recorded = int(matches[first_serial]) if 0 <= first_serial < matches.size else "-"
        raise LaneMeasureError(
            f"correlation puts receive bit 0 at serial bit {best} with {ranked[-1]} of "
            f"{count} matching (next {ranked[-2] if ranked.size > 1 else '-'}), word lock "
            f"at {first_serial} with {recorded}")
    return best


def compare_at_latency(received, sent, first_serial, prbs_start):
    """Bits, PRBS7 bits and errors at the recorded latency, cross-checked."""
    count, prbs_bits, errors = count_errors(received, sent, first_serial, prbs_start)
    best = correlation_start(received, sent, first_serial)
    return Comparison(count, prbs_bits, errors, best)


# ---------------------------------------------------------------------------
# Lane measurement
# ---------------------------------------------------------------------------

def clock_numbering(t, clk, clkb, clk4, vdd):
    """Clock rises after the gate opens, and the clk4 rises that load nibbles."""
    rises = waveform.crossings(t, clk, vdd / 2, "rise")
    rises = rises[rises > GATE_OPEN]
    falls = waveform.crossings(t, clkb, vdd / 2, "rise")
    loads = waveform.crossings(t, clk4, vdd / 2, "rise")
    if rises.size < 6:
        raise LaneMeasureError(f"{rises.size} clk rises after the gate opened")
    loads = loads[loads > rises[0]]

    # clk4 must rise once after clk rises 1, 5, 9 and so on
    expected = rises[0::4]
    count = min(loads.size, expected.size)
    after = np.searchsorted(rises, loads[:count])
    if count < 2 or np.any(after != np.arange(count) * 4 + 1):
        raise LaneMeasureError(
            f"clk4 rises do not follow clk rises 1, 5, 9 (they follow rises {(after).tolist()})")
    return rises, falls, loads


def neighbour_offset(t, wave, vdd, grid_s, start, stop):
    """Largest offset of a neighbour's mean edge phase at its near pad from
    the victim's at its own, over both neighbours and every kind of edge.

    An edge's kind is read from the levels of its slot and the two before,
    so the window ends a UI before the waveform does.
    """
    missing = [node for node in NEAR_PADS.values() if node not in wave]
    if missing:
        raise LaneMeasureError(f"the lane's waveforms lack {', '.join(missing)}")
    stop = min(stop, t[-1] - UI)
    phases = {name: {kind: pad_edges.mean_phase(t, wave[node], vdd, grid_s, UI, start, stop,
                                                kind, MIN_PAD_EDGES)
                     for kind in pad_edges.KINDS}
              for name, node in NEAR_PADS.items()}
    victim = phases.pop("victim")
    return pad_edges.worst_offset(victim, phases)


def measure(data_path, traffic, sent, first_serial, prbs_start, vdd, model_rise_s, model_fall_s,
            tx_latency_s):
    wave = waveform.read_wrdata(data_path)
    t = wave["time"]
    rises, falls, loads = clock_numbering(t, wave["v(clk)"], wave["v(clkb)"], wave["v(clk4)"], vdd)

    # nibbles loaded after clk rises 5, 9, ... hold receive bits from 0
    if loads.size < traffic.nibbles + 1:
        raise LaneMeasureError(f"{loads.size - 1} nibbles loaded, {traffic.nibbles} planned")
    instants = loads[1:traffic.nibbles + 1] + NIBBLE_SAMPLE
    q_rise = [wave[f"v(qr{b})"] for b in range(4)]
    q_fall = [wave[f"v(qf{b})"] for b in range(4)]
    received = lane_measure.bits_from_deserializers(t, q_rise, q_fall, instants, vdd)
    count, prbs_bits, errors = count_errors(received, sent, first_serial, prbs_start)
    try:
        disagreement = None
        correlation_start(received, sent, first_serial)
    except LaneMeasureError as error:
        disagreement = str(error)

    # eye over the compared bits, each slicer on its own clock
    edges_count = 4 * traffic.nibbles
    rise_edges = rises[:edges_count]
    fall_edges = falls[falls > rises[0]][:edges_count]
    start = rise_edges[0] - UI
    stop = fall_edges[-1] + UI
    vref = wave[SLICER_VREF]
    eye = lane_measure.worst_of(
        lane_measure.eye_margins(t, wave[SLICER_INPUT], vref, rise_edges, UI,
                                 start=start, stop=stop),
        lane_measure.eye_margins(t, wave[SLICER_INPUT], vref, fall_edges, UI,
                                 start=start, stop=stop))

    # sample instants against the model's, on the frame
    order = np.arange(edges_count)
    base = T0 + traffic.strobe_word * WORD
    rise_error = float(np.mean(rise_edges - base - order * 1e-9) - model_rise_s)
    fall_error = float(np.mean(fall_edges - base - order * 1e-9) - model_fall_s)

    window = (t >= start) & (t <= stop)
    edges = lane_measure.rise_time_10_90(t[window], wave[RECEIVE_PAD][window], vdd)

    # near pads from the victim's first PRBS7 bit
    grid = T0 + tx_latency_s
    offset = neighbour_offset(t, wave, vdd, grid, grid + (prbs_start - 0.5) * UI, traffic.stop_s)
    energy = lane_measure.energy_pj_per_bit(
        t, {"pin": wave["i(vpin)"], "shared": wave["i(vshared)"]},
        vdd, round((stop - start) / UI), {"pin": 1.0, "shared": 1.0 / 8},
        start=start, stop=stop)

    return {
        "errors": errors,
        "bits": prbs_bits,
        "bits_with_zero_words": count,
        "setup_margin_ps": eye.setup_ps,
        "hold_margin_ps": eye.hold_ps,
        "eye_width_ui": eye.eye_width_ui,
        "strobe_rise_error_ps": rise_error * 1e12,
        "strobe_fall_error_ps": fall_error * 1e12,
        "strobe_delay_error_ps": max(abs(rise_error), abs(fall_error)) * 1e12,
        "energy_pj_per_bit": energy,
        "far_rise_ps": edges.rise_ps,
        "far_fall_ps": edges.fall_ps,
        "pad_peak_high_v": float(np.max(wave[RECEIVE_PAD])),
        "pad_peak_low_v": float(np.min(wave[RECEIVE_PAD])),
        "neighbour_offset_ps": offset.offset_s * 1e12,
    }, disagreement


# ---------------------------------------------------------------------------
# Model against the lane
# ---------------------------------------------------------------------------

def model_eye(params, traffic, sent, neighbours, delay_code, vref_code, compared_bits):
    """Model's deterministic eye on the lane's own patterns, worse slicer.

    The window and the clock edges are those of the transistor lane's
    compared bits, and the threshold is Vref with no offset or noise.
    """
    from alnstrobe.model import PulseTable
    from alnstrobe.stat_eye import slicer_waveform

    count = compared_bits // 2
    base = traffic.strobe_word * WORD
    rise = base + params.strobe.rise_sample_s[delay_code] + np.arange(count) * 1e-9
    fall = base + params.strobe.fall_sample_s[delay_code] + np.arange(count) * 1e-9
    start, stop = rise[0] - UI, fall[-1] + UI
    times = np.arange(start - UI, stop + UI, 1e-12)
    pulses = PulseTable(params.pulse, params.ui_s)
    v = slicer_waveform(pulses, sent, neighbours[0], neighbours[1], times)
    vref = params.vref_v[vref_code]
    return lane_measure.worst_of(
        lane_measure.eye_margins(times, v, vref, rise, UI, start=start, stop=stop),
        lane_measure.eye_margins(times, v, vref, fall, UI, start=start, stop=stop))


def reduced_vref(deck):
    """The deck's rx_vref_at_code, as the bench wrote it."""
    text = Path(deck).read_text()
    start = text.find(f".subckt {vref_path.NAME} ")
    end = text.find(f".ends {vref_path.NAME}", start)
    if start < 0 or end < 0:
        raise BenchError(f"{deck} holds no {vref_path.NAME}")
    return text[start:end] + f".ends {vref_path.NAME}\n"


def transistor_count(deck):
    """Transistors that ngspice evaluates in the lane, with the bench's buffers.

    The blocks are counted from their schematics with the kit's cells, as
    signoff's cell netlist repeats a kit cell once for every block using it.
    """
    from alnstrobe import netlist_count

    files = sorted((ROOT / "spice").glob("*.spice")) + LEVELS + [KIT_CELLS]
    text = netlist_count.read_deck(*files) + "\n" + reduced_vref(deck)
    lane = netlist_count.count_transistors(text, "lane")
    buffer = netlist_count.count_transistors(text, BENCH_CELLS[0])
    stand_ins = sum(1 for line in Path(deck).read_text().splitlines()
                    if line.startswith("xb") and line.split()[-1] == BENCH_CELLS[0])
    return lane.evaluated + stand_ins * buffer.evaluated


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def train(params, params_path, workdir, for_lane):
    """Training and idle exit of the logic on the model, under cocotb.

    The transistor lane's slicers have no mismatch. For the lane, the
    victim pin's two slicers therefore keep the nominal offset while the
    other fourteen keep their seeded draw, so that the trims found for
    them fit the transistor slicers.
    """
    from alnstrobe import training
    from alnstrobe.model import FrontEnd

    if not for_lane:
        return training.train(params_path, workdir, seed=SEED, idle_words=IDLE_WORDS)
    offsets = FrontEnd(params, SEED).offsets_v.copy()
    offsets[2 * VICTIM_PIN:2 * VICTIM_PIN + 2] = params.slicer.offset_v
    runner = training.build(workdir)
    case = {"name": "training", "params": str(Path(params_path).resolve()), "seed": SEED,
            "idle_words": [IDLE_WORDS], "front_end": {"slicer_offsets_v": offsets.tolist()}}
    raw = training.run_case(runner, workdir, "training_and_wake", case)
    result = {key: raw.get(key) for key in training.RESULT_KEYS}
    training.check_result(result, where=str(Path(workdir) / "training.json"))
    return result


def model_stage(run, workdir, for_lane, figures, sources):
    """Block runs, parameters, training and idle exit on the model. The
    block runs' own figures go into `figures`, and the neighbours' source
    edges into `sources`."""
    from alnstrobe import model_params

    params = model_params.ModelParams.from_dict(
        model_blocks.extract(run, workdir / "blocks", figures=figures, sources=sources))
    params_path = workdir / "model_params.json"
    model_params.save(params, params_path)
    bench.progress("lane" if for_lane else "model", "training and idle exit on the model")
    result = train(params, params_path, workdir / "training", for_lane)
    (workdir / "training.json").write_text(json.dumps(result, indent=1) + "\n")
    return params, result


def training_figures(result):
    figures = {"training_status": result["status"],
               "word_clocks": result["word_clocks"],
               "delay_code": result["delay_code"],
               "vref_code": result["vref_code"],
               "slip": result["slip"],
               "latency_bits": result["latency_bits"]}
    if result["wake_words"] is not None:
        figures["wake_words"] = result["wake_words"]
    for slicer, code in enumerate(result["trims"]):
        figures[f"trim_{slicer}"] = code
    return figures


# budget rows printed as figures, found by a phrase of their names
BUDGET_FIGURES = (
    ("eye width at", "eye_width_ui"),
    ("eye height at", "eye_height_mv"),
    ("residual offset", "budget_offset_mv"),
    ("trim reach", "budget_trim_reach_sigma"),
    ("Vref set-point", "budget_vref_error_mv"),
    ("largest swing", "budget_crosstalk_peak_mv"),
    ("eye closure at the instant", "budget_crosstalk_mv"),
    ("victim ISI", "budget_isi_mv"),
    ("inner eye height", "budget_inner_eye_mv"),
    ("sampling instant after", "budget_sample_offset_ps"),
    ("clk to clkb skew", "budget_skew_ps"),
    ("largest delay step", "budget_delay_step_ps"),
)
SHORT_WORDS = {"a", "an", "and", "at", "by", "from", "in", "of", "one", "the", "to"}


def budget_name(row):
    """Figure name of a budget row, from the table above or from its words."""
    for phrase, name in BUDGET_FIGURES:
        if phrase in row.name:
            return name
    words = [word for word in re.findall(r"[a-z0-9]+", row.name.lower()) if word not in SHORT_WORDS]
    return "budget_" + "_".join(words[:4] + [re.sub(r"[^a-z]", "", row.unit.lower())])


def estimate_figures(params, result, workdir):
    """Estimated eye at 1e-12 and the budgets, at the trained codes."""
    from alnstrobe import stat_eye

    rows = stat_eye.budgets(params, result["delay_code"], result["vref_code"],
                            NOISE_V_RMS, RJ_S_RMS, DJ_S_PP)
    sweep = stat_eye.phase_sweep(params, params.vref_v[result["vref_code"]],
                                 NOISE_V_RMS, RJ_S_RMS, DJ_S_PP)
    title = (f"Model estimate, corner {params.corner}, delay code {result['delay_code']}, "
             f"Vref code {result['vref_code']}. Noise {NOISE_V_RMS * 1e3:g} mV rms, jitter "
             f"{RJ_S_RMS * 1e12:g} ps rms random and {DJ_S_PP * 1e12:g} ps peak-to-peak.")
    (workdir / "budgets.txt").write_text(stat_eye.format_budgets(rows, title) + "\n\n"
                                         + stat_eye.format_phase_sweep(sweep) + "\n")

    # error rates have no unit and stay in the table
    figures = {"noise_mv_rms": NOISE_V_RMS * 1e3, "rj_ps_rms": RJ_S_RMS * 1e12,
               "dj_ps_pp": DJ_S_PP * 1e12}
    for row in rows:
        if not row.unit:
            continue
        name = budget_name(row)
        if name in figures:
            raise BenchError(f"two budget rows print as {name}")
        figures[name] = row.value
    if "eye_width_ui" not in figures:
        raise BenchError("the budgets hold no eye width at 1e-12")
    worst = stat_eye.worst_phase(sweep)
    figures["eye_width_worst_phase_ui"] = worst.width_ui
    figures["neighbour_worst_phase_ps"] = worst.delay_s * 1e12
    return figures


def lane_stage(run, workdir, params, result, drive):
    """Transistor lane on the trained codes, and its comparison with the model."""
    delay, vref = result["delay_code"], result["vref_code"]
    latency, slip = result["latency_bits"], result["slip"]
    trims = (result["trims"][2 * VICTIM_PIN], result["trims"][2 * VICTIM_PIN + 1])
    check_word_lock(latency, slip, params.divider.first_clk4_after_rise)
    traffic = plan_traffic(latency, params.strobe.rise_sample_s[delay])
    seeds = pin_seeds()

    deck = workdir / "lane.sp"
    sent, trims_as_trained = write_deck(deck, run.header, run.netlist, LEVELS,
                      {"delay": delay, "vref": vref, "trims": trims},
                      run.vdd, run.iref, traffic, seeds, drive)
    bench.progress("lane", f"transistor lane, {traffic.stop_s * 1e9:.0f} ns of traffic")
    bench.ngspice(deck, "lane")
    effort = ngspice_effort(deck.with_suffix(".log"))

    first = 8 * traffic.strobe_word + latency
    figures, disagreement = measure(workdir / "lane.dat", traffic, sent, first, traffic.zero_bits,
                         run.vdd, params.strobe.rise_sample_s[delay],
                         params.strobe.fall_sample_s[delay], params.tx_latency_s)

    count = 8 * traffic.words
    neighbours = [neighbour_serial(seeds[pin], traffic.zero_bits, count)
                  for pin in (VICTIM_PIN - 1, VICTIM_PIN + 1)]
    model = model_eye(params, traffic, sent, neighbours, delay, vref,
                      figures["bits_with_zero_words"])
    figures["model_eye_width_ui"] = model.eye_width_ui
    figures["eye_error_pct"] = abs(model.eye_width_ui - figures["eye_width_ui"]) \
        / figures["eye_width_ui"] * 100
    figures["trim_rise"], figures["trim_fall"] = trims
    figures["trims_as_trained"] = int(trims_as_trained)
    figures["transistors"] = transistor_count(deck)
    figures["time_points"] = effort["time_points"]
    figures["iterations"] = effort["iterations"]
    figures["simulated_ns"] = traffic.stop_s * 1e9

    try:
        figures.update(timestep_figures(*timestep_runs(run, workdir / "timestep", delay)))
    except (strobe_path.StrobePathError, timestep.TimeStepError) as error:
        raise BenchError(f"time-step reference: {error}") from error
    return figures, disagreement


WAKE_FIGURES = ("bias_wake_ns", "bias_wake_measured")
NEIGHBOUR_FIGURES = ("neighbour_offset_ps", "neighbour_edge_error_ps", "neighbour_edge_reached",
                     "victim_pad_rise_ps", "victim_pad_fall_ps",
                     "neighbour_ramp_rise_ps", "neighbour_ramp_fall_ps")


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", choices=("model", "lane"), required=True)
    args = parser.parse_args()
    run = bench.environment(args.bench)

    block_figures, sources = {}, {}
    try:
        params, result = model_stage(run, run.workdir, args.bench == "lane", block_figures, sources)
    except model_blocks.BiasWakeError as error:
        # The wake budget fails on the bias wake alone, so the block runs,
        # training and the lane stop there. The bench still exits 0, and the
        # rows that read the figures it could not print get none.
        print_figures({name: block_figures[name] for name in WAKE_FIGURES})
        print_figures({"cpu_min": bench.cpu_minutes()})
        print(f"{args.bench}: {error}; the other block runs, training"
              f"{' and the lane' if args.bench == 'lane' else ''} were not run", file=sys.stderr)
        return
    print_figures({name: block_figures[name] for name in WAKE_FIGURES})
    if args.bench == "model":
        # the lane prints its own neighbour offset, from the lane
        print_figures({name: block_figures[name] for name in NEIGHBOUR_FIGURES})
    print_figures(training_figures(result))
    if result["status"] != 0:
        print_figures({"cpu_min": bench.cpu_minutes()})
        sys.exit(f"{args.bench}: training ended with status {result['status']} "
                 f"({result['status_name']})")
    estimate = estimate_figures(params, result, run.workdir)
    if args.bench == "lane":
        estimate["estimate_eye_width_ui"] = estimate.pop("eye_width_ui")
    print_figures(estimate)

    if args.bench == "lane":
        try:
            figures, disagreement = lane_stage(run, run.workdir, params, result,
                                               sources["neighbours"])
        except (BenchError, LaneMeasureError, waveform.WaveformError,
                pad_edges.PadEdgeError) as error:
            print_figures({"cpu_min": bench.cpu_minutes()})
            sys.exit(f"lane: {error}")
        print_figures(figures)
        if disagreement:
            print_figures({"cpu_min": bench.cpu_minutes()})
            sys.exit(f"lane: word lock and correlation disagree: {disagreement}")
    print_figures({"cpu_min": bench.cpu_minutes()})


if __name__ == "__main__":
    main()
