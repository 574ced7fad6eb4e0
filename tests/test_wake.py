# ---------------------------------------------------------------------------
# test_wake.py    bias wake against a never-parked copy, warm-up drift
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import model_blocks as mb  # noqa: E402
from alnstrobe import strobe_path, timestep  # noqa: E402

VDD = 1.2
STEP = 1e-12
PS = 1e-12
RELEASE = mb.WAKE_RELEASE


def pulses(t, rises, high=500e-12, edge=40e-12):
    """Trapezoids whose rises cross mid-swing at `rises`."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - rise - high) / edge + 0.5, 0, 1)
    return VDD * v


def pair(count=30, delay=3.5e-9, drift=None, clk_offset=None, clkb_offset=None, lost=0,
         skew=500e-12):
    """Strobe from RELEASE at 1 GHz, with the awake copy's clk delay
    delay + drift[k] and the parked copy's clk and clkb rises offset from
    the awake copy's. The parked copy loses its first `lost` edges."""
    sources = RELEASE + 1e-9 * np.arange(count)
    delays = delay + (np.zeros(count) if drift is None else np.asarray(drift))
    awake = sources + delays
    clk_offset = np.zeros(count) if clk_offset is None else np.asarray(clk_offset)
    clkb_offset = np.zeros(count) if clkb_offset is None else np.asarray(clkb_offset)
    t = np.arange(0, awake[-1] + 1.5e-9, STEP)
    strobe = 2 * pulses(t, sources) - VDD
    clocks = {"clk_awake": pulses(t, awake),
              "clkb_awake": pulses(t, awake + skew),
              "clk_parked": pulses(t, (awake + clk_offset)[lost:]),
              "clkb_parked": pulses(t, (awake + skew + clkb_offset)[lost:])}
    return t, strobe, clocks, awake


def expected_wake(awake, offsets, tolerance=mb.WAKE_TOLERANCE):
    off = np.nonzero(np.abs(offsets) > tolerance)[0]
    return awake[off[-1] + 1] - RELEASE


# ---------------------------------------------------------------------------
# Edge-by-edge wake
# ---------------------------------------------------------------------------

def test_wake_known_answer():
    offsets = 40 * PS * np.exp(-np.arange(30) / 3.0)
    t, strobe, clocks, awake = pair(clk_offset=offsets, clkb_offset=offsets / 2)
    wake, sources, delays = mb.wake_time(t, strobe, clocks, VDD, RELEASE)
    # 40 exp(-k/3) falls to 2 ps after edge 8, so edge 9 is the first good one
    assert wake == pytest.approx(awake[9] - RELEASE, abs=0.5 * PS)
    assert wake == pytest.approx(expected_wake(awake, offsets), abs=0.5 * PS)
    assert sources[0] == pytest.approx(RELEASE, abs=0.5 * PS)
    assert delays == pytest.approx(np.full(30, 3.5e-9), abs=0.5 * PS)


def test_wake_takes_the_worse_of_clk_and_clkb_in_either_order():
    late = 40 * PS * np.exp(-np.arange(30) / 6.0)
    early = 40 * PS * np.exp(-np.arange(30) / 3.0)
    answers = []
    for clk, clkb in ((late, early), (early, late)):
        t, strobe, clocks, awake = pair(clk_offset=clk, clkb_offset=-clkb)
        answers.append(mb.wake_time(t, strobe, clocks, VDD, RELEASE)[0])
    assert answers[0] == pytest.approx(answers[1], abs=0.5 * PS)
    assert answers[0] == pytest.approx(expected_wake(awake, late), abs=0.5 * PS)


def test_wake_counts_an_early_parked_edge_as_off():
    offsets = -40 * PS * np.exp(-np.arange(30) / 3.0)
    t, strobe, clocks, awake = pair(clk_offset=offsets)
    wake = mb.wake_time(t, strobe, clocks, VDD, RELEASE)[0]
    assert wake == pytest.approx(awake[9] - RELEASE, abs=0.5 * PS)


def test_wake_passes_edges_lost_at_the_release():
    t, strobe, clocks, awake = pair(lost=3)
    wake = mb.wake_time(t, strobe, clocks, VDD, RELEASE)[0]
    assert wake == pytest.approx(awake[3] - RELEASE, abs=0.5 * PS)


def test_common_drift_cancels():
    drift = -16 * PS * np.exp(-np.arange(30) / 10.0)
    t, strobe, clocks, awake = pair(drift=drift)
    wake, _, delays = mb.wake_time(t, strobe, clocks, VDD, RELEASE)
    assert wake == pytest.approx(awake[0] - RELEASE, abs=0.5 * PS)
    assert delays - 3.5e-9 == pytest.approx(drift, abs=0.5 * PS)


def test_parked_copy_still_off_at_the_end_fails():
    offsets = 3 * PS * np.ones(30)
    offsets[:-mb.WAKE_TAIL] = 0
    t, strobe, clocks, _ = pair(clk_offset=offsets)
    with pytest.raises(mb.BlockError, match="still 3.0 ps"):
        mb.wake_time(t, strobe, clocks, VDD, RELEASE)


def test_parked_copy_without_edges_fails():
    t, strobe, clocks, _ = pair(lost=30)
    with pytest.raises(mb.BlockError, match="still"):
        mb.wake_time(t, strobe, clocks, VDD, RELEASE)


def test_run_with_too_few_edges_fails():
    t, strobe, clocks, _ = pair(count=mb.WAKE_TAIL - 1)
    with pytest.raises(mb.BlockError, match="at least"):
        mb.wake_time(t, strobe, clocks, VDD, RELEASE)


def test_lost_awake_edge_fails():
    t, strobe, clocks, awake = pair()
    clocks["clk_awake"] = pulses(t, np.delete(awake, 12))
    with pytest.raises(mb.BlockError, match="lost or added"):
        mb.wake_time(t, strobe, clocks, VDD, RELEASE)


def test_flat_or_missing_waveforms_fail():
    t, strobe, clocks, _ = pair()
    flat = dict(clocks, clk_awake=np.zeros_like(t))
    with pytest.raises(mb.BlockError, match="rises 0 times"):
        mb.wake_time(t, strobe, flat, VDD, RELEASE)
    with pytest.raises(KeyError):
        mb.wake_time(t, strobe, {"clk_awake": clocks["clk_awake"]}, VDD, RELEASE)


def test_awake_delay_out_of_range_fails():
    t, strobe, clocks, _ = pair(delay=0.2e-9)
    with pytest.raises(mb.BlockError, match="lies outside"):
        mb.wake_time(t, strobe, clocks, VDD, RELEASE)


# ---------------------------------------------------------------------------
# Warm-up drift
# ---------------------------------------------------------------------------

def test_drift_known_answer():
    sources = RELEASE + 1e-9 * np.arange(30)
    delays = 3.5e-9 - 16 * PS * np.exp(-np.arange(30) / 10.0)
    times, drift = mb.warmup_drift(sources, delays, RELEASE, warm=24e-9)
    assert times == pytest.approx(1e-9 * np.arange(25))
    assert drift[-1] == 0
    assert drift[0] == pytest.approx(-16 * PS * (1 - np.exp(-2.4)), abs=1e-3 * PS)
    assert drift[10] == pytest.approx(-16 * PS * (np.exp(-1) - np.exp(-2.4)), abs=1e-3 * PS)


def test_drift_keeps_its_sign():
    sources = RELEASE + 1e-9 * np.arange(30)
    slow = mb.warmup_drift(sources, 3.5e-9 + 5 * PS * np.exp(-np.arange(30) / 10.0), RELEASE)[1]
    fast = mb.warmup_drift(sources, 3.5e-9 - 5 * PS * np.exp(-np.arange(30) / 10.0), RELEASE)[1]
    assert slow[0] > 0 > fast[0]


def test_drift_of_a_run_short_of_the_anchor_warm_fails():
    sources = RELEASE + 1e-9 * np.arange(20)
    with pytest.raises(mb.BlockError, match="no edge 24 ns"):
        mb.warmup_drift(sources, np.full(20, 3.5e-9), RELEASE)
    with pytest.raises(mb.BlockError, match="strobe rises"):
        mb.warmup_drift(sources, np.full(19, 3.5e-9), RELEASE)


# ---------------------------------------------------------------------------
# Deck and runs
# ---------------------------------------------------------------------------

def test_pair_deck_parks_one_copy_only(tmp_path):
    run = mb.bench.Run("header.spice", "cells.spice", tmp_path, VDD, 50e-6, False)
    text = mb.wake_pair_deck(run, "wake.dat", 22e-9)
    assert text.count("rx_strobe") == 2 and text.count("rx_clock_buffer") == 2
    assert re.search(r"^vpark_awake park_awake 0 0$", text, re.M)
    assert re.search(r"^vpark_parked park_parked 0 pwl\(0 1.2 1.0000e-09 1.2 1.0500e-09 0\)$",
                     text, re.M)
    assert "pulse(0 1.2 1.0000e-09 60p 60p 4.4000e-10 1.0000e-09)" in text
    assert "\n".join(timestep.TIMING.lines(22e-9)) in text
    for name in mb.WAKE_SAVED:
        assert name in text


def fake_runs(monkeypatch, tmp_path, waves_by_stop):
    """run_wake on stand-in runs, each chosen by its deck's stop time; a stop
    with no waves gives a parked copy that never rises."""
    stops = []

    def ngspice(deck, name):
        line = re.search(r"^tran (\S+) (\S+)", Path(deck).read_text(), re.M)
        stops.append(float(line.group(2)))

    def read(data, names):
        waves = waves_by_stop.get(round(stops[-1] * 1e9))
        t, strobe, clocks, _ = waves if waves else pair(lost=30)
        return {"time": t, "v(inp_awake)": strobe / 2, "v(inn_awake)": -strobe / 2,
                **{f"v({name})": wave for name, wave in clocks.items()}}

    monkeypatch.setattr(mb.bench, "ngspice", ngspice)
    monkeypatch.setattr(mb, "read_wrdata", read)
    return mb.bench.Run("header.spice", "cells.spice", tmp_path, VDD, 50e-6, False), stops


def test_first_run_times_the_wake(monkeypatch, tmp_path):
    offsets = 40 * PS * np.exp(-np.arange(20) / 3.0)
    waves = pair(count=20, clk_offset=offsets, drift=-16 * PS * np.exp(-np.arange(20) / 10.0))
    run, stops = fake_runs(monkeypatch, tmp_path, {round(mb.WAKE_STOP * 1e9): waves})
    wake, measured = mb.run_wake(run, tmp_path)
    assert measured and stops == [pytest.approx(mb.WAKE_STOP)]
    assert wake == pytest.approx(waves[3][9] - RELEASE, abs=0.5 * PS)


def test_longer_run_times_a_late_wake(monkeypatch, tmp_path):
    offsets = 40 * PS * np.exp(-np.arange(70) / 12.0)
    waves = pair(count=70, clk_offset=offsets)
    run, stops = fake_runs(monkeypatch, tmp_path, {round(mb.WAKE_LONG_STOP * 1e9): waves})
    wake, measured = mb.run_wake(run, tmp_path)
    assert measured and stops == [pytest.approx(mb.WAKE_STOP), pytest.approx(mb.WAKE_LONG_STOP)]
    assert wake == pytest.approx(expected_wake(waves[3], offsets), abs=0.5 * PS)
    assert wake > 30e-9


def test_wake_beyond_the_longer_run_is_a_lower_bound(monkeypatch, tmp_path):
    run, _ = fake_runs(monkeypatch, tmp_path, {})
    wake, measured = mb.run_wake(run, tmp_path)
    assert not measured
    assert wake == pytest.approx(mb.WAKE_LONG_STOP - RELEASE)
    assert wake > mb.BIAS_WAKE_ALLOWANCE


def test_first_run_times_its_window_at_the_slow_bound():
    bound = strobe_path.STATIC_BOUND + strobe_path.STATIC_BOUND_PER_CODE * mb.WAKE_CODE
    assert mb.WAKE_STOP == pytest.approx(RELEASE + mb.WAKE_WINDOW + bound)
    assert mb.WAKE_WINDOW > mb.WAKE_TAIL * mb.WAKE_PERIOD


def test_longer_run_can_show_a_wake_at_the_allowance():
    # the wake ends at a clk rise, and the tail's clk rises follow it
    tail = mb.WAKE_TAIL * mb.WAKE_PERIOD
    assert mb.WAKE_LONG_STOP > RELEASE + mb.BIAS_WAKE_ALLOWANCE + tail
    assert mb.WAKE_LONG_STOP - RELEASE > mb.BIAS_WAKE_ALLOWANCE


# ---------------------------------------------------------------------------
# Anchor drift
# ---------------------------------------------------------------------------

def write_anchor(path, drift, delay=3.2e-9, lost=None):
    """wrdata file of an anchor run: strobe from STATIC_START at 1 GHz for
    26 pulses, clk rises delay + drift[k] after each."""
    t = np.arange(0, 32e-9, 2 * STEP)
    sources = strobe_path.STATIC_START + 1e-9 * np.arange(26)
    rises = sources + delay + np.asarray(drift)
    if lost is not None:
        rises = np.delete(rises, lost)
    strobe = 2 * pulses(t, sources) - VDD
    clk = pulses(t, rises)
    rows = np.column_stack([t, strobe / 2, -strobe / 2, clk])
    text = "time v(inp) v(inn) v(clk)\n" + "\n".join(" ".join(f"{x:.9e}" for x in row)
                                                     for row in rows)
    path.write_text(text + "\n")
    return sources


def test_anchor_drift_known_answer(tmp_path):
    drift = -12 * PS * np.exp(-np.arange(26) / 8.0)
    write_anchor(tmp_path / "strobe_path_warm_32.dat", drift)
    times, delays = mb.anchor_drift(tmp_path, VDD)
    assert times == pytest.approx(1e-9 * np.arange(25), abs=0.5 * PS)
    assert delays == pytest.approx(drift[:25] - drift[24], abs=0.5 * PS)
    assert delays[0] < -9 * PS and delays[-1] == 0


def test_anchor_drift_missing_or_garbled_fails(tmp_path):
    with pytest.raises(mb.WaveformError, match="cannot read"):
        mb.anchor_drift(tmp_path, VDD)
    write_anchor(tmp_path / "strobe_path_warm_32.dat", np.zeros(26), lost=10)
    with pytest.raises(mb.BlockError, match="lost or added"):
        mb.anchor_drift(tmp_path, VDD)
    (tmp_path / "strobe_path_warm_32.dat").write_text("time v(inp) v(inn)\n0 0 0\n1 0 0\n")
    with pytest.raises(mb.WaveformError, match="v\\(clk\\)"):
        mb.anchor_drift(tmp_path, VDD)
