# ---------------------------------------------------------------------------
# delay_measure.py    figures of the strobe-path delay per code
# ---------------------------------------------------------------------------
"""Figures of the strobe-path delay per code.

Times are in seconds on input and in picoseconds on output.
"""

from typing import NamedTuple

import numpy as np

PERIOD = 1e-9


class DelayMeasureError(ValueError):
    """A delay figure that cannot be measured from its inputs."""


class DelayFigures(NamedTuple):
    monotonic: int
    span_ps: float
    step_max_ps: float
    step_min_ps: float
    delay_min_ps: float
    delay_max_ps: float


def code_figures(delays):
    """Figures of a delay per code, in code order (s)."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise DelayMeasureError("need the delay of at least two codes")
    if not np.all(np.isfinite(delays)):
        raise DelayMeasureError("a code has no delay")
    steps = np.diff(delays)
    return DelayFigures(
        monotonic=int(np.all(steps > 0)),
        span_ps=float(delays[-1] - delays[0]) * 1e12,
        step_max_ps=float(steps.max()) * 1e12,
        step_min_ps=float(steps.min()) * 1e12,
        delay_min_ps=float(delays.min()) * 1e12,
        delay_max_ps=float(delays.max()) * 1e12,
    )
