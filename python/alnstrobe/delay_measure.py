# ---------------------------------------------------------------------------
# delay_measure.py    strobe-path delay per code and its figures
# ---------------------------------------------------------------------------
"""Edge delays through the strobe path and the delay_line figures.

Times are in seconds on input and in picoseconds on output.
"""

from typing import NamedTuple

import numpy as np

from .waveform import crossings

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


def edge_delay(t, v_in, v_out, level_in, level_out, edge, low=1e-9, high=8e-9):
    """Delay from the rising crossing number `edge` (1 first) of v_in to the
    rising crossing of the same number of v_out.

    The strobe starts from a static low, so every input rise has its own
    output rise and the count pairs them. A delay outside (low, high) means
    a lost or extra edge, and raises.
    """
    rises_in = crossings(t, v_in, level_in, "rise")
    rises_out = crossings(t, v_out, level_out, "rise")
    if rises_in.size < edge:
        raise DelayMeasureError(f"input has {rises_in.size} rises, edge {edge} asked")
    if rises_out.size < edge:
        raise DelayMeasureError(f"output has {rises_out.size} rises, edge {edge} asked")
    delay = rises_out[edge - 1] - rises_in[edge - 1]
    if not low < delay < high:
        raise DelayMeasureError(
            f"edge {edge} delay {delay * 1e12:.1f} ps lies outside "
            f"{low * 1e12:.0f} to {high * 1e12:.0f} ps")
    return float(delay)


def high_time(t, v, level, edge):
    """High time (s) of the pulse that starts at rise number `edge`."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < edge:
        raise DelayMeasureError(f"waveform has {rises.size} rises, edge {edge} asked")
    start = rises[edge - 1]
    later = falls[falls > start]
    if later.size == 0:
        raise DelayMeasureError(f"no fall after rise {edge}")
    return float(later[0] - start)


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


def path_delays(line_delays, buffer_first, buffer_last):
    """Whole strobe-path delay per code from the line's delay per code and
    the loaded clock buffer's delay at the first and last code, taken as
    linear in between."""
    line_delays = np.asarray(line_delays, dtype=float)
    share = np.linspace(0.0, 1.0, line_delays.size)
    return line_delays + buffer_first + (buffer_last - buffer_first) * share
