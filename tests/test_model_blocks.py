# ---------------------------------------------------------------------------
# test_model_blocks.py    measurements of the model's block simulations
# ---------------------------------------------------------------------------

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import model_blocks as mb  # noqa: E402
from alnstrobe.waveform import WaveformError  # noqa: E402

VDD = 1.2
STEP = 1e-12


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def ramp(t, times, levels, edge=40e-12):
    """Piecewise-linear steps: level[k] from times[k], with a linear edge."""
    v = np.full_like(t, levels[0])
    for start, before, after in zip(times[1:], levels[:-1], levels[1:]):
        v += (after - before) * np.clip((t - start) / edge, 0.0, 1.0)
    return v


def triangle(t, start, width, height):
    return height * np.clip(1 - np.abs(t - start - width / 2) / (width / 2), 0, None)


def ripple(t):
    # periodic in one word, like the clock feedthrough of the all-zeros pattern
    return 1e-3 * np.sin(2 * np.pi * t / mb.WORD) + 0.5e-3 * np.sin(2 * np.pi * t / 1e-9)


LATENCY = 5.5e-9
PAIR_DELAY = 40e-12


def near_pad(t, bits, latency, moved=None, edge=40e-12):
    """Edges of the bits at a near pad, mid-supply on the slot grid, moved by
    the offset of their kind."""
    moved = moved or {}
    times, levels = [0.0], [VDD * bits[0]]
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            middle = mb.T0 + latency + j * mb.UI + moved.get(mb.pad_edges.edge_kind(bits, j), 0.0)
            times.append(middle - edge / 2)
            levels.append(VDD * bits[j])
    return ramp(t, times, levels, edge)


def victim_files(tmp_path, latency=LATENCY, stop=None):
    stop = stop or mb.T0 + mb.PULSE_STOP
    t = np.arange(0, stop, STEP)
    launch = mb.T0 + mb.VICTIM_WORD * mb.WORD
    words = int(stop / mb.WORD) + 1
    pad_tx = near_pad(t, mb.serial_bits(words, mb.VICTIM_WORD, mb.VICTIM_PATTERN_WORD), latency)
    pad_rx = ripple(t) + triangle(t, launch + latency + 30e-12, 600e-12, 1.3)

    # strobe 1010 from its first word, slot 0 high, rising at the slot start
    slots = np.arange(0, stop, mb.UI)
    levels = [0.0] + [VDD * ((k + 1) % 2) for k in range(slots.size)]
    strobe_start = mb.T0 + latency + PAIR_DELAY
    times = [0.0] + list(strobe_start - 20e-12 + slots)
    rpad_p = ramp(t, times, levels)
    rpad_n = VDD - rpad_p
    write_wrdata(tmp_path / "pulse.dat", {"time": t, "v(pad_tx)": pad_tx, "v(slicer_in)": pad_rx,
                                          "v(rpad_p)": rpad_p, "v(rpad_n)": rpad_n})

    t = np.arange(0, mb.T0 + mb.NEIGHBOUR_STOP, STEP)
    pad = ripple(t)
    near = {}
    for side, height in (("a", 0.05), ("b", -0.03)):
        start = mb.T0 + mb.NEIGHBOUR_WORDS[side] * mb.WORD + latency + 100e-12
        pad = pad + triangle(t, start, 300e-12, height)
        # a's pulse rises 4 ps after the victim's, and b's pattern edges of
        # one kind fall 7 ps ahead of the victim's
        bits = mb.serial_bits(int(mb.NEIGHBOUR_STOP / mb.WORD) + 1, mb.NEIGHBOUR_WORDS[side],
                              mb.NEIGHBOUR_PATTERN_WORD)
        moved = {("rise", 0, False): 4e-12} if side == "a" else {("fall", 0, False): -7e-12}
        near[f"v(near_{side})"] = near_pad(t, bits, latency, moved)
    write_wrdata(tmp_path / "neighbours.dat", {"time": t, "v(slicer_in)": pad, **near})
    return tmp_path / "pulse.dat", tmp_path / "neighbours.dat"


# ---------------------------------------------------------------------------
# Lane timing
# ---------------------------------------------------------------------------

def test_timing_follows_the_lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    lane = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lane)
    assert mb.T0 == lane.T0
    assert mb.UI == lane.UI
    assert mb.WORD == lane.WORD
    assert mb.EDGE == lane.EDGE
    assert mb.DATA_EDGE == lane.DATA_EDGE
    assert mb.DATA_LAUNCH == lane.DATA_LAUNCH


# ---------------------------------------------------------------------------
# Pulses
# ---------------------------------------------------------------------------

def test_pulse_deck_strobe_pins_keep_their_data_and_clock_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    run = mb.bench.Run("header.spice", str(netlist), tmp_path, VDD, 50e-6, False)
    full = mb.transmit_deck(run, "pulse", mb.T0 + mb.PULSE_STOP)
    reduced = mb.transmit_deck(run, "pulse", mb.T0 + mb.PULSE_STOP, strobe_trees=False)
    assert "xtxsp " in full and "xtxsn " in full
    assert "xtxsp " not in reduced and "xtxsn " not in reduced and "vsp0 " not in reduced
    # the held levels reach the last ranks through two shared kit buffers
    assert "xbstrobe_high strobe_high vdd vdd 0 sg13g2_buf_2" in reduced
    assert "xbstrobe_low strobe_low 0 vdd 0 sg13g2_buf_2" in reduced
    assert "xsplast strobe_high strobe_low c1t c1c spad_p vdd 0 tx_last_rank" in reduced
    assert "xsnlast strobe_low strobe_high c1t c1c spad_n vdd 0 tx_last_rank" in reduced
    assert "xstrobe_held c2t c2c c4t c4c vdd 0 tx_tree_held m=2" in reduced
    assert "xtrees_held c2t c2c c4t c4c vdd 0 tx_tree_held m=7" in reduced
    assert "xtrees_last c1t c1c vdd 0 tx_tree_last m=7" in reduced
    assert "xtxv vd0 " in reduced


def test_pulse_response_removes_the_periodic_baseline():
    t = np.arange(0, 20e-9, STEP)
    start = 10e-9
    v = ripple(t) + triangle(t, start + 0.5e-9, 500e-12, 0.8)
    response = mb.pulse_response(t, v, start, 1)
    grid = start + mb.PULSE_DT * np.arange(response.size)
    assert response.size == int(round(mb.PULSE_LENGTH / mb.PULSE_DT)) + 1
    assert np.max(np.abs(response - triangle(grid, start + 0.5e-9, 500e-12, 0.8))) < 1e-6
    assert grid[np.argmax(response)] == pytest.approx(start + 0.75e-9, abs=mb.PULSE_DT)


def test_pulse_response_outside_the_waveform_fails():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(mb.BlockError):
        mb.pulse_response(t, np.zeros_like(t), 8e-9, 1)
    with pytest.raises(mb.BlockError):
        mb.pulse_response(t, np.zeros_like(t), 3e-9, 1)


def test_worst_in_both_orders():
    assert mb.worst({"victim": 1e-3, "neighbour_a": 4e-3}) == ("neighbour_a", 4e-3)
    assert mb.worst({"neighbour_a": 4e-3, "victim": 1e-3}) == ("neighbour_a", 4e-3)
    with pytest.raises(mb.BlockError):
        mb.worst({})


def test_tail_reads_the_end_only():
    response = np.zeros(801)
    response[100] = 1.0
    assert mb.tail(response) == 0.0
    response[-10] = -0.02
    assert mb.tail(response) == pytest.approx(0.02)


def test_pulse_set_fails_on_a_live_tail_in_either_pulse():
    t = np.arange(0, 20e-9, STEP)
    frame_start = 5e-9
    quiet = ripple(t)
    for late in (1, 2):
        v = quiet + triangle(t, mb.T0 + late * mb.WORD + frame_start + 3.7e-9, 200e-12, 0.1)
        with pytest.raises(mb.BlockError, match="still moves"):
            mb.pulse_set(t, v, frame_start, {"first": 1, "second": 2}, VDD)
    mb.pulse_set(t, quiet, frame_start, {"first": 1, "second": 2}, VDD)


def test_pulse_set_fails_on_a_baseline_that_is_not_periodic():
    t = np.arange(0, 20e-9, STEP)
    drift = ripple(t) + 0.05 * t / 20e-9
    with pytest.raises(mb.BlockError, match="not periodic"):
        mb.pulse_set(t, drift, 5e-9, {"victim": 1}, VDD)


def test_edge_near_wants_exactly_one_crossing():
    t = np.arange(0, 4e-9, STEP)
    v = ramp(t, [0, 1e-9, 1.5e-9, 2e-9], [0, VDD, 0, VDD])
    assert mb.edge_near(t, v, VDD / 2, "rise", 1.1e-9) == pytest.approx(1.02e-9, abs=1e-13)
    with pytest.raises(mb.BlockError):
        mb.edge_near(t, v, VDD / 2, "rise", 1.5e-9, window=0.6e-9)
    with pytest.raises(mb.BlockError):
        mb.edge_near(t, v, VDD / 2, "rise", 3.5e-9)


def test_measure_pulses_known_answer(tmp_path):
    victim, neighbours = victim_files(tmp_path)
    result = mb.measure_pulses(victim, neighbours, VDD)
    assert result["tx_latency_s"] == pytest.approx(LATENCY, abs=0.5e-12)
    pulse = result["pulse"]
    assert pulse["t0_s"] == pytest.approx(LATENCY - mb.PULSE_BEFORE, abs=0.5e-12)
    assert pulse["dt_s"] == mb.PULSE_DT
    grid = pulse["t0_s"] + pulse["dt_s"] * np.arange(len(pulse["victim_v"]))
    peak = grid[int(np.argmax(pulse["victim_v"]))]
    assert peak == pytest.approx(LATENCY + 330e-12, abs=mb.PULSE_DT)
    assert max(pulse["victim_v"]) == pytest.approx(1.3, abs=0.01)
    assert max(pulse["neighbour_a_v"]) == pytest.approx(0.05, abs=1e-3)
    assert min(pulse["neighbour_b_v"]) == pytest.approx(-0.03, abs=1e-3)
    peak_a = grid[int(np.argmax(pulse["neighbour_a_v"]))]
    assert peak_a == pytest.approx(LATENCY + 250e-12, abs=mb.PULSE_DT)
    assert len(pulse["neighbour_a_v"]) == len(pulse["victim_v"])
    assert abs(pulse["baseline_v"]) < 1e-4
    assert result["strobe_pad_rise_s"] == pytest.approx(LATENCY + PAIR_DELAY, abs=0.5e-12)
    # b's fall is the worse offset; every edge is a 40 ps ramp, so 32 ps from 10 to 90%
    assert result["figures"]["neighbour_offset_ps"] == pytest.approx(7, abs=0.05)
    assert result["figures"]["neighbour_edge_error_ps"] == pytest.approx(0, abs=0.05)
    assert result["figures"]["victim_pad_rise_ps"] == pytest.approx(32, abs=0.05)


def test_measure_pulses_missing_or_garbled_files_fail(tmp_path):
    victim, neighbours = victim_files(tmp_path)
    with pytest.raises(WaveformError):
        mb.measure_pulses(victim, tmp_path / "absent.dat", VDD)
    text = victim.read_text().splitlines()
    victim.write_text("\n".join(text[:5000] + ["1.0e-9 nan 0 0 0"] + text[5000:]) + "\n")
    with pytest.raises(WaveformError):
        mb.measure_pulses(victim, neighbours, VDD)
    victim.write_text("\n".join([text[0].replace("v(rpad_n)", "v(other)")] + text[1:]) + "\n")
    with pytest.raises(WaveformError):
        mb.measure_pulses(victim, neighbours, VDD)


def test_measure_pulses_too_short_a_run_fails(tmp_path):
    victim, neighbours = victim_files(tmp_path, stop=mb.T0 + 10e-9)
    with pytest.raises(mb.BlockError):
        mb.measure_pulses(victim, neighbours, VDD)


# ---------------------------------------------------------------------------
# Strobe
# ---------------------------------------------------------------------------

def sweep_stub(codes=range(64)):
    # stands in for strobe_path.sweep: 3 ns at code 0, 18 ps a code, clkb 500 ps on
    return [(3e-9 + 18e-12 * code, 3.5e-9 + 18e-12 * code) for code in codes]


def test_compose_strobe_known_answer():
    strobe = mb.compose_strobe(5.6e-9, sweep_stub())
    assert strobe["rise_sample_s"][0] == pytest.approx(8.6e-9)
    assert strobe["rise_sample_s"][63] == pytest.approx(8.6e-9 + 63 * 18e-12)
    assert strobe["fall_sample_s"][10] - strobe["rise_sample_s"][10] == pytest.approx(0.5e-9)


def test_compose_strobe_refuses_a_bad_sweep():
    with pytest.raises(mb.BlockError):
        mb.compose_strobe(5.6e-9, sweep_stub(range(63)))
    swapped = [(fall, rise) for rise, fall in sweep_stub()]
    with pytest.raises(mb.BlockError):
        mb.compose_strobe(5.6e-9, swapped)
    broken = sweep_stub()
    broken[5] = (float("nan"), 3.5e-9)
    with pytest.raises(mb.BlockError):
        mb.compose_strobe(5.6e-9, broken)


def test_interpolate_strobe_known_answer():
    codes = [0, 16, 32, 48, 63, 24]
    bent = {code: (3e-9 + 18e-12 * code + (2e-12 if code == 24 else 0.0),
                   3.5e-9 + 18e-12 * code) for code in codes}
    table, error = mb.interpolate_strobe(codes, [bent[code] for code in codes], (24,))
    assert table.shape == (64, 2)
    assert table[40, 0] == pytest.approx(3e-9 + 18e-12 * 40)
    assert table[63, 1] == pytest.approx(3.5e-9 + 18e-12 * 63)
    assert table[24, 0] == pytest.approx(3e-9 + 18e-12 * 24)
    assert error == pytest.approx(2e-12)


def test_interpolate_strobe_needs_both_ends():
    with pytest.raises(mb.BlockError):
        mb.interpolate_strobe([16, 32, 63], sweep_stub([16, 32, 63]))
    with pytest.raises(mb.BlockError):
        mb.interpolate_strobe([0, 32, 63, 63], sweep_stub([0, 32, 63, 63]))


def direct_waves(path_delay):
    t = np.arange(0, 20e-9, STEP)
    start = mb.T0 + 1.5e-9
    rises = start + 1e-9 * np.arange(12)
    times = [0.0] + [x for rise in rises for x in (rise, rise + 0.5e-9)]
    levels = [-VDD] + [VDD, -VDD] * rises.size
    strobe = ramp(t, times, levels)
    clk = ramp(t, [0.0] + [x + path_delay for x in times[1:]], [0.0] + [VDD, 0.0] * rises.size)
    clkb = ramp(t, [0.0] + [x + path_delay + 0.5e-9 for x in times[1:]],
                [0.0] + [VDD, 0.0] * rises.size)
    latency = rises[3] - mb.T0 - mb.STROBE_WORD * mb.WORD
    timed = rises[3] + 20e-12 - mb.T0 - mb.STROBE_WORD * mb.WORD
    return t, strobe, clk, clkb, latency, timed


def test_direct_strobe_pairs_with_the_prediction():
    # a 2.7 ns path holds more than two strobe periods
    t, strobe, clk, clkb, latency, timed = direct_waves(2.7e-9)
    rise, fall = mb.direct_strobe(t, strobe, clk, clkb, VDD, latency, timed + 2.71e-9)
    assert rise == pytest.approx(timed + 2.7e-9, abs=0.5e-12)
    assert fall == pytest.approx(timed + 3.2e-9, abs=0.5e-12)
    rise, _ = mb.direct_strobe(t, strobe, clk, clkb, VDD, latency, timed + 2.62e-9)
    assert rise == pytest.approx(timed + 2.7e-9, abs=0.5e-12)


def test_direct_strobe_far_from_the_prediction_fails():
    t, strobe, clk, clkb, latency, timed = direct_waves(2.7e-9)
    with pytest.raises(mb.BlockError):
        mb.direct_strobe(t, strobe, clk, clkb, VDD, latency, timed + 3.2e-9)
    with pytest.raises(mb.BlockError):
        mb.direct_strobe(t, strobe, np.zeros_like(t), clkb, VDD, latency, timed + 2.7e-9)


# ---------------------------------------------------------------------------
# Vref
# ---------------------------------------------------------------------------

def write_sweep(path, levels, header="v-sweep v(codeval) v(vref)"):
    lines = [header] + [f"{code:.6e} {code:.6e} {level:.9e}" for code, level in enumerate(levels)]
    path.write_text("\n".join(lines) + "\n")


def test_vref_known_answer(tmp_path):
    levels = 0.264 + 0.0106 * np.arange(64)
    write_sweep(tmp_path / "vref.dat", levels)
    assert mb.measure_vref(tmp_path / "vref.dat", VDD) == pytest.approx(list(levels))


def test_vref_bad_sweeps_fail(tmp_path):
    levels = 0.264 + 0.0106 * np.arange(64)
    path = tmp_path / "vref.dat"
    with pytest.raises(mb.BlockError):
        mb.measure_vref(path, VDD)
    bent = levels.copy()
    bent[40] = bent[38]
    write_sweep(path, bent)
    with pytest.raises(mb.BlockError, match="monotonic"):
        mb.measure_vref(path, VDD)
    write_sweep(path, levels[:63])
    with pytest.raises(mb.BlockError):
        mb.measure_vref(path, VDD)
    write_sweep(path, levels, header="time v(codeval) v(vref)")
    with pytest.raises(mb.BlockError):
        mb.measure_vref(path, VDD)
    write_sweep(path, levels)
    path.write_text(path.read_text().replace("3.300000e+01 3.300000e+01", "3.3e+01 x"))
    with pytest.raises(WaveformError):
        mb.measure_vref(path, VDD)


# ---------------------------------------------------------------------------
# Slicer
# ---------------------------------------------------------------------------

def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nthreshold_0 = -0.17\nthreshold_32 = 0.0141\n")
    assert mb.read_figures(log, ["threshold_0", "threshold_32"]) == \
        {"threshold_0": -0.17, "threshold_32": 0.0141}
    with pytest.raises(mb.BlockError):
        mb.read_figures(log, ["threshold_63"])
    log.write_text("threshold_0 = -0.17\nthreshold_0 = -0.16\n")
    with pytest.raises(mb.BlockError):
        mb.read_figures(log, ["threshold_0"])
    log.write_text("threshold_0 = \n")
    with pytest.raises(mb.BlockError):
        mb.read_figures(log, ["threshold_0"])
    with pytest.raises(mb.BlockError):
        mb.read_figures(tmp_path / "absent.log", ["threshold_0"])


def test_polarity_in_both_orders():
    assert mb.polarity_of(1.2, 0.0, VDD) == 1
    assert mb.polarity_of(0.0, 1.2, VDD) == -1
    with pytest.raises(mb.BlockError):
        mb.polarity_of(1.2, 1.1, VDD)


def curve(code):
    return -0.17 + 0.006 * code - 0.00004 * code ** 2


def test_trim_table_known_answer():
    measured = {code: curve(code) for code in (0, 8, 16, 20, 24, 32, 40, 48, 56, 63)}
    trim, error = mb.trim_table(measured, check_codes=(20,))
    assert len(trim) == 64
    assert trim[32] == 0.0
    assert trim[0] == pytest.approx(curve(0) - curve(32))
    assert trim[63] == pytest.approx(curve(63) - curve(32))
    assert trim[12] == pytest.approx((curve(8) + curve(16)) / 2 - curve(32))
    # code 20 is left out: the chord from 16 to 24 lies 0.64 mV below the curve there
    assert trim[20] == pytest.approx((curve(16) + curve(24)) / 2 - curve(32))
    assert error == pytest.approx(0.00004 * 16, rel=1e-6)


def test_trim_table_needs_the_ends_and_the_middle():
    for missing in (0, 32, 63):
        measured = {code: curve(code) for code in (0, 16, 32, 48, 63) if code != missing}
        with pytest.raises(mb.BlockError):
            mb.trim_table(measured)


def test_bisection_edges():
    brackets = {8: (-0.13, -0.106), 16: (-0.08, -0.056)}
    measured = {8: -0.118, 16: -0.0561}
    assert mb.bisection_edges(measured, brackets, 0.25e-3) == [16]
    measured[16] = -0.0799
    assert mb.bisection_edges(measured, brackets, 0.25e-3) == [16]
    measured[16] = -0.07
    assert mb.bisection_edges(measured, brackets, 0.25e-3) == []


# ---------------------------------------------------------------------------
# Wake
# ---------------------------------------------------------------------------

def test_slow_bias_wake_stops_the_block_runs_first(monkeypatch, tmp_path):
    monkeypatch.setattr(mb, "run_wake", lambda run, workdir: (78e-9, False))
    monkeypatch.setattr(mb, "transmit_deck", lambda *args, **kwargs: pytest.fail("pulse run"))
    run = mb.bench.Run("header.spice", "cells.spice", tmp_path, VDD, 50e-6, False)
    figures = {}
    with pytest.raises(mb.BiasWakeError, match="at least 78.0 ns"):
        mb.extract(run, tmp_path, figures=figures)
    assert figures == {"bias_wake_ns": pytest.approx(78.0), "bias_wake_measured": 0}


def test_bias_wake_within_its_allowance_goes_on(monkeypatch, tmp_path):
    monkeypatch.setattr(mb, "run_wake", lambda run, workdir: (25e-9, True))

    class PulseRun(Exception):
        pass

    def pulse(*args, **kwargs):
        raise PulseRun
    monkeypatch.setattr(mb, "transmit_deck", pulse)
    run = mb.bench.Run("header.spice", "cells.spice", tmp_path, VDD, 50e-6, False)
    figures = {}
    with pytest.raises(PulseRun):
        mb.extract(run, tmp_path, figures=figures)
    assert figures == {"bias_wake_ns": pytest.approx(25.0), "bias_wake_measured": 1}


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

def clocks(first, delay, release=0.3e-9, count=10):
    t = np.arange(0, release + 4e-9 + count * 1e-9, STEP)
    rises = release + 3e-9 + 1e-9 * np.arange(count)
    clk = ramp(t, [0.0] + [x for r in rises for x in (r, r + 0.5e-9)],
               [0.0] + [VDD, 0.0] * rises.size)
    starts = rises[first - 1::4] + delay
    clk4 = ramp(t, [0.0] + [x for r in starts for x in (r, r + 2e-9)],
                [0.0] + [VDD, 0.0] * starts.size)
    return t, clk, clk4


def test_divider_known_answers():
    for first in (1, 2, 3):
        t, clk, clk4 = clocks(first, 0.4e-9)
        count, delay = mb.divider_start(t, clk, clk4, VDD, 0.3e-9)
        assert count == first
        assert delay == pytest.approx(0.4e-9, abs=1e-12)


def test_divider_without_clk4_or_late_clk4_fails():
    t, clk, _ = clocks(1, 0.4e-9)
    with pytest.raises(mb.BlockError):
        mb.divider_start(t, clk, np.zeros_like(t), VDD, 0.3e-9)
    t, clk, clk4 = clocks(1, 0.4e-9)
    with pytest.raises(mb.BlockError):
        mb.divider_start(t, np.zeros_like(t), clk4, VDD, 0.3e-9)


def shift_outputs(t, delay_rise, delay_fall, after="rise", release=0.3e-9, count=10):
    """clk and one shift register output that toggles after every clk rise
    (or every clk fall), rising delay_rise and falling delay_fall after it."""
    rises = release + 3e-9 + 1e-9 * np.arange(count)
    clk = ramp(t, [0.0] + [x for r in rises for x in (r, r + 0.5e-9)],
               [0.0] + [VDD, 0.0] * rises.size)
    edges = rises if after == "rise" else rises + 0.5e-9
    times = [0.0] + [edge + (delay_rise if k % 2 == 0 else delay_fall) for k, edge in enumerate(edges)]
    levels = [0.0] + [VDD if k % 2 == 0 else 0.0 for k in range(edges.size)]
    return clk, ramp(t, times, levels)


def test_shift_delay_known_answer():
    t = np.arange(0, 15e-9, STEP)
    clk, shift = shift_outputs(t, 170e-12, 150e-12)
    mean, rise, fall = mb.shift_delay(t, clk, [shift, shift], VDD, 0.3e-9)
    assert rise == pytest.approx(170e-12, abs=1e-12)
    assert fall == pytest.approx(150e-12, abs=1e-12)
    assert mean == pytest.approx(160e-12, abs=1e-12)


def test_shift_delay_on_the_wrong_clock_edge_fails():
    t = np.arange(0, 15e-9, STEP)
    clk, shift = shift_outputs(t, 170e-12, 150e-12, after="fall")
    with pytest.raises(mb.BlockError, match="not within half a period"):
        mb.shift_delay(t, clk, [shift], VDD, 0.3e-9)


def test_shift_delay_without_both_changes_fails():
    t = np.arange(0, 15e-9, STEP)
    clk, shift = shift_outputs(t, 170e-12, 150e-12, count=1)
    with pytest.raises(mb.BlockError, match="no fall change"):
        mb.shift_delay(t, clk, [shift], VDD, 0.3e-9)
    with pytest.raises(mb.BlockError, match="no rise or fall change"):
        mb.shift_delay(t, clk, [np.zeros_like(t)], VDD, 0.3e-9)
    with pytest.raises(mb.BlockError, match="no clk rise"):
        mb.shift_delay(t, np.zeros_like(t), [shift], VDD, 0.3e-9)


def test_divider_deck_feeds_clk4_to_the_probe(monkeypatch):
    monkeypatch.setattr(mb.strobe_path, "PIN_LOAD", ROOT / "spice" / "levels" / "rx_pin_load.spice")
    run = mb.bench.Run("header.spice", "cells.spice", Path("."), VDD, 50e-6, False)
    deck = mb.divider_deck(run, "divider.dat")
    assert f"{mb.SHIFT_PROBE} clk4 clkb clk clk4 " in deck
    assert f"{mb.SHIFT_PROBE} df0 " not in deck
    for line in deck.splitlines():
        if line.startswith(("save", "wrdata")):
            assert all(node in line for node in mb.SHIFT_NODES)


def capture_group(t, new, setup, hold, offsets, edge=1.5e-9, delay=200e-12):
    """A flip-flop model: data more than setup ahead of the clock gives the
    new bit after delay, data more than hold after it keeps the old bit,
    and data in between gives the new bit later the later it comes."""
    old_level, new_level = (0.0, VDD) if new else (VDD, 0.0)
    pairs = []
    for offset in offsets:
        data = ramp(t, [0.0, edge + offset - 20e-12], [old_level, new_level])
        if offset <= -setup:
            output = ramp(t, [0.0, edge + delay - 20e-12], [old_level, new_level])
        elif offset >= hold:
            output = np.full_like(t, old_level)
        else:
            late = 1.2 + 0.5 * (offset + setup) / (setup + hold)
            output = ramp(t, [0.0, edge + late * delay - 20e-12], [old_level, new_level])
        pairs.append((data, output))
    return new, pairs


def capture_clock(t, edge=1.5e-9):
    return ramp(t, [0.0, edge - 1e-9 - 20e-12, edge - 0.5e-9 - 20e-12, edge - 20e-12],
                [0.0, VDD, 0.0, VDD])


def grid_probe(t, clock, groups, calls=None):
    """A probe over synthetic flip-flops, one per grid index and group."""
    def probe(requests):
        if calls is not None:
            calls.append({new: list(indices) for new, indices in requests.items()})
        found = {}
        for new, pairs in groups:
            indices = list(requests.get(new, ()))
            rows = mb.capture_rows(t, clock, new, [pairs[index] for index in indices], VDD, 1.0e-9)
            found.update({(new, index): row for index, row in zip(indices, rows)})
        return found
    return probe


@pytest.mark.parametrize("setup, hold", [(170e-12, -115e-12), (-115e-12, 170e-12), (80e-12, 20e-12)])
def test_copy_window_known_answers(setup, hold):
    t = np.arange(0, 2.3e-9, STEP)
    offsets = np.arange(-250, 251, 5) * 1e-12
    groups = [capture_group(t, 1, setup, hold, offsets), capture_group(t, 0, setup, hold, offsets)]
    calls = []
    found_setup, found_hold = mb.copy_window(grid_probe(t, capture_clock(t), groups, calls),
                                             offsets.size)
    assert found_setup == pytest.approx(setup, abs=6e-12)
    assert found_hold == pytest.approx(hold, abs=6e-12)
    assert len(calls) <= 1 + int(np.ceil(np.log2(offsets.size - 1)))
    assert all(len(call[new]) <= 2 for call in calls[1:] for new in call)


def test_copy_window_takes_the_worse_group_in_either_order():
    t = np.arange(0, 2.3e-9, STEP)
    offsets = np.arange(-250, 251, 5) * 1e-12
    early = capture_group(t, 1, 170e-12, -115e-12, offsets)
    late = capture_group(t, 0, 120e-12, -60e-12, offsets)
    for groups in ([early, late], [late, early]):
        setup, hold = mb.copy_window(grid_probe(t, capture_clock(t), groups), offsets.size)
        assert setup == pytest.approx(170e-12, abs=6e-12)
        assert hold == pytest.approx(-60e-12, abs=6e-12)


def test_copy_window_outside_the_sweep_fails():
    t = np.arange(0, 2.3e-9, STEP)
    offsets = np.arange(-100, 101, 5) * 1e-12
    clock = capture_clock(t)

    def window(rising, falling):
        groups = [capture_group(t, 1, *rising, offsets), capture_group(t, 0, *falling, offsets)]
        return mb.copy_window(grid_probe(t, clock, groups), offsets.size)

    with pytest.raises(mb.BlockError, match="setup lies outside the sweep"):
        window((170e-12, -50e-12), (50e-12, 20e-12))
    with pytest.raises(mb.BlockError, match="setup lies outside the sweep"):
        window((50e-12, 20e-12), (170e-12, -50e-12))
    with pytest.raises(mb.BlockError, match="latest capture data"):
        window((50e-12, 150e-12), (50e-12, 20e-12))
    with pytest.raises(mb.BlockError, match="latest capture data"):
        window((50e-12, 20e-12), (50e-12, 150e-12))
    new, pairs = capture_group(t, 1, 50e-12, 20e-12, offsets)
    stuck = [(data, np.zeros_like(t)) for data, _ in pairs]
    with pytest.raises(mb.BlockError, match="did not reach the output"):
        mb.copy_window(grid_probe(t, clock, [(1, stuck), capture_group(t, 0, 50e-12, 20e-12, offsets)]),
                       offsets.size)


def test_capture_rows_known_answer_and_garbled_input():
    t = np.arange(0, 2.3e-9, STEP)
    offsets = np.array([-200e-12, 0.0, 150e-12])
    clock = capture_clock(t)
    new, pairs = capture_group(t, 1, 100e-12, 100e-12, offsets)
    rows = mb.capture_rows(t, clock, new, pairs, VDD, 1.0e-9)
    edge = mb.crossings(t, clock, VDD / 2, "rise")[-1]
    assert [row[0] for row in rows] == pytest.approx(offsets, abs=2e-12)
    assert rows[0][1] == pytest.approx(200e-12, abs=2e-12)
    assert rows[1][1] == pytest.approx(1.45 * 200e-12, abs=2e-12)
    assert rows[2][1] == np.inf
    assert [row[2] for row in rows] == [False, False, True]
    assert edge == pytest.approx(1.5e-9, abs=2e-12)
    with pytest.raises(mb.BlockError, match="changed 0 times"):
        mb.capture_rows(t, clock, 0, pairs, VDD, 1.0e-9)
    with pytest.raises(mb.BlockError, match="no clock rise"):
        mb.capture_rows(t, np.zeros_like(t), new, pairs, VDD, 1.0e-9)


def test_copy_deck_sweeps_both_data_directions(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {mb.COPY_CELL} Q CLK D RESET_B VDD VSS\n.ends\n")
    run = mb.bench.Run("header.spice", str(netlist), tmp_path, VDD, 50e-6, False)
    t = np.arange(0, 3e-9, STEP)
    replay = mb.clock_replay(t, ramp(t, [0.0, 1e-9], [0.0, VDD], edge=100e-12), VDD)
    deck = mb.copy_deck(run, "copy.dat", replay, 50e-12)
    count = mb.COPY_OFFSETS.size
    assert deck.count(f" {mb.COPY_CELL}\n") == 2 * count
    few = mb.copy_deck(run, "copy.dat", replay, 50e-12, {1: [3], 0: [0, 30]})
    assert few.count(f" {mb.COPY_CELL}\n") == 3
    assert "xr3 " in few and "xf0 " in few and "xf30 " in few and "xr0 " not in few
    assert f"vdr0 dr0_src 0 pwl(0 0.0 " in deck
    assert f"vdf0 df0_src 0 pwl(0 {VDD} " in deck
    source = next(line for line in deck.splitlines() if line.startswith("vclock"))
    values = [float(x) for x in source[source.index("(") + 1:-1].split()]
    edges = crossings_of(np.array(values[0::2]), np.array(values[1::2]))
    assert edges == pytest.approx([mb.COPY_EDGE - 1e-9, mb.COPY_EDGE], abs=1e-12)


def crossings_of(times, volts):
    return list(mb.crossings(times, volts, VDD / 2, "rise"))


def test_clock_replay_known_answer_and_missing_edge():
    t = np.arange(0, 3e-9, STEP)
    times, volts = mb.clock_replay(t, ramp(t, [0.0, 1e-9], [0.0, VDD], edge=100e-12), VDD)
    assert volts[0] == pytest.approx(0.0)
    assert volts[-1] == pytest.approx(VDD)
    assert np.interp(0.0, times, volts) == pytest.approx(VDD / 2, abs=1e-3)
    assert np.interp(25e-12, times, volts) == pytest.approx(0.75 * VDD, abs=1e-3)
    with pytest.raises(mb.BlockError, match="no clk4 rise"):
        mb.clock_replay(t, np.zeros_like(t), VDD)
    with pytest.raises(mb.BlockError, match="too close to the end"):
        mb.clock_replay(t, ramp(t, [0.0, 2.8e-9], [0.0, VDD]), VDD)


def test_edge_time_known_answer_and_swapped_edge():
    t = np.arange(0, 3e-9, STEP)
    rising = ramp(t, [0.0, 1e-9], [0.0, VDD], edge=100e-12)
    assert mb.edge_time(t, rising, VDD) == pytest.approx(80e-12, abs=1e-12)
    assert mb.edge_time(t, VDD - rising, VDD, "fall") == pytest.approx(80e-12, abs=1e-12)
    with pytest.raises(mb.BlockError, match="no rise"):
        mb.edge_time(t, VDD - rising, VDD)
