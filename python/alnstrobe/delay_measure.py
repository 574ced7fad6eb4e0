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


class ClockFigures(NamedTuple):
    clkb_error_ps: float
    clkb_error_worst_ps: float
    duty_worst_pct: float
    duty_error_pct: float


def _series(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1:
        raise DelayMeasureError(f"{name} must hold a delay for at least one code")
    if size is not None and values.size != size:
        raise DelayMeasureError(f"{name} holds {values.size} codes, clk {size}")
    if not np.all(np.isfinite(values)):
        raise DelayMeasureError(f"a code has no {name} delay")
    return values


def clock_figures(clk, clkb, clk_fall, period=PERIOD):
    """Error of clkb - clk from a half period and the clk duty cycle, worst
    over the codes, from the clk rise, clkb rise and clk fall delays (s) in
    code order. The signed errors are those of the largest magnitude."""
    clk = _series("clk", clk)
    clkb = _series("clkb", clkb, clk.size)
    clk_fall = _series("clk fall", clk_fall, clk.size)
    error = (clkb - clk - period / 2) * 1e12
    duty = (clk_fall - clk) / period * 100
    if np.any(duty <= 0) or np.any(duty >= 100):
        raise DelayMeasureError("clk falls outside its own period, so the edges are swapped")
    worst = int(np.argmax(np.abs(error)))
    widest = int(np.argmax(np.abs(duty - 50)))
    return ClockFigures(float(error[worst]), float(abs(error[worst])), float(duty[widest]),
                        float(abs(duty[widest] - 50)))


def per_percent(nominal, raised, step_pct):
    """Change from the nominal to the raised delay (s), in ps per % of a
    raise of step_pct."""
    nominal, raised = float(nominal), float(raised)
    if not (np.isfinite(nominal) and np.isfinite(raised)):
        raise DelayMeasureError("a delay of the sensitivity runs is missing")
    if not step_pct > 0:
        raise DelayMeasureError(f"the raise must be positive, got {step_pct} %")
    return (raised - nominal) * 1e12 / step_pct


def worst_magnitude(values):
    """Largest magnitude of signed figures, with the signed one it came from."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise DelayMeasureError("need at least one finite figure")
    worst = int(np.argmax(np.abs(values)))
    return float(abs(values[worst])), float(values[worst])
