# ---------------------------------------------------------------------------
# test_delay_measure.py    strobe-path delay figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import delay_measure  # noqa: E402
from alnstrobe.delay_measure import DelayMeasureError  # noqa: E402

STEP = 1e-12


def clock(t, start, high=0.5e-9, period=1e-9, edge=50e-12, vdd=1.2):
    """Trapezoid clock, static low before `start`, with linear edges."""
    phase = np.where(t >= start, (t - start) % period, -1.0)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return np.where(phase < 0, 0.0, vdd * (rising - falling))


@pytest.fixture
def time():
    return np.arange(0, 9e-9, STEP)


# ---------------------------------------------------------------------------
# Edge delay
# ---------------------------------------------------------------------------

def test_edge_delay_known_answer(time):
    v_in = clock(time, 0.2e-9)
    v_out = clock(time, 0.2e-9 + 3.217e-9)
    delay = delay_measure.edge_delay(time, v_in, v_out, 0.6, 0.6, 2)
    assert delay == pytest.approx(3.217e-9, abs=0.1e-12)


def test_edge_delay_counts_edges_not_nearest(time):
    # 2.5 periods of delay: the nearest output rise is half a period away,
    # the paired one 2.5 ns
    v_in = clock(time, 0.2e-9)
    v_out = clock(time, 0.2e-9 + 2.5e-9)
    assert delay_measure.edge_delay(time, v_in, v_out, 0.6, 0.6, 2) == pytest.approx(2.5e-9, abs=0.1e-12)


def test_edge_delay_inverted_output_is_caught(time):
    # an inverting path pairs the input rise with the wrong output edge
    v_in = clock(time, 0.2e-9)
    v_out = 1.2 - clock(time, 0.2e-9 + 3.0e-9)
    delay = delay_measure.edge_delay(time, v_in, v_out, 0.6, 0.6, 2, low=0.0, high=9e-9)
    assert delay != pytest.approx(3.0e-9, abs=50e-12)


def test_edge_delay_differential_input(time):
    v_p = clock(time, 0.2e-9)
    v_n = 1.2 - v_p
    v_out = clock(time, 0.2e-9 + 4.1e-9)
    delay = delay_measure.edge_delay(time, v_p - v_n, v_out, 0.0, 0.6, 2)
    assert delay == pytest.approx(4.1e-9, abs=0.1e-12)


def test_edge_delay_missing_output_edge_raises(time):
    v_in = clock(time, 0.2e-9)
    with pytest.raises(DelayMeasureError):
        delay_measure.edge_delay(time, v_in, np.zeros_like(time), 0.6, 0.6, 2)


def test_edge_delay_out_of_range_raises(time):
    v_in = clock(time, 0.2e-9)
    v_out = clock(time, 0.2e-9 + 0.3e-9)
    with pytest.raises(DelayMeasureError):
        delay_measure.edge_delay(time, v_in, v_out, 0.6, 0.6, 2)


def test_high_time(time):
    v = clock(time, 0.2e-9, high=0.46e-9)
    assert delay_measure.high_time(time, v, 0.6, 2) == pytest.approx(0.46e-9, abs=0.1e-12)
    with pytest.raises(DelayMeasureError):
        delay_measure.high_time(time, np.zeros_like(time), 0.6, 1)


# ---------------------------------------------------------------------------
# Figures per code
# ---------------------------------------------------------------------------

def test_code_figures_known_answer():
    delays = 3e-9 + np.arange(64) * 17e-12
    delays[40] += 5e-12
    figures = delay_measure.code_figures(delays)
    assert figures.monotonic == 1
    assert figures.span_ps == pytest.approx(63 * 17, abs=1e-6)
    assert figures.step_max_ps == pytest.approx(22, abs=1e-6)
    assert figures.step_min_ps == pytest.approx(12, abs=1e-6)
    assert figures.delay_min_ps == pytest.approx(3000, abs=1e-6)


def test_code_figures_worst_step_in_both_orders():
    early = np.array([0, 30, 40, 50, 60]) * 1e-12
    late = np.array([0, 10, 20, 30, 60]) * 1e-12
    assert delay_measure.code_figures(early).step_max_ps == pytest.approx(30)
    assert delay_measure.code_figures(late).step_max_ps == pytest.approx(30)
    assert delay_measure.code_figures(early).step_min_ps == pytest.approx(10)
    assert delay_measure.code_figures(late).step_min_ps == pytest.approx(10)


def test_code_figures_flat_or_falling_step_is_not_monotonic():
    assert delay_measure.code_figures(np.array([0, 10, 10, 20]) * 1e-12).monotonic == 0
    assert delay_measure.code_figures(np.array([0, 10, 5, 20]) * 1e-12).monotonic == 0


def test_code_figures_bad_input_raises():
    with pytest.raises(DelayMeasureError):
        delay_measure.code_figures([1e-9])
    with pytest.raises(DelayMeasureError):
        delay_measure.code_figures([1e-9, np.nan, 2e-9])


def test_path_delays_adds_the_buffer_linearly():
    line = np.array([1.0, 2.0, 3.0]) * 1e-9
    path = delay_measure.path_delays(line, 0.3e-9, 0.5e-9)
    assert path == pytest.approx(np.array([1.3, 2.4, 3.5]) * 1e-9)
