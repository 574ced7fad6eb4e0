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
