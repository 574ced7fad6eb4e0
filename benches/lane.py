#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py    whole transistor lane, PRBS7 through pads and channel
# ---------------------------------------------------------------------------
"""Simulate one data pin and the strobe of the byte slice and judge the bits.

Run by signoff as the lane bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_IREF. Prints its figures as name = value
and exits non-zero when the simulation or a measurement fails.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import bench, lane_measure, prbs, waveform  # noqa: E402

UI = 500e-12
WORD = 8 * UI               # one c4 period carries eight bits
T0 = 1e-9                   # first c4 rising edge
EDGE = 30e-12               # bench clock edges
DATA_EDGE = 40e-12          # PWL edges into the RTL stand-in buffers
NEIGHBOUR_EDGE = 100e-12    # driver-like edges on the neighbours
DATA_LAUNCH = 150e-12       # RTL clock-to-out after the c4 edge
STROBE_IDLE_WORDS = 1       # strobe held low while the divider is reset
RESET_RELEASE = T0 + 2.5e-9
GATE_OPEN = T0 + 4.5e-9
VICTIM_SEED = prbs.VICTIM_SEED
SKIP_WORDS = 2              # clk4 periods before the deserializers hold valid words
NEIGHBOUR_SEEDS = (0x25, 0x5A)

CODES_FILE = ROOT / "benches" / "lane_codes.toml"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BENCH_CELLS = ("sg13g2_buf_2",)


# ---------------------------------------------------------------------------
# Serializer order
# ---------------------------------------------------------------------------
# SERIAL_SLOT[k] is the serial slot (0 first) within a word that input dk
# takes, and TX_LATENCY the time from a word's c4 edge to the start of its
# slot 0 at the pad. Both follow spice/levels/tx_serializer.spice.

SERIAL_SLOT = (0, 1, 2, 3, 4, 5, 6, 7)
TX_LATENCY = 5.7e-9


def words_for(serial_bits):
    """Split a serial bit list into 8-input words in tree order."""
    words = []
    for start in range(0, len(serial_bits), 8):
        chunk = serial_bits[start:start + 8]
        words.append([chunk[SERIAL_SLOT[k]] for k in range(8)])
    return words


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


def word_source(name, node, bits_by_word, vdd):
    steps = [(T0 + n * WORD + DATA_LAUNCH, vdd * bit)
             for n, bit in enumerate(bits_by_word)]
    return f"v{name} {node}_src 0 pwl({pwl_levels(steps, DATA_EDGE)})"


def serial_source(name, node, bits, start, vdd):
    steps = [(start + n * UI, vdd * bit) for n, bit in enumerate(bits)]
    return f"v{name} {node} 0 pwl({pwl_levels(steps, NEIGHBOUR_EDGE)})"


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def kit_subcircuits(names, netlist_text):
    """Kit cells that the bench uses and the cell netlist does not define."""
    text = KIT_CELLS.read_text()
    found = []
    for name in names:
        if f".subckt {name} " in netlist_text:
            continue
        start = text.find(f".subckt {name} ")
        stop = text.find(".ends", start)
        if start < 0 or stop < 0:
            raise SystemExit(f"lane: kit cell {name} not found in {KIT_CELLS}")
        found.append(text[start:stop] + ".ends")
    return "\n".join(found)


def write_deck(path, header, netlist, levels, codes, vdd, iref, words):
    stop = T0 + words * WORD
    victim = prbs.prbs7(VICTIM_SEED, words * 8)
    victim_words = words_for(victim)

    strobe_true = [0] * (STROBE_IDLE_WORDS * 8) + [1, 0] * ((words - STROBE_IDLE_WORDS) * 4)
    strobe_words = words_for(strobe_true)

    lines = [
        "* alnstrobe lane, written by benches/lane.py",
        f".include {header}",
        f".include {netlist}",
        kit_subcircuits(BENCH_CELLS, Path(netlist).read_text()),
    ] + [f".include {level}" for level in levels] + [
        "",
        "* supplies, booked apart for energy",
        f"vpin vdd_pin 0 {vdd}",
        f"vshared vdd_shared 0 {vdd}",
        f"vother vdd_other 0 {vdd}",
        "",
        "* bench clocks through 50 ohm",
    ]
    for name, period in (("c1", 1e-9), ("c2", 2e-9), ("c4", 4e-9)):
        lines.append(f"v{name} {name}_src 0 pulse(0 {vdd} {T0 - EDGE / 2:.4e} "
                     f"{EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})")
        lines.append(f"r{name} {name}_src {name} 50")

    lines += ["", "* 16:8 stage of the RTL: PWL into kit buffers"]
    for k in range(8):
        lines.append(word_source(f"vd{k}", f"vd{k}", [w[k] for w in victim_words], vdd))
        lines.append(f"xbvd{k} vd{k} vd{k}_src vdd_other 0 sg13g2_buf_2")
        lines.append(word_source(f"sp{k}", f"sp{k}", [w[k] for w in strobe_words], vdd))
        lines.append(f"xbsp{k} sp{k} sp{k}_src vdd_other 0 sg13g2_buf_2")
        lines.append(word_source(f"sn{k}", f"sn{k}",
                                 [1 - w[k] for w in strobe_words], vdd))
        lines.append(f"xbsn{k} sn{k} sn{k}_src vdd_other 0 sg13g2_buf_2")

    lines += ["", "* neighbours: PRBS7 of other seeds through 30 ohm"]
    pad_start = T0 + TX_LATENCY
    for side, seed in zip("ab", NEIGHBOUR_SEEDS):
        bits = prbs.prbs7(seed, words * 8)
        lines.append(serial_source(f"n{side}", f"near_{side}_src", bits, pad_start, vdd))
        lines.append(f"rn{side} near_{side}_src near_{side} 30")

    lines += ["", "* trained codes and modes"]
    for prefix, code in (("dcode", codes["delay"]), ("vcode", codes["vref"]),
                         ("trim", codes["trim"])):
        for bit, level in enumerate(code_bits(code)):
            lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * level}")
    lines.append("vcal cal 0 0")
    lines.append("vpark park 0 0")
    lines.append(f"vreset reset 0 pwl(0 {vdd} {RESET_RELEASE:.4e} {vdd} "
                 f"{RESET_RELEASE + 50e-12:.4e} 0)")
    lines.append(f"vgate gate 0 pwl(0 0 {GATE_OPEN:.4e} 0 {GATE_OPEN + 50e-12:.4e} {vdd})")
    lines.append(f"iref vdd_shared iref {iref}")

    ports = (["c1", "c2", "c4"] + [f"vd{k}" for k in range(8)]
             + [f"sp{k}" for k in range(8)] + [f"sn{k}" for k in range(8)]
             + ["near_a", "near_b"] + [f"dcode{b}" for b in range(6)]
             + [f"vcode{b}" for b in range(6)] + [f"trim{b}" for b in range(6)]
             + ["cal", "park", "gate", "reset", "iref", "pad_tx", "pad_rx", "vref",
                "clk", "clkb", "clk4"] + [f"qr{b}" for b in range(4)]
             + [f"qf{b}" for b in range(4)] + ["vdd_pin", "vdd_shared", "vdd_other", "0"])
    lines += ["", "xlane " + " ".join(ports) + " lane", ""]

    saved = ["v(pad_tx)", "v(pad_rx)", "v(vref)", "v(clk)", "v(clkb)", "v(clk4)"]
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
        f"tran 5p {stop:.4e} 0 20p",
        "linearize",
        f"wrdata lane.dat {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return victim


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure(data_path, victim_period, vdd, skip_words):
    wave = waveform.read_wrdata(data_path)
    t = wave["time"]

    # one nibble a deserializer in each clk4 period, sampled mid-period
    clk4_rises = waveform.crossings(t, wave["v(clk4)"], vdd / 2, "rise")
    word_times = clk4_rises[skip_words:] + 2e-9
    word_times = word_times[word_times < t[-1] - 0.1e-9]
    if word_times.size < 16:
        raise lane_measure.LaneMeasureError(
            f"only {word_times.size} whole clk4 periods to compare, 16 needed")
    q_rise = [wave[f"v(qr{b})"] for b in range(4)]
    q_fall = [wave[f"v(qf{b})"] for b in range(4)]
    received = lane_measure.bits_from_deserializers(t, q_rise, q_fall, word_times, vdd)
    latency, bits, errors = lane_measure.compare_bits(received, victim_period, min_bits=127)

    # eye and edges over the strobe periods that the compared words sampled
    first = clk4_rises[skip_words - 1]
    last = word_times[-1] - 2e-9
    margins = []
    for clock in ("v(clk)", "v(clkb)"):
        samples = waveform.crossings(t, wave[clock], vdd / 2, "rise")
        samples = samples[(samples > first) & (samples < last)]
        margins.append(lane_measure.eye_margins(t, wave["v(pad_rx)"], wave["v(vref)"],
                                                samples, UI))
    eye = lane_measure.worst_of(*margins)

    window = (t >= first) & (t <= last)
    edges = lane_measure.rise_time_10_90(t[window], wave["v(pad_rx)"][window], vdd)

    energy = lane_measure.energy_pj_per_bit(
        t, {"pin": wave["i(vpin)"], "shared": wave["i(vshared)"]},
        vdd, round((last - first) / UI), {"pin": 1.0, "shared": 1.0 / 8},
        start=first, stop=last)

    return {
        "latency_bits": latency,
        "bits": bits,
        "errors": errors,
        "setup_margin_ps": eye.setup_ps,
        "hold_margin_ps": eye.hold_ps,
        "eye_width_ui": eye.eye_width_ui,
        "energy_pj_per_bit": energy,
        "far_rise_ps": edges.rise_ps,
        "far_fall_ps": edges.fall_ps,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--words", type=int, default=22, help="c4 periods simulated")
    parser.add_argument("--delay-code", type=int, help="override the recorded delay code")
    parser.add_argument("--blocks", help="leaf block netlist in place of SIGNOFF_NETLIST, "
                        "e.g. the behavioural stand-ins of benches/behavioural")
    args = parser.parse_args()

    run = bench.environment("lane")
    workdir, vdd, iref = run.workdir, run.vdd, run.iref

    codes = tomllib.loads(CODES_FILE.read_text())["codes"]
    if args.delay_code is not None:
        codes["delay"] = args.delay_code

    levels = [ROOT / "spice" / "levels" / "tx_serializer.spice",
              ROOT / "spice" / "levels" / "tx_pin.spice",
              ROOT / "spice" / "channel" / "data_lines.spice",
              ROOT / "spice" / "channel" / "strobe_pair.spice",
              ROOT / "spice" / "levels" / "lane.spice"]
    deck = workdir / "lane.sp"
    write_deck(deck, run.header, args.blocks or run.netlist, levels, codes, vdd, iref, args.words)
    bench.ngspice(deck, "lane")

    figures = measure(workdir / "lane.dat", prbs.prbs7_period(VICTIM_SEED), vdd, SKIP_WORDS)
    print(f"delay_code = {codes['delay']}")
    print(f"vref_code = {codes['vref']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
