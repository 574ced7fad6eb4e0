# ---------------------------------------------------------------------------
# test_clock_figures.py    clkb error, duty and sensitivity figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import delay_measure  # noqa: E402
from alnstrobe.delay_measure import DelayMeasureError  # noqa: E402

CLK = 3e-9 + np.arange(64) * 18e-12


def clocks(errors=(), duties=()):
    """clkb 500 ps after clk and clk high for 500 ps, except at the codes
    given as (code, ps) and (code, %)."""
    clkb = CLK + 500e-12
    fall = CLK + 500e-12
    for code, error in errors:
        clkb[code] += error * 1e-12
    for code, duty in duties:
        fall[code] = CLK[code] + duty * 1e-11
    return CLK, clkb, fall


# ---------------------------------------------------------------------------
# clkb error and duty
# ---------------------------------------------------------------------------

def test_clock_figures_known_answer():
    figures = delay_measure.clock_figures(*clocks([(10, 7.0), (40, -3.0)], [(5, 52.5)]))
    assert figures.clkb_error_ps == pytest.approx(7.0, abs=1e-6)
    assert figures.clkb_error_worst_ps == pytest.approx(7.0, abs=1e-6)
    assert figures.duty_worst_pct == pytest.approx(52.5, abs=1e-9)
    assert figures.duty_error_pct == pytest.approx(2.5, abs=1e-9)


def test_clock_figures_keeps_the_sign_of_the_worst_in_both_orders():
    for errors in ([(3, 6.0), (60, -9.0)], [(3, -9.0), (60, 6.0)]):
        figures = delay_measure.clock_figures(*clocks(errors))
        assert figures.clkb_error_ps == pytest.approx(-9.0, abs=1e-6)
        assert figures.clkb_error_worst_ps == pytest.approx(9.0, abs=1e-6)
    for duties in ([(2, 47.0), (50, 51.0)], [(2, 51.0), (50, 47.0)]):
        figures = delay_measure.clock_figures(*clocks(duties=duties))
        assert figures.duty_worst_pct == pytest.approx(47.0, abs=1e-9)
        assert figures.duty_error_pct == pytest.approx(3.0, abs=1e-9)


def test_clock_figures_uses_the_period_given():
    clk, clkb, fall = clocks()
    figures = delay_measure.clock_figures(clk, clkb, fall, period=2e-9)
    assert figures.clkb_error_ps == pytest.approx(-500.0, abs=1e-6)
    assert figures.duty_worst_pct == pytest.approx(25.0, abs=1e-9)


def test_clock_figures_swapped_edges_give_other_figures():
    clk, clkb, fall = clocks([(20, 4.0)], [(30, 52.0)])
    swapped = delay_measure.clock_figures(clk, fall, clkb)
    assert swapped.clkb_error_ps == pytest.approx(20.0, abs=1e-6)
    assert swapped.duty_worst_pct == pytest.approx(50.4, abs=1e-9)

    # clk taken for clkb puts clk's fall at its own rise
    with pytest.raises(DelayMeasureError, match="swapped"):
        delay_measure.clock_figures(clkb, clk, fall)


def test_clock_figures_bad_input_raises():
    clk, clkb, fall = clocks()
    with pytest.raises(DelayMeasureError):
        delay_measure.clock_figures(clk, clkb[:-1], fall)
    with pytest.raises(DelayMeasureError):
        delay_measure.clock_figures([], [], [])
    clkb[7] = np.nan
    with pytest.raises(DelayMeasureError):
        delay_measure.clock_figures(clk, clkb, fall)
    with pytest.raises(DelayMeasureError):
        delay_measure.clock_figures(clk, CLK + 500e-12, np.full(64, np.inf))


# ---------------------------------------------------------------------------
# Sensitivity
# ---------------------------------------------------------------------------

def test_per_percent_known_answer_and_sign():
    assert delay_measure.per_percent(4.0e-9, 4.012e-9, 1.0) == pytest.approx(12.0)
    assert delay_measure.per_percent(4.012e-9, 4.0e-9, 1.0) == pytest.approx(-12.0)
    assert delay_measure.per_percent(4.0e-9, 4.012e-9, 2.0) == pytest.approx(6.0)


def test_per_percent_bad_input_raises():
    with pytest.raises(DelayMeasureError):
        delay_measure.per_percent(np.nan, 4e-9, 1.0)
    with pytest.raises(DelayMeasureError):
        delay_measure.per_percent(4e-9, 4e-9, 0.0)
    with pytest.raises(DelayMeasureError):
        delay_measure.per_percent(4e-9, 4e-9, -1.0)
    with pytest.raises((DelayMeasureError, ValueError)):
        delay_measure.per_percent("garbled", 4e-9, 1.0)


def test_worst_magnitude_in_both_orders():
    assert delay_measure.worst_magnitude([2.0, -9.5, 4.0]) == (9.5, -9.5)
    assert delay_measure.worst_magnitude([4.0, -9.5, 2.0]) == (9.5, -9.5)
    assert delay_measure.worst_magnitude([-3.0, 8.0]) == (8.0, 8.0)
    assert delay_measure.worst_magnitude(value for value in (8.0, -3.0)) == (8.0, 8.0)


def test_worst_magnitude_bad_input_raises():
    with pytest.raises(DelayMeasureError):
        delay_measure.worst_magnitude([])
    with pytest.raises(DelayMeasureError):
        delay_measure.worst_magnitude([1.0, np.nan])
