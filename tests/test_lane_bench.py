# ---------------------------------------------------------------------------
# test_lane_bench.py    lane script: deck, frame and latency
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from alnstrobe import pad_edges, prbs  # noqa: E402
from alnstrobe.lane_measure import LaneMeasureError  # noqa: E402

VDD = 1.2
UI = 500e-12
STEP = 5e-12
EDGE = 50e-12
SEED = 0x72                 # pin 2, the victim
LATENCY = 7
RISE_SAMPLE = 9.4e-9        # frame time of clk rise 1 for a strobe word 0
FALL_AFTER = 520e-12        # clkb rise after its clk rise
CLK4_AFTER = 390e-12        # clk4 rise after clk rises 1, 5, 9
SETUP = 240e-12             # sampling instant after the start of each bit
TX_LATENCY = 5.6e-9
DRIVE = pad_edges.Drive(dict(zip(pad_edges.KINDS, 5.58e-9 + np.arange(8) * 3e-12)), 20e-12, 10e-12)


# ---------------------------------------------------------------------------
# Patterns
# ---------------------------------------------------------------------------

def test_seeds_are_the_logic_package():
    text = (ROOT / "rtl" / "alnstrobe_pkg.sv").read_text()
    packed = int(re.search(r"SEEDS\s*=\s*\d+'h([0-9A-Fa-f_]+)", text).group(1), 16)
    assert lane.pin_seeds() == [(packed >> (7 * pin)) & 0x7F for pin in range(8)]
    assert lane.pin_seeds()[lane.VICTIM_PIN] == SEED


def test_victim_sends_zero_words_then_prbs7_from_its_seed():
    # 16-bit words start at odd transmit words, serial bits 8, 24, 40 ...
    bits = lane.victim_serial(SEED, 40, 100)
    assert bits[:40].tolist() == [0] * 40
    assert bits[40:].tolist() == prbs.prbs7(SEED, 60).tolist()
    with pytest.raises(lane.BenchError, match="16-bit word"):
        lane.victim_serial(SEED, 32, 100)
    with pytest.raises(lane.BenchError, match="no room"):
        lane.victim_serial(SEED, 40, 40)


def test_neighbours_lead_the_victim_prbs7_by_a_fixed_count():
    seed = lane.pin_seeds()[lane.VICTIM_PIN + 1]
    whole = prbs.prbs7(seed, 200)
    for zero_bits in (24, 40):
        bits = lane.neighbour_serial(seed, zero_bits, 120)
        lead = whole[lane.NEIGHBOUR_LEAD:lane.NEIGHBOUR_LEAD + 120 - zero_bits]
        assert bits[zero_bits:].tolist() == lead.tolist()
    # a longer run of zeros wraps round the PRBS7 period
    zero_bits = lane.NEIGHBOUR_LEAD + 16
    bits = lane.neighbour_serial(seed, zero_bits, 200)
    lead = whole[lane.NEIGHBOUR_LEAD:lane.NEIGHBOUR_LEAD + 200 - zero_bits]
    assert bits[zero_bits:].tolist() == lead.tolist()


def test_strobe_starts_high_in_slot_0_of_its_word():
    bits = lane.strobe_serial(2, 32)
    assert bits[:16].tolist() == [0] * 16
    assert bits[16:].tolist() == [1, 0] * 8


def test_words_take_slot_0_as_d0():
    words = lane.words_for(range(16))
    assert words == [list(range(8)), list(range(8, 16))]
    with pytest.raises(lane.BenchError):
        lane.words_for(range(12))


def test_pwl_steps_at_their_times():
    text = lane.pwl_levels([(1e-9, 0.0), (2e-9, 1.2), (3e-9, 1.2), (4e-9, 0.0)], 40e-12)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 2e-9, 2.04e-9, 4e-9, 4.04e-9])
    assert levels == pytest.approx([0, 0, 1.2, 1.2, 0])


def test_code_bits_low_bit_first():
    assert lane.code_bits(37) == [1, 0, 1, 0, 0, 1]
    with pytest.raises(lane.BenchError):
        lane.code_bits(64)


# ---------------------------------------------------------------------------
# Frame arithmetic
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("latency", [7, 0, 8, 23, -8])
def test_traffic_plan(latency):
    traffic = lane.plan_traffic(latency, RISE_SAMPLE)
    assert traffic.strobe_word == 1
    assert (traffic.zero_bits - 8) % 16 == 0
    first = 8 * traffic.strobe_word + latency
    zeros = traffic.zero_bits - first
    assert lane.MIN_ZERO_BITS <= zeros < lane.MIN_ZERO_BITS + 16
    assert 8 * traffic.nibbles - zeros >= 127
    assert 8 * traffic.words >= first + 8 * traffic.nibbles
    # the last nibble is loaded after clk rise 4n + 1 and sampled before the stop
    last_load = lane.T0 + traffic.strobe_word * 4e-9 + RISE_SAMPLE + 4 * traffic.nibbles * 1e-9
    assert last_load + lane.CLK4_LAG + lane.NIBBLE_SAMPLE < traffic.stop_s < last_load + 3e-9


def test_traffic_lasts_about_84_ns():
    # 9 zeros and 127 PRBS7 bits make 17 nibbles
    traffic = lane.plan_traffic(LATENCY, RISE_SAMPLE)
    assert traffic.nibbles == 17
    assert 82e-9 < traffic.stop_s < 86e-9


def test_compared_zeros_outrun_prbs7():
    # the longest run of zeros in one PRBS7 period is 6
    bits = "".join(map(str, prbs.prbs7(SEED, 2 * 127)))
    assert "0" * 6 in bits and "0" * 7 not in bits
    assert lane.MIN_ZERO_BITS >= 7


@pytest.mark.parametrize("latency, slip", [(7, 1), (7, 17 - 16), (-8, 0), (23, 1), (0, 8)])
def test_word_lock_on_a_16_bit_boundary(latency, slip):
    # slipped words start at serial bit 8 + m + slip - 8, on 8 + 16 k
    lane.check_word_lock(latency, slip, 1)


@pytest.mark.parametrize("latency, slip", [(7, 2), (7, 9), (0, 0), (8, 8)])
def test_word_lock_off_a_boundary_fails(latency, slip):
    with pytest.raises(lane.BenchError, match="no 16-bit word boundary"):
        lane.check_word_lock(latency, slip, 1)


# ---------------------------------------------------------------------------
# Latency compare
# ---------------------------------------------------------------------------

def sent_and_received(first, count=152, flips=()):
    sent = lane.victim_serial(SEED, 40, 400)
    received = sent[first:first + count].copy()
    for k in flips:
        received[k] ^= 1
    return sent, received


def test_compare_at_the_recorded_latency():
    sent, received = sent_and_received(15)
    result = lane.compare_at_latency(received, sent, 15, 40)
    assert result == (152, 127, 0, 15)


def test_compare_counts_every_error():
    sent, received = sent_and_received(15, flips=(3, 40, 41, 150))
    assert lane.compare_at_latency(received, sent, 15, 40).errors == 4


def test_latency_one_period_off_fails():
    # the zero words ahead of PRBS7 make a latency 127 bits off an error
    sent, received = sent_and_received(15)
    with pytest.raises(LaneMeasureError, match="correlation puts receive bit 0 at serial bit 15"):
        lane.compare_at_latency(received, sent, 15 + 127, 40)
    shifted = sent[15 + 127:15 + 127 + 152]
    assert np.count_nonzero(shifted != received) > 5


def test_latency_one_bit_off_fails():
    sent, received = sent_and_received(15)
    with pytest.raises(LaneMeasureError, match="word lock at 16"):
        lane.compare_at_latency(received, sent, 16, 40)


def test_prbs_alone_cannot_tell_a_period():
    # without zero words two latencies match every bit, which the check refuses
    sent = prbs.prbs7(SEED, 400)
    received = sent[15:167]
    with pytest.raises(LaneMeasureError, match="correlation"):
        lane.compare_at_latency(received, sent, 15, 0)


def test_compare_outside_the_sent_bits_raises():
    sent, received = sent_and_received(15)
    with pytest.raises(LaneMeasureError, match="outside"):
        lane.compare_at_latency(received, sent, 300, 40)
    with pytest.raises(LaneMeasureError, match="no received"):
        lane.compare_at_latency([], sent, 15, 40)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_lane_ports_read_across_continuations():
    ports = lane.subckt_ports(lane.LEVELS[-1], "lane")
    assert ports[:3] == ["c1", "c2", "c4"]
    assert "pad_rx" in ports and ports[-1] == "vss"
    with pytest.raises(lane.BenchError):
        lane.subckt_ports(lane.LEVELS[-1], "nolane")


def trial_deck(tmp_path, trims=(31, 31)):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice" / "rx_vref.spice").read_text())
    traffic = lane.plan_traffic(LATENCY, RISE_SAMPLE)
    codes = {"delay": 37, "vref": 30, "trims": trims}
    deck = tmp_path / "lane.sp"
    sent, as_trained = lane.write_deck(deck, "header.spice", netlist, lane.LEVELS, codes, VDD,
                                       50e-6, traffic, lane.pin_seeds(), DRIVE)
    return deck.read_text(), sent, traffic, as_trained


def test_deck_carries_codes_and_every_port(tmp_path):
    text, sent, traffic, as_trained = trial_deck(tmp_path)
    assert as_trained
    assert "set num_threads=1" in text
    assert "rusage traniter tranpoints" in text
    assert "\n".join(lane.timestep.TIMING.lines(traffic.stop_s)) in text
    # delay 37 = 100101, vref 30 = 011110, low bit first
    for bit, level in enumerate((1, 0, 1, 0, 0, 1)):
        assert f"vdcode{bit} dcode{bit} 0 {VDD * level}" in text
    for bit, level in enumerate((0, 1, 1, 1, 1, 0)):
        assert f"vvcode{bit} vcode{bit} 0 {VDD * level}" in text
    instance = [line for line in text.splitlines() if line.startswith("xlane ")][0]
    nodes = dict(zip(lane.subckt_ports(lane.LEVELS[-1], "lane"), instance.split()[1:-1]))
    assert nodes["vss"] == "0" and nodes["pad_rx"] == "pad_rx"
    assert all(nodes[f"vd{slot}"] == f"vd{slot}" for slot in range(8))
    # the strobe's last ranks take their even and odd inputs from bench buffers
    assert all(nodes[f"{pin}_{parity}"] == f"{pin}_{parity}"
               for pin in ("sp", "sn") for parity in ("even", "odd"))
    assert len(re.findall(r"^xb\w+ .* sg13g2_buf_2$", text, re.M)) == 8 + 4
    # the neighbours' near pads carry pad_esd in the lane level
    level = lane.LEVELS[-1].read_text()
    assert "xpad_na near_a vdd_other vss pad_esd" in level
    assert "xpad_nb near_b vdd_other vss pad_esd" in level
    assert sent.size == 8 * traffic.words
    assert sent[:traffic.zero_bits].sum() == 0


def test_traffic_sources_set_no_breakpoints(tmp_path):
    text = trial_deck(tmp_path)[0]
    for name in ("vd0_src", "sp_even_src", "sn_even_src", "near_a_src", "near_b_src"):
        source = [line for line in text.splitlines() if line.split()[1:3] == [name, "0"]]
        assert len(source) == 1 and re.match(r"b\w+ \S+ 0 v=pwl\(time, ", source[0]), source
    assert not re.search(r"^v(vd|sp|sn|n[ab])", text, re.M)


def test_behavioural_source_holds_in_ngspice(tmp_path):
    source = lane.behavioural_pwl("src", "node", [(1e-9, 0.0), (2e-9, VDD)], 40e-12)
    deck = tmp_path / "hold.sp"
    deck.write_text("* hold\n" + source + "\nrload node 0 1k\n.control\ntran 10p 20n\n"
                    "meas tran late find v(node) at=19n\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    match = re.search(r"late\s*=\s*(\S+)", result.stdout)
    assert result.returncode == 0 and match, result.stdout + result.stderr
    assert float(match.group(1)) == pytest.approx(VDD, abs=1e-6)


def pwl_steps_of(line):
    """(time, level) corners of a behavioural PWL source line."""
    values = [float(x) for x in re.search(r"pwl\(time, (.*)\)", line).group(1).split(", ")]
    return [(round(time * 1e12, 3), level) for time, level in zip(values[0::2], values[1::2])]


def test_strobe_last_ranks_step_where_the_trees_would():
    words = lane.words_for(lane.strobe_serial(1, 24))
    lines, nodes = lane.strobe_sources(words, VDD)
    assert nodes == {name: name for name in ("sp_even", "sn_even", "sp_odd", "sn_odd")}
    source = {line.split()[1]: pwl_steps_of(line) for line in lines if line.startswith("b")}
    buffers = {line.split()[1]: line.split()[2] for line in lines if line.startswith("xb")}
    # every input passes its own kit buffer; the odd inputs never move
    assert buffers == {"sp_even": "sp_even_src", "sn_even": "sn_even_src",
                       "sp_odd": "0", "sn_odd": "vdd_other"}
    assert all(line.endswith(" vdd_other 0 sg13g2_buf_2") for line in lines if line.startswith("xb"))
    # times in ps, to the 6 digits that the source prints
    step1 = round((lane.T0 + lane.WORD + lane.LAST_RANK_STEP) * 1e12, 3)
    edge = round(lane.DATA_EDGE * 1e12, 3)
    # word 0 is all low on the true line, and the strobe starts at word 1
    assert source["sp_even_src"] == [(0.0, 0.0), (step1, 0.0), (step1 + edge, VDD),
                                     (step1 + edge + lane.HOLD_AFTER * 1e12, VDD)]
    assert source["sn_even_src"][:3] == [(0.0, VDD), (step1, VDD), (step1 + edge, 0.0)]
    assert 4e-9 < lane.LAST_RANK_STEP < 5e-9


def test_strobe_last_ranks_start_idle():
    words = lane.words_for(lane.strobe_serial(1, 24))
    lines = lane.strobe_sources(words, VDD)[0]
    states = dict(line[4:].split("=") for line in lines if line.startswith(".ic "))
    # the true line's latches hold zeros and the complement's ones
    assert states["v(xlane.xtxsp.xlast.y2)"] == "0.0" and states["v(xlane.xtxsp.xlast.m)"] == str(VDD)
    assert states["v(xlane.xtxsn.xlast.y2)"] == str(VDD) and states["v(xlane.xtxsn.xlast.x0)"] == "0.0"
    assert len(states) == 14
    with pytest.raises(lane.BenchError, match="first word"):
        lane.strobe_sources(lane.words_for(lane.strobe_serial(0, 24)), VDD)


def test_strobe_inputs_with_equal_waveforms_share_a_buffer():
    # a true line of ones holds its inputs high, and the complement's low
    words = [[1, 1] * 4, [1, 1] * 4]
    lines, nodes = lane.strobe_sources(words, VDD)
    # sp_even and sp_odd hold ones, sn_even and sn_odd fall to zero at word 0
    assert nodes == {"sp_even": "sp_even", "sn_even": "sn_even", "sp_odd": "sp_even",
                     "sn_odd": "sn_even"}
    assert len([line for line in lines if line.startswith("xb")]) == 2


def test_neighbour_sources_take_the_drive_edges(tmp_path):
    text = trial_deck(tmp_path)[0]
    for side in "ab":
        line = [line for line in text.splitlines() if line.startswith(f"bn{side} ")][0]
        corners = pwl_steps_of(line)
        edges = [(start, end, after > before) for (start, before), (end, after)
                 in zip(corners[1:-1:2], corners[2::2])]
        assert len(edges) > 50
        for start, end, rising in edges:
            ramp = DRIVE.rise_ramp_s if rising else DRIVE.fall_ramp_s
            # every start lies one of the drive's eight starts after its slot
            slot = round((start * 1e-12 - lane.T0 - 5.58e-9) / lane.UI)
            lead = start * 1e-12 - lane.T0 - slot * lane.UI
            assert min(abs(lead - first) for first in DRIVE.starts.values()) < 0.02e-12
            assert (end - start) * 1e-12 == pytest.approx(ramp, abs=0.02e-12)
        assert f"rn{side} near_{side}_src near_{side} 30" in text


def test_strobe_words_with_unequal_even_slots_fail():
    words = lane.words_for(lane.strobe_serial(1, 24))
    words[2][4] = 0
    with pytest.raises(lane.BenchError):
        lane.strobe_sources(words, VDD)


def test_stand_ins_shared_by_equal_slots():
    words = [[0, 1, 0, 1, 1, 0, 0, 0], [1, 1, 0, 0, 1, 0, 1, 0], [0, 1, 1, 1, 0, 0, 0, 0]]
    lines, nodes = lane.stand_in_stage("vd", words, VDD)
    # slot 1 always high, slots 5 and 7 always low, slots 0 and 6 carry the same bits
    assert nodes == {"vd0": "vd0", "vd1": "vdd_other", "vd2": "vd2", "vd3": "vd3",
                     "vd4": "vd4", "vd5": "0", "vd6": "vd0", "vd7": "0"}
    buffers = [line.split() for line in lines if line.startswith("xb")]
    assert [fields[1] for fields in buffers] == ["vd0", "vd2", "vd3", "vd4"]
    source = [line for line in lines if line.startswith("bvd3 ")][0]
    values = [float(x) for x in source[source.index("time,") + 5:-1].split(",")]
    # slot 3 falls in word 1 and rises in word 2, after the c4 edge and launch delay
    fall = lane.T0 + lane.WORD + lane.DATA_LAUNCH
    rise = fall + lane.WORD
    # and holds its last level, where ngspice would extend the last edge
    last = rise + lane.DATA_EDGE
    assert values[0::2] == pytest.approx([0, fall, fall + lane.DATA_EDGE, rise, last,
                                          last + lane.HOLD_AFTER])
    assert values[1::2] == pytest.approx([VDD, VDD, 0, 0, VDD, VDD])


def test_trims_on_one_bus_or_two():
    # rise code 31 = 011111 and fall code 40 = 000101, low bit first
    lines, as_trained = lane.trim_sources(["trimr0", "trimf0"], (31, 40), VDD)
    assert as_trained
    assert "vtrimr5 trimr5 0 0.0" in lines and "vtrimf3 trimf3 0 1.2" in lines
    lines, as_trained = lane.trim_sources(["trim0"], (31, 40), VDD)
    assert not as_trained
    assert lines == [f"vtrim{bit} trim{bit} 0 {VDD * level}"
                     for bit, level in enumerate((1, 1, 1, 1, 1, 0))]
    assert lane.trim_sources(["trim0"], (31, 31), VDD)[1]
    with pytest.raises(lane.BenchError, match="no trim ports"):
        lane.trim_sources(["cal"], (31, 31), VDD)


def test_ngspice_effort_from_rusage(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("No. of Data Rows : 2029\nTransient iterations = 4056\n\n"
                   "Transient timepoints = 2029\n")
    assert lane.ngspice_effort(log) == {"time_points": 2029, "iterations": 4056}
    log.write_text("Transient iterations = 4056\n")
    with pytest.raises(lane.BenchError, match="timepoints"):
        lane.ngspice_effort(log)


# ---------------------------------------------------------------------------
# Figures from a made-up lane
# ---------------------------------------------------------------------------
# Strobe word 1 and latency 7, so receive bit j carries serial bit 15 + j.
# Each bit starts 240 ps before its own sampling instant, and clkb rises
# 520 ps after clk. Against clk the crossings lie 240 and 220 ps before the
# sampling instant (setup 220 ps, hold 260 ps), against clkb 260 and 240 ps
# before it (setup 240 ps, hold 240 ps), a 480 ps eye on both.

def ramp(t, times, levels, edge=EDGE):
    v = np.full_like(t, levels[0], dtype=float)
    for start, before, after in zip(times[1:], levels[:-1], levels[1:]):
        v += (after - before) * np.clip((t - start) / edge, 0, 1)
    return v


def square(t, rises, high=0.5e-9, edge=40e-12):
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise - edge / 2, rise + high - edge / 2]
        levels += [VDD, 0.0]
    return ramp(t, times, levels, edge)


def near_pad(t, bits, offsets=None, edge=EDGE):
    """Near-pad waveform whose edges cross mid-supply on the lane's grid,
    moved by the offset of their kind."""
    offsets = offsets or {}
    grid = lane.T0 + TX_LATENCY + np.arange(len(bits)) * UI
    changes = [j for j in range(1, len(bits)) if bits[j] != bits[j - 1]]
    times = [grid[j] + offsets.get(pad_edges.edge_kind(bits, j), 0.0) - edge / 2
             for j in changes]
    return ramp(t, [0.0] + times, [VDD * bits[0]] + [VDD * bits[j] for j in changes], edge)


# the victim's odd rises and even falls launch late, as the last rank's do at slow
VICTIM_OFFSETS = {("rise", 1, False): 23e-12, ("rise", 1, True): 8e-12,
                  ("fall", 0, False): 35e-12, ("fall", 0, True): 22e-12}


def write_lane_data(path, traffic, sent, flip=None, clk_shift=0.0, clk4_after=CLK4_AFTER,
                    offsets=(VICTIM_OFFSETS, VICTIM_OFFSETS)):
    t = np.arange(0, traffic.stop_s, STEP)
    first = 8 * traffic.strobe_word + LATENCY
    clk_first = lane.T0 + 4e-9 * traffic.strobe_word + RISE_SAMPLE + clk_shift
    rises = clk_first + np.arange(int((t[-1] - clk_first) / 1e-9) + 1) * 1e-9
    falls = rises + FALL_AFTER

    # bit j starts SETUP before its own clock edge, centred ramps
    samples = np.empty(2 * rises.size)
    samples[0::2], samples[1::2] = rises, falls
    decisions = [sent[first + j] for j in range(samples.size)]
    pad = ramp(t, [0.0] + list(samples - SETUP - EDGE / 2), [0.0] + [VDD * d for d in decisions])

    loads = rises[0::4] + clk4_after
    q_rise = np.zeros((4, t.size))
    q_fall = np.zeros((4, t.size))
    for n, load in enumerate(loads[1:]):
        span = (t >= load + 0.1e-9) & (t < load + 4.1e-9)
        for k in range(4):
            rise_bit, fall_bit = decisions[8 * n + 2 * k], decisions[8 * n + 2 * k + 1]
            if flip == (n, k):
                rise_bit = 1 - rise_bit
            q_rise[k, span] = VDD * rise_bit
            q_fall[k, span] = VDD * fall_bit

    # the receive pad rings below ground before traffic, the slicer input not
    ringing = pad - 0.29 * ((t > 2e-9) & (t < 2.1e-9))
    columns = {"time": t, "v(pad_rx)": ringing, lane.SLICER_INPUT: pad,
               lane.SLICER_VREF: np.full_like(t, 0.6),
               "v(clk)": square(t, rises), "v(clkb)": square(t, falls),
               "v(clk4)": square(t, loads, high=2e-9)}
    for k in range(4):
        columns[f"v(qr{k})"] = q_rise[k]
    for k in range(4):
        columns[f"v(qf{k})"] = q_fall[k]
    columns["v(pad_tx)"] = near_pad(t, sent, VICTIM_OFFSETS)
    for side, pin, moved in zip("ab", (lane.VICTIM_PIN - 1, lane.VICTIM_PIN + 1), offsets):
        bits = lane.neighbour_serial(lane.pin_seeds()[pin], traffic.zero_bits, sent.size)
        columns[f"v(near_{side})"] = near_pad(t, bits, moved)
    columns["i(vpin)"] = np.full_like(t, -1e-3)
    columns["i(vshared)"] = np.full_like(t, -8e-3)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.7e")


def made_up_run(tmp_path, flip=None, latency=LATENCY, clk_shift=0.0, model_rise=RISE_SAMPLE,
                clk4_after=CLK4_AFTER, offsets=(VICTIM_OFFSETS, VICTIM_OFFSETS)):
    traffic = lane.plan_traffic(LATENCY, RISE_SAMPLE)
    sent = lane.victim_serial(SEED, traffic.zero_bits, 8 * traffic.words)
    path = tmp_path / "lane.dat"
    write_lane_data(path, traffic, sent, flip=flip, clk_shift=clk_shift, clk4_after=clk4_after,
                    offsets=offsets)
    first = 8 * traffic.strobe_word + latency
    return lane.measure(path, traffic, sent, first, traffic.zero_bits, VDD,
                        model_rise, RISE_SAMPLE + FALL_AFTER, TX_LATENCY)


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    figures, disagreement = made_up_run(tmp_path_factory.mktemp("lane"))
    assert disagreement is None
    return figures


def test_bits_compared_without_error(clean_run):
    assert clean_run["errors"] == 0
    assert clean_run["bits"] >= 127
    assert clean_run["bits_with_zero_words"] - clean_run["bits"] >= lane.MIN_ZERO_BITS


def test_margins_are_the_worse_slicer_each(clean_run):
    assert clean_run["setup_margin_ps"] == pytest.approx(220, abs=1)
    assert clean_run["hold_margin_ps"] == pytest.approx(240, abs=1)
    assert clean_run["eye_width_ui"] == pytest.approx(0.96, abs=0.004)


def test_strobe_delay_matches_the_model(clean_run):
    assert clean_run["strobe_delay_error_ps"] == pytest.approx(0, abs=0.5)


def test_strobe_delay_error_has_its_sign(tmp_path):
    figures, _ = made_up_run(tmp_path, model_rise=RISE_SAMPLE - 12e-12)
    assert figures["strobe_rise_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["strobe_delay_error_ps"] == pytest.approx(12, abs=0.5)


def test_energy_books_an_eighth_of_the_shared_supply(clean_run):
    # (1 mA + 8 mA / 8) at 1.2 V over 500 ps a bit
    assert clean_run["energy_pj_per_bit"] == pytest.approx(1.2, rel=0.01)


def test_far_pad_edges_and_peaks(clean_run):
    assert clean_run["far_rise_ps"] == pytest.approx(40, abs=1)
    assert clean_run["far_fall_ps"] == pytest.approx(40, abs=1)
    assert clean_run["pad_peak_high_v"] == pytest.approx(VDD)
    assert clean_run["pad_peak_low_v"] == pytest.approx(-0.29)


def test_aligned_neighbours_read_no_offset(clean_run):
    assert clean_run["neighbour_offset_ps"] == pytest.approx(0, abs=0.05)


def moved(kind, delta):
    """The victim's offsets, with one kind of edge moved by delta."""
    return {**VICTIM_OFFSETS, kind: VICTIM_OFFSETS.get(kind, 0.0) + delta}


@pytest.mark.parametrize("offsets, expected", [
    ((moved(("rise", 0, True), 3e-12), moved(("fall", 1, False), -4e-12)), 4.0),  # b leads by 4 ps
    ((moved(("fall", 1, False), -4e-12), moved(("rise", 0, True), 3e-12)), 4.0),  # a and b swapped
    ((VICTIM_OFFSETS, moved(("fall", 0, True), -9e-12)), 9.0),
    # neighbours launching every slot alike miss the victim's even falls by 35 ps
    (({}, {}), 35.0),
])
def test_neighbour_offset_is_the_worst_edge(tmp_path, offsets, expected):
    figures, _ = made_up_run(tmp_path, offsets=offsets)
    assert figures["neighbour_offset_ps"] == pytest.approx(expected, abs=0.05)


def test_neighbour_offset_reads_edges_up_to_the_end(tmp_path):
    # every kind of edge, four times over, and the last edge in the run's last UI
    pattern = [0, 0, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0]
    bits = pattern * 4 + [1]
    t = np.arange(0, lane.T0 + TX_LATENCY + (len(bits) - 0.6) * UI, STEP)
    wave = {node: near_pad(t, bits) for node in lane.NEAR_PADS.values()}
    grid = lane.T0 + TX_LATENCY
    offset = lane.neighbour_offset(t, wave, VDD, grid, grid + 2.5 * UI, t[-1])
    assert offset.offset_s == pytest.approx(0, abs=0.05e-12)


def test_neighbour_offset_needs_every_near_pad(tmp_path):
    traffic = lane.plan_traffic(LATENCY, RISE_SAMPLE)
    sent = lane.victim_serial(SEED, traffic.zero_bits, 8 * traffic.words)
    path = tmp_path / "lane.dat"
    write_lane_data(path, traffic, sent)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(near_b)", "v(near_c)")] + lines[1:]) + "\n")
    with pytest.raises(LaneMeasureError, match="near_b"):
        lane.measure(path, traffic, sent, 15, traffic.zero_bits, VDD, RISE_SAMPLE,
                     RISE_SAMPLE + FALL_AFTER, TX_LATENCY)


def test_run_ends_after_the_latest_nibble(tmp_path):
    # the data end at the stop time, as the deck's do, and clk4 lags by 560 ps
    figures, disagreement = made_up_run(tmp_path, clk4_after=560e-12)
    assert disagreement is None and figures["errors"] == 0


def test_one_wrong_bit_is_counted(tmp_path):
    figures, disagreement = made_up_run(tmp_path, flip=(10, 2))
    assert figures["errors"] == 1
    assert disagreement is None


def test_recorded_latency_one_period_off_fails(tmp_path):
    # more than the bits sent, so no comparison at all
    with pytest.raises(LaneMeasureError, match="outside"):
        made_up_run(tmp_path, latency=LATENCY + 127)


def test_recorded_latency_one_bit_off_fails(tmp_path):
    # the errors are counted and the disagreement is handed back to fail the bench
    figures, disagreement = made_up_run(tmp_path, latency=LATENCY - 1)
    assert figures["errors"] > 20
    assert "correlation puts receive bit 0 at serial bit 15" in disagreement


def test_short_run_raises(tmp_path):
    traffic = lane.plan_traffic(LATENCY, RISE_SAMPLE)
    short = traffic._replace(stop_s=traffic.stop_s - 20e-9)
    sent = lane.victim_serial(SEED, traffic.zero_bits, 8 * traffic.words)
    path = tmp_path / "lane.dat"
    write_lane_data(path, short, sent)
    with pytest.raises(LaneMeasureError, match="nibbles"):
        lane.measure(path, traffic, sent, 15, traffic.zero_bits, VDD, RISE_SAMPLE,
                     RISE_SAMPLE + FALL_AFTER, TX_LATENCY)


def test_transistor_count_adds_the_stand_in_buffers(tmp_path):
    from alnstrobe import netlist_count

    trial_deck(tmp_path)
    files = sorted((ROOT / "spice").glob("*.spice")) + lane.LEVELS + [lane.KIT_CELLS]
    text = netlist_count.read_deck(*files) + "\n" + lane.reduced_vref(tmp_path / "lane.sp")
    alone = netlist_count.count_transistors(text, "lane").evaluated
    # eight stand-in buffers for the victim and four for the strobe's last ranks
    assert lane.transistor_count(tmp_path / "lane.sp") == alone + 12 * 4


def test_deck_holds_vref_at_the_trained_code(tmp_path):
    text = trial_deck(tmp_path)[0]
    assert "* rx_vref at code 30, written by alnstrobe.vref_path" in text
    assert "xvref " not in text and text.count(".subckt rx_vref_at_code ") == 1


def test_transistor_count_needs_the_reduced_vref(tmp_path):
    trial_deck(tmp_path)
    deck = tmp_path / "lane.sp"
    deck.write_text(deck.read_text().replace(".subckt rx_vref_at_code", ".subckt other"))
    with pytest.raises(lane.BenchError, match="rx_vref_at_code"):
        lane.transistor_count(deck)


# ---------------------------------------------------------------------------
# Bench outcome
# ---------------------------------------------------------------------------

def stub_stages(monkeypatch, status=0, disagreement=None):
    result = {"status": status, "status_name": "stub", "word_clocks": 100, "delay_code": 30,
              "vref_code": 31, "slip": 1, "latency_bits": 7, "wake_words": 19, "trims": [32] * 16}
    monkeypatch.setattr(sys, "argv", ["lane.py", "--bench", "lane"])
    monkeypatch.setattr(lane.bench, "environment", lambda name: lane.bench.Run(
        "h", "n", Path("."), VDD, 50e-6, False))
    def model_stage(run, workdir, for_lane, figures, sources):
        figures.update({"bias_wake_ns": 25.7, "bias_wake_measured": 1})
        figures.update({name: 1 for name in lane.NEIGHBOUR_FIGURES})
        figures["neighbour_offset_ps"] = 0.25
        sources["neighbours"] = DRIVE
        return None, result
    monkeypatch.setattr(lane, "model_stage", model_stage)
    monkeypatch.setattr(lane, "estimate_figures", lambda params, result, workdir: {"eye_width_ui": 0.8})

    def lane_stage(run, workdir, params, result, drive):
        assert drive == DRIVE
        return {"errors": 0, "bits": 128, "neighbour_offset_ps": 1.5}, disagreement
    monkeypatch.setattr(lane, "lane_stage", lane_stage)


def test_bench_passes_with_agreement(monkeypatch, capsys):
    stub_stages(monkeypatch)
    lane.main()
    out = capsys.readouterr().out
    assert "errors = 0" in out and "cpu_min = " in out
    # the estimate keeps its own name beside the lane's eye
    assert "estimate_eye_width_ui = 0.8" in out and "\neye_width_ui" not in out


def test_disagreement_fails_the_bench_after_its_figures(monkeypatch, capsys):
    stub_stages(monkeypatch, disagreement="correlation puts receive bit 0 at serial bit 16")
    with pytest.raises(SystemExit, match="disagree"):
        lane.main()
    assert "errors = 0" in capsys.readouterr().out


@pytest.mark.parametrize("bench_name, printed", [("model", "0.25"), ("lane", "1.5")])
def test_each_bench_prints_its_own_neighbour_offset(monkeypatch, capsys, bench_name, printed):
    stub_stages(monkeypatch)
    monkeypatch.setattr(sys, "argv", ["lane.py", "--bench", bench_name])
    lane.main()
    out = capsys.readouterr().out
    assert re.findall(r"^neighbour_offset_ps = (\S+)$", out, re.M) == [printed]


def test_bench_prints_the_bias_wake(monkeypatch, capsys):
    stub_stages(monkeypatch)
    lane.main()
    out = capsys.readouterr().out
    assert "bias_wake_ns = 25.7" in out and "bias_wake_measured = 1" in out


@pytest.mark.parametrize("bench_name", ["model", "lane"])
def test_slow_bias_wake_stops_after_the_wake_figures(monkeypatch, capsys, bench_name):
    stub_stages(monkeypatch)
    monkeypatch.setattr(sys, "argv", ["lane.py", "--bench", bench_name])

    def slow_wake(run, workdir, for_lane, figures, sources):
        figures.update({"bias_wake_ns": 78.0, "bias_wake_measured": 0})
        raise lane.model_blocks.BiasWakeError(78e-9, False)
    monkeypatch.setattr(lane, "model_stage", slow_wake)
    monkeypatch.setattr(lane, "estimate_figures", lambda *args: pytest.fail("estimate ran"))
    monkeypatch.setattr(lane, "lane_stage", lambda *args: pytest.fail("lane ran"))
    lane.main()
    captured = capsys.readouterr()
    assert "bias_wake_ns = 78" in captured.out and "bias_wake_measured = 0" in captured.out
    assert "cpu_min = " in captured.out and "training_status" not in captured.out
    assert "at least 78.0 ns" in captured.err


def test_failed_training_fails_the_bench(monkeypatch):
    stub_stages(monkeypatch, status=5)
    with pytest.raises(SystemExit, match="status 5"):
        lane.main()
