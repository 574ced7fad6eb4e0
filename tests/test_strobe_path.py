# ---------------------------------------------------------------------------
# test_strobe_path.py    strobe-path sweep schedule and measurement
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import strobe_path  # noqa: E402
from alnstrobe.strobe_path import StrobePathError  # noqa: E402
from alnstrobe.waveform import WaveformError  # noqa: E402

VDD = 1.2
STEP = 1e-12


def pulses(t, rises, high=500e-12, edge=50e-12, vdd=VDD):
    """Sum of trapezoid pulses with the middle of each rise at `rises`."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((t - rise - high) / edge + 0.5, 0, 1)
        v += vdd * (up - down)
    return v


def path(codes, clk_delay, clkb_lag=500e-12, buffer=300e-12, drop=None, extra=None):
    """Waveforms of an ideal path whose clk delay is clk_delay(code, rise time)
    for the code of the slot in which the strobe rises."""
    slots = strobe_path.schedule(codes)
    t = np.arange(0, slots[-1].stop + strobe_path.FLUSH, STEP)
    rises = np.array(strobe_path.strobe_rises(slots)) + 30e-12
    clk_rises = []
    for rise in rises:
        slot = next((slot for slot in slots if slot.start <= rise < slot.stop), slots[0])
        clk_rises.append(rise + clk_delay(slot.code, rise - slot.start))
    clk_rises = np.array(clk_rises)
    out_rises = clk_rises - buffer
    if drop is not None:
        clk_rises = np.delete(clk_rises, drop)
    if extra is not None:
        clk_rises = np.sort(np.append(clk_rises, extra))
    strobe = 2 * pulses(t, rises) - VDD
    return t, strobe, pulses(t, out_rises), pulses(t, clk_rises), pulses(t, clk_rises + clkb_lag), slots


def linear(code, since):
    return 0.9e-9 + code * 17e-12


# ---------------------------------------------------------------------------
# Schedule and deck
# ---------------------------------------------------------------------------

def test_schedule_slots_follow_each_other():
    slots = strobe_path.schedule([0, 1, 63])
    assert [slot.code for slot in slots] == [0, 1, 63]
    assert slots[1].start == pytest.approx(slots[0].stop)
    assert slots[0].start >= strobe_path.START + strobe_path.WARM - strobe_path.PERIOD / 10
    assert slots[2].stop - slots[2].start > slots[0].stop - slots[0].start
    for slot in slots:
        periods = (slot.stop - slot.start) / strobe_path.PERIOD
        assert periods == pytest.approx(round(periods))


def test_schedule_rejects_bad_codes():
    with pytest.raises(StrobePathError):
        strobe_path.schedule([])
    with pytest.raises(StrobePathError):
        strobe_path.schedule([0, 64])
    with pytest.raises(StrobePathError):
        strobe_path.schedule([-1])


def test_code_pwl_changes_each_bit_at_the_slot_start():
    slots = strobe_path.schedule([1, 2, 3])
    fields = [float(value) for value in strobe_path.code_pwl(slots, 0, VDD).split()]
    times, levels = fields[0::2], fields[1::2]
    assert levels[0] == pytest.approx(VDD)
    assert times[1] == pytest.approx(slots[1].start)
    assert levels[2] == pytest.approx(0.0)
    assert times[3] == pytest.approx(slots[2].start)
    assert levels[4] == pytest.approx(VDD)


def test_strobe_pwl_runs_through_the_slots_and_stops_low():
    slots = strobe_path.schedule([5, 6])
    fields = [float(value) for value in strobe_path.strobe_pwl(slots, VDD).split()]
    times, levels = np.array(fields[0::2]), np.array(fields[1::2])
    assert levels[0] == 0.0 and levels[-1] == 0.0
    assert np.all(np.diff(times) > 0)
    rises = times[1:][np.diff(levels) > 0]
    assert rises.size == len(strobe_path.strobe_rises(slots))
    assert np.diff(rises) == pytest.approx(strobe_path.PERIOD)
    assert rises[-1] < slots[-1].stop


def test_deck_rejects_unknown_loads(tmp_path):
    with pytest.raises(StrobePathError):
        strobe_path.deck("h.spice", "n.spice", VDD, 50e-6, [0], "none", tmp_path / "a.dat")


def test_deck_pins_needs_the_load_pin(tmp_path, monkeypatch):
    monkeypatch.setattr(strobe_path, "PIN_LOAD", tmp_path / "missing.spice")
    with pytest.raises(StrobePathError):
        strobe_path.deck("h.spice", "n.spice", VDD, 50e-6, [0], "pins", tmp_path / "a.dat")


def test_deck_cells_carries_sixteen_slicers_and_deserializers(tmp_path):
    text = strobe_path.deck("h.spice", "n.spice", VDD, 50e-6, [0, 63], "cells", tmp_path / "a.dat")
    assert text.count(" rx_slicer\n") == 16
    assert text.count(" rx_deserializer\n") == 16


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure(waves):
    t, strobe, out, clk, clkb, slots = waves
    return strobe_path.measure(t, strobe, out, clk, clkb, VDD, slots)


def test_measure_known_answer():
    codes = [0, 1, 40, 63]
    delays = measure(path(codes, linear, clkb_lag=507e-12))
    for code, (rise, fall) in zip(codes, delays):
        assert rise == pytest.approx(linear(code, 0), abs=0.05e-12)
        assert fall == pytest.approx(linear(code, 0) + 507e-12, abs=0.05e-12)


def test_measure_pairs_by_count_when_the_delay_exceeds_a_period():
    def long(code, since):
        return 2.6e-9 + code * 2e-12
    delays = measure(path([0, 63], long, buffer=100e-12))
    assert delays[0][0] == pytest.approx(2.6e-9, abs=0.05e-12)
    assert delays[1][0] == pytest.approx(2.6e-9 + 63 * 2e-12, abs=0.05e-12)


def test_measure_skips_pulses_before_the_bias_settles():
    def settling(code, since):
        return linear(code, since) + (20e-12 if since < strobe_path.SETTLE else 0.0)
    delays = measure(path([10, 11], settling))
    assert delays[1][0] == pytest.approx(linear(11, 0), abs=0.05e-12)


def test_measure_skips_pulses_that_meet_the_next_code_step():
    def late(code, since):
        return linear(code, since) + 0.4e-12 * since / 1e-9
    slots = strobe_path.schedule([20, 21])
    delays = measure(path([20, 21], late))
    assert delays[0][0] < late(20, slots[0].stop - slots[0].start - linear(20, 0))


def test_measure_swapped_clocks_give_another_answer():
    t, strobe, out, clk, clkb, slots = path([0, 63], linear)
    rise, fall = strobe_path.measure(t, strobe, out, clkb, clk, VDD, slots)[0]
    assert rise == pytest.approx(linear(0, 0) + 500e-12, abs=0.05e-12)
    assert fall == pytest.approx(linear(0, 0) + 1000e-12, abs=0.05e-12)


def test_measure_inverted_strobe_is_caught():
    # pairing with the strobe fall takes 500 ps off every delay
    t, strobe, out, clk, clkb, slots = path([0, 63], linear)
    with pytest.raises(StrobePathError, match="outside"):
        strobe_path.measure(t, -strobe, out, clk, clkb, VDD, slots)


def test_measure_unsettled_bias_raises():
    def drifting(code, since):
        return 0.9e-9 + 2e-12 * since / 1e-9
    with pytest.raises(StrobePathError, match="moved"):
        measure(path([0, 1], drifting))


def test_measure_lost_clk_edge_raises():
    with pytest.raises(StrobePathError):
        measure(path([0, 1, 2], linear, drop=4))


def test_measure_extra_clk_edge_raises():
    with pytest.raises(StrobePathError):
        measure(path([0, 1], linear, extra=0.5e-9))


def test_measure_delay_out_of_range_raises():
    def short(code, since):
        return 0.45e-9
    with pytest.raises(StrobePathError):
        measure(path([0, 1], short, buffer=100e-12))


def test_measure_slot_too_short_raises():
    def slow(code, since):
        return 6.5e-9
    with pytest.raises(StrobePathError, match="left the line"):
        measure(path([0, 1], slow))


def test_measure_missing_clkb_raises():
    t, strobe, out, clk, clkb, slots = path([0, 1], linear)
    with pytest.raises(StrobePathError):
        strobe_path.measure(t, strobe, out, clk, np.zeros_like(clkb), VDD, slots)


def test_measure_garbled_waveform_raises():
    t, strobe, out, clk, clkb, slots = path([0, 1], linear)
    clk[100] = np.nan
    with pytest.raises(WaveformError):
        strobe_path.measure(t, strobe, out, clk, clkb, VDD, slots)
    with pytest.raises(WaveformError):
        strobe_path.measure(t[:10], strobe, out, clk, clkb, VDD, slots)


def test_timed_edges_known_answer():
    t, strobe, out, clk, clkb, slots = path([7, 8], linear, buffer=240e-12)
    edges = strobe_path.timed_edges(t, strobe, out, clk, clkb, VDD, slots)
    assert edges[1].clk == pytest.approx(linear(8, 0), abs=0.05e-12)
    assert edges[1].out == pytest.approx(linear(8, 0) - 240e-12, abs=0.05e-12)
    assert edges[1].clk_high == pytest.approx(500e-12, abs=0.05e-12)


# ---------------------------------------------------------------------------
# Idle
# ---------------------------------------------------------------------------

def gate(t, opens, closes):
    return VDD * np.any([(t > a) & (t < b) for a, b in zip(opens, closes)], axis=0)


def test_gate_window_counts_known_answer():
    t = np.arange(0, 60e-9, 5e-12)
    clk = pulses(t, [2e-9 + k * 1e-9 for k in range(16)] + [40e-9 + k * 1e-9 for k in range(8)])
    counts = strobe_path.gate_window_counts(t, clk, gate(t, [1e-9, 35e-9], [30e-9, 55e-9]), VDD)
    assert counts == [16, 8]


def test_gate_window_counts_edge_outside_raises():
    t = np.arange(0, 60e-9, 5e-12)
    clk = pulses(t, [2e-9, 3e-9, 32e-9])
    with pytest.raises(StrobePathError, match="outside"):
        strobe_path.gate_window_counts(t, clk, gate(t, [1e-9, 35e-9], [30e-9, 55e-9]), VDD)


def test_gate_window_counts_gate_never_opens_raises():
    t = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(StrobePathError):
        strobe_path.gate_window_counts(t, pulses(t, [2e-9]), np.zeros_like(t), VDD)


def wake_waves(delay, lost=0):
    t = np.arange(0, 70e-9, 2e-12)
    rises = np.arange(1e-9, 50e-9, 1e-9) + 30e-12
    after = rises[rises > 10e-9][lost:]
    clk = pulses(t, [rise + delay(rise - 10e-9) for rise in after])
    return t, 2 * pulses(t, rises) - VDD, clk


def test_wake_time_known_answer_in_both_directions():
    for sign in (1, -1):
        t, strobe, clk = wake_waves(lambda since: 4e-9 + sign * 30e-12 * np.exp(-since / 5e-9))
        wake, delays = strobe_path.wake_time(t, strobe, clk, VDD, 10e-9)
        # 30 ps exp(-t/5 ns) falls to 2 ps at 13.5 ns, and the next rise is at 14.03 ns
        assert wake == pytest.approx(14.03e-9, abs=1e-12)
        assert delays[-1] == pytest.approx(4e-9, abs=0.1e-12)


def test_wake_time_pairs_past_a_pulse_lost_at_the_release():
    t, strobe, clk = wake_waves(lambda since: 4e-9 + 30e-12 * np.exp(-since / 5e-9), lost=1)
    wake, delays = strobe_path.wake_time(t, strobe, clk, VDD, 10e-9)
    assert wake == pytest.approx(14.03e-9, abs=1e-12)
    assert np.all(delays < 4.1e-9)


def test_wake_time_leaves_out_the_stop():
    def stopping(since):
        return 4e-9 + 30e-12 * np.exp(-since / 5e-9) + (20e-12 if since > 36e-9 else 0.0)
    t, strobe, clk = wake_waves(stopping)
    wake, delays = strobe_path.wake_time(t, strobe, clk, VDD, 10e-9)
    assert wake == pytest.approx(14.03e-9, abs=1e-12)


def test_wake_time_unsettled_raises():
    t, strobe, clk = wake_waves(lambda since: 4e-9 + 1e-12 * since / 1e-9)
    with pytest.raises(StrobePathError, match="settled"):
        strobe_path.wake_time(t, strobe, clk, VDD, 10e-9)


def test_wake_time_run_cut_short_raises():
    t, strobe, clk = wake_waves(lambda since: 4e-9)
    keep = t < 50e-9
    with pytest.raises(StrobePathError):
        strobe_path.wake_time(t[keep], strobe[keep], clk[keep], VDD, 10e-9)


# ---------------------------------------------------------------------------
# Load counts and composition
# ---------------------------------------------------------------------------

def test_load_count_follows_the_bit_map():
    assert strobe_path.load_count(1, 1) == 1
    assert strobe_path.load_count(3, 1) == 0
    assert strobe_path.load_count(3, 2) == 1
    assert strobe_path.load_count(6, 2) == 1
    assert strobe_path.load_count(7, 2) == 0
    assert strobe_path.load_count(14, 4) == 1
    assert strobe_path.load_count(15, 7) == 0
    assert strobe_path.load_count(1, 63) == 8
    assert strobe_path.load_count(16, 63) == 7
    assert strobe_path.load_count(9, 8 + 32) == 5
    with pytest.raises(StrobePathError):
        strobe_path.load_count(17, 0)


def cell_delay(cell, count, rising):
    """Per-cell delays that differ by cell, load count and edge."""
    base = 150e-12 if rising else 160e-12
    return base + cell * 1e-12 + count * (7e-12 + 0.3e-12 * cell) + 0.4e-12 * count ** 2


def separable(codes, fixed=900e-12, rising=True):
    delays = np.array([[cell_delay(cell, strobe_path.load_count(cell, code), rising)
                        for cell in range(1, 17)] for code in codes])
    return delays, fixed + delays.sum(axis=1)


def test_compose_known_answer_at_every_code():
    codes = list(strobe_path.BASIS)
    for rising in (True, False):
        delays, totals = separable(codes, rising=rising)
        _, truth = separable(range(64), rising=rising)
        composed = strobe_path.compose(codes, delays, totals, range(64))
        assert composed == pytest.approx(truth, abs=1e-16)


def test_compose_fixed_part_is_the_mean():
    codes = list(strobe_path.BASIS)
    delays, totals = separable(codes)
    totals = totals + np.where(np.array(codes) == 0, len(codes) * 1e-12, 0.0)
    _, truth = separable([5])
    assert strobe_path.compose(codes, delays, totals, [5])[0] == pytest.approx(truth[0] + 1e-12)


def test_compose_unmeasured_load_count_raises():
    codes = [code for code in strobe_path.BASIS if code != 63]
    delays, totals = separable(codes)
    with pytest.raises(StrobePathError, match="load count"):
        strobe_path.compose(codes, delays, totals, [63])
    codes = [code for code in strobe_path.BASIS if code != 0]
    delays, totals = separable(codes)
    with pytest.raises(StrobePathError, match=r"\(3, 0\)"):
        strobe_path.compose(codes, delays, totals, [1])


def test_compose_garbled_input_raises():
    codes = list(strobe_path.BASIS)
    delays, totals = separable(codes)
    with pytest.raises(StrobePathError):
        strobe_path.compose(codes, delays[:, :15], totals, [1])
    with pytest.raises(StrobePathError):
        strobe_path.compose(codes, delays, totals[:-1], [1])
    delays[3, 4] = np.nan
    with pytest.raises(StrobePathError):
        strobe_path.compose(codes, delays, totals, [1])


WITH_CHECK = sorted(set(strobe_path.BASIS) | set(strobe_path.CHECK))


def test_basis_measures_every_cell_at_every_load_count():
    seen = {(cell, strobe_path.load_count(cell, code))
            for code in strobe_path.BASIS for cell in range(1, 17)}
    wanted = {(cell, strobe_path.load_count(cell, code))
              for code in range(64) for cell in range(1, 17)}
    assert seen == wanted
    assert not set(strobe_path.CHECK) & set(strobe_path.BASIS)
    assert strobe_path.REFERENCE in strobe_path.CHECK


def test_composition_error_finds_a_code_off_the_sum():
    codes = WITH_CHECK
    delays, totals = separable(codes)
    assert strobe_path.composition_error(codes, delays, totals) == pytest.approx(0, abs=1e-18)
    for code, other in ((19, 32), (32, 19)):
        bent = totals + np.where(np.array(codes) == code, 3e-12, 0.0)
        assert strobe_path.composition_error(codes, delays, bent) == pytest.approx(3e-12)
        bent = totals + np.where(np.array(codes) == other, -3e-12, 0.0)
        assert strobe_path.composition_error(codes, delays, bent) == pytest.approx(3e-12)


def test_composition_error_needs_the_check_runs():
    codes = [code for code in WITH_CHECK if code != 19]
    delays, totals = separable(codes)
    with pytest.raises(StrobePathError):
        strobe_path.composition_error(codes, delays, totals)


def static_set(codes=tuple(WITH_CHECK)):
    rise, clk = separable(codes, 900e-12, True)
    fall, clkb = separable(codes, 1400e-12, False)
    return {code: strobe_path.StaticEdge(rise[index], fall[index], clk[index], clkb[index],
                                         clkb[index] - 15e-12, 0.0, 0.0)
            for index, code in enumerate(codes)}


def test_compose_static_takes_clk_from_rise_and_clkb_from_fall():
    series, error = strobe_path.compose_static(static_set())
    _, clk = separable(range(64), 900e-12, True)
    _, clkb = separable(range(64), 1400e-12, False)
    assert series["clk"] == pytest.approx(clk, abs=1e-16)
    assert series["clkb"] == pytest.approx(clkb, abs=1e-16)
    assert series["clk_fall"] == pytest.approx(clkb - 15e-12, abs=1e-16)
    assert error == pytest.approx(0, abs=1e-18)


def test_compose_static_error_takes_the_worse_edge():
    for field in ("clk", "clkb"):
        static = static_set()
        static[32] = static[32]._replace(**{field: getattr(static[32], field) + 4e-12})
        assert strobe_path.compose_static(static)[1] == pytest.approx(4e-12)


def test_shift_to_moves_each_series_to_its_reference():
    series = {"clk": np.arange(64) * 1e-12, "clkb": np.arange(64) * 2e-12,
              "clk_fall": np.zeros(64)}
    reference = strobe_path.StaticEdge(None, None, 100e-12, 300e-12, 250e-12, 0.0, 0.0)
    shifted = strobe_path.shift_to(series, reference)
    assert shifted["clk"][32] == pytest.approx(100e-12)
    assert shifted["clk"][0] == pytest.approx(68e-12)
    assert shifted["clkb"][32] == pytest.approx(300e-12)
    assert shifted["clkb"][63] == pytest.approx(362e-12)
    assert shifted["clk_fall"][5] == pytest.approx(250e-12)


# ---------------------------------------------------------------------------
# Static edges
# ---------------------------------------------------------------------------

def levels(t, highs, edge=30e-12, vdd=VDD):
    """High between each (start, stop) pair, with the middle of each edge there."""
    v = np.zeros_like(t)
    for start, stop in highs:
        v += vdd * (np.clip((t - start) / edge + 0.5, 0, 1) - np.clip((t - stop) / edge + 0.5, 0, 1))
    return v


RISE_CELLS = np.array([190e-12 + 3e-12 * cell for cell in range(16)])
FALL_CELLS = np.array([230e-12 - 2e-12 * cell for cell in range(16)])


def static_path(pulses=2, swap=None, flat=None, lose_clk=False):
    """Ideal path from a static start with the cell delays above, a 120 ps
    head, 60 ps from n16 to out and 150 ps from out to clk."""
    t = np.arange(0, 8e-9, STEP)
    rises = strobe_path.STATIC_START + 30e-12 + np.arange(pulses) * strobe_path.PERIOD
    strobe = 2 * levels(t, [(rise, rise + 500e-12) for rise in rises]) - VDD
    rise_times = rises[:, None] + 120e-12 + np.concatenate([[0], np.cumsum(RISE_CELLS)])
    fall_times = rises[:, None] + 620e-12 + np.concatenate([[0], np.cumsum(FALL_CELLS)])
    nodes = []
    for index in range(17):
        v = levels(t, zip(rise_times[:, index], fall_times[:, index]))
        nodes.append(VDD - v if index % 2 else v)
    if swap is not None:
        nodes[swap] = VDD - nodes[swap]
    if flat is not None:
        nodes[flat] = np.zeros_like(t)
    out_rise, out_fall = rise_times[:, -1] + 60e-12, fall_times[:, -1] + 60e-12
    out = levels(t, zip(out_rise, out_fall))
    clk_highs = list(zip(out_rise + 150e-12, out_fall + 140e-12))
    if lose_clk:
        clk_highs = clk_highs[1:]
    clk = levels(t, clk_highs)
    clkb = levels(t, zip(out_fall + 155e-12, out_fall + 455e-12))
    return t, strobe, nodes, out, clk, clkb


def test_static_edges_known_answer():
    edge = strobe_path.static_edges(*static_path(), VDD, 1)
    assert edge.rise_cells == pytest.approx(RISE_CELLS, abs=0.05e-12)
    assert edge.fall_cells == pytest.approx(FALL_CELLS, abs=0.05e-12)
    assert edge.clk == pytest.approx(120e-12 + RISE_CELLS.sum() + 210e-12, abs=0.1e-12)
    assert edge.clkb == pytest.approx(620e-12 + FALL_CELLS.sum() + 215e-12, abs=0.1e-12)
    assert edge.clk_fall == pytest.approx(620e-12 + FALL_CELLS.sum() + 200e-12, abs=0.1e-12)
    assert edge.out == pytest.approx(120e-12 + RISE_CELLS.sum() + 60e-12, abs=0.1e-12)


def test_static_edges_second_pulse_and_drift():
    edge = strobe_path.static_edges(*static_path(), VDD, 2, drift_limit=0.5e-12)
    assert edge.clk == pytest.approx(120e-12 + RISE_CELLS.sum() + 210e-12, abs=0.1e-12)
    assert edge.drift == pytest.approx(0, abs=0.1e-12)


def test_static_edges_swapped_node_raises():
    for index in (0, 5, 16):
        with pytest.raises(StrobePathError, match="swapped"):
            strobe_path.static_edges(*static_path(swap=index), VDD, 1)


def test_static_edges_missing_cell_crossing_raises():
    with pytest.raises(StrobePathError, match="n8 does not rise"):
        strobe_path.static_edges(*static_path(flat=8), VDD, 1)


def test_static_edges_lost_clk_edge_raises():
    with pytest.raises(StrobePathError):
        strobe_path.static_edges(*static_path(lose_clk=True), VDD, 2)


def test_static_edges_missing_pulse_or_node_raises():
    t, strobe, nodes, out, clk, clkb = static_path(pulses=1)
    with pytest.raises(StrobePathError):
        strobe_path.static_edges(t, strobe, nodes, out, clk, clkb, VDD, 2)
    with pytest.raises(StrobePathError):
        strobe_path.static_edges(t, strobe, nodes[:16], out, clk, clkb, VDD, 1)


def test_static_deck_sets_each_code_before_its_transient(tmp_path):
    text = strobe_path.static_deck("h.spice", "n.spice", VDD, 50e-6, [5, 32], [4e-9, 5e-9],
                                   "light", "cells")
    lines = text.splitlines()
    tran = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(tran) == 2
    assert f"alter vcode0 dc = {VDD}" in lines[tran[0] - 6:tran[0]]
    assert "alter vcode0 dc = 0.0" in lines[tran[1] - 6:tran[1]]
    assert f"alter vcode5 dc = {VDD}" in lines[tran[1] - 6:tran[1]]
    assert "wrdata cells_32.dat" in text and "v(xstrobe.n16)" in text
    assert " rx_slicer\n" not in text
    with pytest.raises(StrobePathError):
        strobe_path.static_deck("h.spice", "n.spice", VDD, 50e-6, [5], [4e-9], "none", "cells")


def test_anchor_edge_adds_the_buffer_load_offset():
    warmed = strobe_path.StaticEdge(None, None, 1400e-12, 1900e-12, 1890e-12, 1200e-12, 0.2e-12)
    light = strobe_path.BufferEdge(150e-12, 660e-12, 640e-12)
    loaded = strobe_path.BufferEdge(170e-12, 690e-12, 655e-12)
    anchor = strobe_path.anchor_edge(warmed, light, loaded)
    assert anchor.clk == pytest.approx(1420e-12)
    assert anchor.clkb == pytest.approx(1930e-12)
    assert anchor.clk_fall == pytest.approx(1905e-12)
    assert anchor.out == pytest.approx(1200e-12)
    assert anchor.drift == pytest.approx(0.2e-12)
    swapped = strobe_path.anchor_edge(warmed, loaded, light)
    assert swapped.clk == pytest.approx(1380e-12)


# ---------------------------------------------------------------------------
# Clock buffer under its loads
# ---------------------------------------------------------------------------

def buffer_wave(edge=30e-12, lose_clk=False, extra_clk=False, swap=False):
    """Ideal buffer fed at 1 GHz: clk rises 150 ps after out rises and falls
    140 ps after it falls, clkb rises 165 ps after out falls."""
    t = np.arange(0, strobe_path.buffer_stop(), STEP)
    rises = strobe_path.BUFFER_START + 20e-12 + np.arange(3) * strobe_path.PERIOD
    out = levels(t, [(rise, rise + 500e-12) for rise in rises], edge)
    clk_highs = [(rise + 150e-12, rise + 640e-12) for rise in rises]
    if lose_clk:
        clk_highs = clk_highs[1:]
    if extra_clk:
        clk_highs = [(0.1e-9, 0.3e-9)] + clk_highs
    clk = levels(t, clk_highs, edge)
    clkb = levels(t, [(rise + 665e-12, rise + 1150e-12) for rise in rises], edge)
    if swap:
        clk, clkb = clkb, clk
    return t, out, clk, clkb


def test_buffer_edges_known_answer():
    edge = strobe_path.buffer_edges(*buffer_wave(), VDD)
    assert edge.clk == pytest.approx(150e-12, abs=0.05e-12)
    assert edge.clkb == pytest.approx(665e-12, abs=0.05e-12)
    assert edge.clk_fall == pytest.approx(640e-12, abs=0.05e-12)


def test_buffer_edges_swapped_clocks_raise():
    with pytest.raises(StrobePathError, match="clk rise"):
        strobe_path.buffer_edges(*buffer_wave(swap=True), VDD)


def test_buffer_edges_lost_or_extra_clk_edge_raises():
    with pytest.raises(StrobePathError, match="clk rise"):
        strobe_path.buffer_edges(*buffer_wave(lose_clk=True), VDD)
    with pytest.raises(StrobePathError, match="lost or added"):
        strobe_path.buffer_edges(*buffer_wave(extra_clk=True), VDD)


def test_buffer_edges_missing_pulse_raises():
    t, out, clk, clkb = buffer_wave()
    with pytest.raises(StrobePathError):
        strobe_path.buffer_edges(t, out, clk, clkb, VDD, 2)
    with pytest.raises(StrobePathError):
        strobe_path.buffer_edges(t, out, np.zeros_like(t), clkb, VDD)


def test_buffer_deck_feeds_the_buffer_alone():
    text = strobe_path.buffer_deck("h.spice", "n.spice", VDD, "cells", "compare_cells")
    assert "rx_strobe" not in text
    assert "xbuffer out gate reset clk clkb clk4 vdd 0 rx_clock_buffer" in text
    assert text.count(" rx_slicer\n") == 16
    assert "rline line_source out 100" in text
    assert "wrdata compare_cells.dat v(out) v(clk) v(clkb)" in text
    with pytest.raises(StrobePathError):
        strobe_path.buffer_deck("h.spice", "n.spice", VDD, "none", "compare")


def test_direct_error_takes_the_worst_code_and_edge():
    static = static_set(range(64))
    series, _ = strobe_path.compose_static(static_set())
    assert strobe_path.direct_error(static, series) == pytest.approx(0, abs=1e-18)
    for field, code in (("clk", 19), ("clkb", 44)):
        bent = dict(static)
        bent[code] = bent[code]._replace(**{field: getattr(bent[code], field) - 6e-12})
        assert strobe_path.direct_error(bent, series) == pytest.approx(6e-12)


def test_stepped_sweep_measures_the_stepped_run(monkeypatch):
    *wave, slots = path([0, 63], linear)
    monkeypatch.setattr(strobe_path, "run", lambda *args, **kwargs: (slots, tuple(wave)))
    delays = strobe_path.stepped_sweep("h.spice", "n.spice", VDD, 50e-6, ".", [0, 63], "light")
    assert [clk for clk, _ in delays] == pytest.approx([linear(0, 0), linear(63, 0)], abs=0.1e-12)


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

def fake_runs(monkeypatch, warm_shift=-4e-12):
    """Static runs from the separable cells, a warmed REFERENCE that is
    warm_shift early, and a buffer that the pins slow by 10 ps on clk and
    12 ps on clkb. Returns the runs asked for, as (prefix, codes, stops)."""
    asked = []
    truth = static_set(range(64))

    def static_runs(header, netlist, vdd, iref, workdir, codes, stops, loads, prefix,
                    edge=1, drift_limit=None, step=None):
        asked.append((prefix, list(codes), list(stops)))
        if edge > 1:
            return {code: truth[code]._replace(clk=truth[code].clk + warm_shift,
                                               clkb=truth[code].clkb + warm_shift,
                                               drift=0.1e-12) for code in codes}
        return {code: truth[code] for code in codes}

    def buffer_runs(header, netlist, vdd, workdir, loads, name):
        asked.append((name, list(loads), []))
        edges = {"light": strobe_path.BufferEdge(150e-12, 660e-12, 640e-12),
                 "pins": strobe_path.BufferEdge(160e-12, 672e-12, 650e-12)}
        return {load: edges[load] for load in loads}

    monkeypatch.setattr(strobe_path, "static_runs", static_runs)
    monkeypatch.setattr(strobe_path, "read_static",
                        lambda workdir, prefix, code, vdd, edge=1, drift_limit=None: truth[code])
    monkeypatch.setattr(strobe_path, "buffer_runs", buffer_runs)
    return asked, truth


def test_path_sweep_known_answer_with_anchor(monkeypatch):
    asked, truth = fake_runs(monkeypatch)
    result = strobe_path.path_sweep("h.spice", "n.spice", VDD, 50e-6, ".")
    clk = np.array([truth[code].clk for code in range(64)])
    clkb = np.array([truth[code].clkb for code in range(64)])
    assert result.clk == pytest.approx(clk - 4e-12 + 10e-12, abs=1e-16)
    assert result.clkb == pytest.approx(clkb - 4e-12 + 12e-12, abs=1e-16)
    assert result.composition_error == pytest.approx(0, abs=1e-18)
    assert result.warmed.clk - result.static[32].clk == pytest.approx(-4e-12)
    assert result.anchor.drift == pytest.approx(0.1e-12)

    # the warm run comes first, and the static runs repeat REFERENCE on
    # their own time step for the composition
    prefixes = [prefix for prefix, _, _ in asked]
    assert prefixes == ["strobe_path_warm", "strobe_path_cells", "strobe_path_buffer"]
    cells = asked[1]
    assert sorted(cells[1]) == sorted(set(strobe_path.BASIS) | set(strobe_path.CHECK))
    assert asked[2][1] == ["light", "pins"]


def test_composition_takes_reference_from_the_static_step(monkeypatch):
    # the warm run's third pulse reads 4 ps late, as a finer step would put it
    asked, truth = fake_runs(monkeypatch)
    monkeypatch.setattr(strobe_path, "read_static",
                        lambda workdir, prefix, code, vdd, edge=1, drift_limit=None:
                        truth[code]._replace(clk=truth[code].clk + 4e-12,
                                             clkb=truth[code].clkb + 4e-12))
    result = strobe_path.path_sweep("h.spice", "n.spice", VDD, 50e-6, ".")
    assert result.composition_error == pytest.approx(0, abs=1e-18)
    assert result.static[32].clk == pytest.approx(truth[32].clk + 4e-12)


def test_path_sweep_stops_after_every_clkb_rise(monkeypatch):
    asked, truth = fake_runs(monkeypatch)
    strobe_path.path_sweep("h.spice", "n.spice", VDD, 50e-6, ".")
    _, codes, stops = asked[1]
    for code, stop in zip(codes, stops):
        assert stop > strobe_path.STATIC_START + (strobe_path.STATIC_EDGE - 1) * strobe_path.PERIOD \
            + truth[code].clkb


def test_path_sweep_sample_runs_no_anchor(monkeypatch):
    asked, truth = fake_runs(monkeypatch)
    result = strobe_path.path_sweep("h.spice", "n.spice", VDD, 50e-6, ".", anchor=False)
    assert [prefix for prefix, _, _ in asked] == ["strobe_path_reference", "strobe_path_cells"]
    assert result.anchor is None and result.warmed is None and result.buffers == {}
    assert result.clk == pytest.approx([truth[code].clk for code in range(64)], abs=1e-16)
