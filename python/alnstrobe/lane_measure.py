# ---------------------------------------------------------------------------
# lane_measure.py    lane figures from transistor waveforms
# ---------------------------------------------------------------------------
"""Times are in seconds on input and in picoseconds on output."""

import math
from typing import NamedTuple

import numpy as np

from .waveform import WaveformError, crossings, integrate, sample

UI = 500e-12


class LaneMeasureError(ValueError):
    """A lane figure that cannot be measured from its inputs."""


class EyeMargins(NamedTuple):
    setup_ps: float
    hold_ps: float
    eye_width_ui: float


class EdgeTimes(NamedTuple):
    rise_ps: float
    fall_ps: float


def _bits(values, what):
    values = np.asarray(values)
    if values.ndim != 1:
        raise LaneMeasureError(f"{what} must be a 1-D bit array")
    if not np.all((values == 0) | (values == 1)):
        raise LaneMeasureError(f"{what} holds values other than 0 and 1")
    return values.astype(np.int8)


# ---------------------------------------------------------------------------
# Bit comparison
# ---------------------------------------------------------------------------

def compare_bits(received, sent_period, min_bits, min_peak=0.5, min_contrast=0.3):
    """Align received bits to the periodic sent pattern and count errors.

    Received bit k is taken as sent bit (k - latency) mod period. Returns
    (latency_bits, bits_compared, errors). The correlation (+1 for a perfect
    match, near 0 for an unrelated stream) must reach `min_peak` at the
    best latency and beat every other latency by `min_contrast`, otherwise
    no alignment is trusted and the comparison raises.
    """
    received = _bits(received, "received bits")
    sent = _bits(sent_period, "sent period")
    period = sent.size
    count = received.size
    if period < 2:
        raise LaneMeasureError(f"sent period has {period} bits")
    if min_bits < 1 or count < min_bits:
        raise LaneMeasureError(f"{count} bits received, at least {min_bits} are needed")

    latencies = np.arange(period)
    index = (np.arange(count)[None, :] - latencies[:, None]) % period
    matches = (sent[index] == received[None, :]).sum(axis=1)
    correlation = 2.0 * matches / count - 1.0

    best = int(np.argmax(correlation))
    others = np.delete(correlation, best)
    runner_up = float(others.max())
    if correlation[best] < min_peak or correlation[best] - runner_up < min_contrast:
        raise LaneMeasureError(
            f"no clear alignment: best correlation {correlation[best]:.3f} at "
            f"latency {best}, next {runner_up:.3f}, lowest {correlation.min():.3f} "
            f"(stuck, inverted or unrelated stream)")

    errors = int(count - matches[best])
    return best, int(count), errors


# ---------------------------------------------------------------------------
# Eye at the slicer input
# ---------------------------------------------------------------------------

def eye_margins(t, v_in, vref, clock_edges, ui=UI, *, start, stop):
    """Return one slicer's setup and hold margins (ps) and eye width (UI).

    Every Vref crossing of v_in between start and stop is folded onto a
    circle one UI round, taking its phase from the nearest of the slicer's
    own clock edges, where the sampling instant sits at phase 0. The eye is
    the largest gap between folded crossings. Setup runs from the start of
    that gap to the sampling instant and hold from the sampling instant to
    the end of the gap, so they always add up to the eye width, and an
    instant inside the crossing band makes one of them negative. The
    instant is placed within half a UI of the gap's centre.
    """
    if not ui > 0:
        raise LaneMeasureError(f"unit interval must be positive, got {ui}")
    if not start < stop:
        raise LaneMeasureError(f"empty window, {start:.6e} to {stop:.6e} s")
    t = np.asarray(t, dtype=float)
    edges = np.atleast_1d(np.asarray(clock_edges, dtype=float))
    if edges.size == 0:
        raise LaneMeasureError("no clock edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise LaneMeasureError("clock edges must be finite and increase strictly")
    if start < t[0] or stop > t[-1]:
        raise LaneMeasureError(
            f"window {start:.6e} to {stop:.6e} s lies outside the waveform, "
            f"{t[0]:.6e} to {t[-1]:.6e} s")

    try:
        found = crossings(t, v_in, vref, "both")
    except WaveformError as error:
        raise LaneMeasureError(f"slicer input: {error}") from error
    found = found[(found >= start) & (found <= stop)]
    if found.size < 2:
        raise LaneMeasureError(
            f"{found.size} Vref crossings between {start:.6e} and {stop:.6e} s, "
            "at least 2 are needed for an eye")

    # phase of each crossing after its nearest clock edge
    after = np.clip(np.searchsorted(edges, found), 1, max(edges.size - 1, 1))
    before = after - 1
    if edges.size == 1:
        nearest = np.zeros(found.size, dtype=int)
    else:
        nearest = np.where(found - edges[before] <= edges[after] - found, before, after)
    phase = np.sort(np.mod(found - edges[nearest], ui))

    # largest gap on the circle, wrapping from the last phase to the first
    gaps = np.diff(np.concatenate((phase, [phase[0] + ui])))
    widest = int(np.argmax(gaps))
    width = float(gaps[widest])
    opening = float(phase[widest])

    # sampling instant within half a UI of the gap's centre
    centre = opening + width / 2
    offset = np.mod(-centre + ui / 2, ui) - ui / 2
    setup = width / 2 + offset
    hold = width / 2 - offset
    return EyeMargins(setup * 1e12, hold * 1e12, width / ui)


def worst_of(a, b):
    """Return the smaller of two slicers' margins, figure by figure."""
    if not (isinstance(a, EyeMargins) and isinstance(b, EyeMargins)):
        raise LaneMeasureError(
            f"worst_of takes two EyeMargins, got {type(a).__name__} "
            f"and {type(b).__name__}")
    for name, x, y in zip(a._fields, a, b):
        if not (math.isfinite(x) and math.isfinite(y)):
            raise LaneMeasureError(f"{name} is not finite ({x}, {y})")
    return EyeMargins(*(min(x, y) for x, y in zip(a, b)))


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def rise_time_10_90(t, v, vdd, ui=UI):
    """Return the slowest full-swing 10-90% rise and 90-10% fall (ps).

    An edge counts when it passes from one level straight to the other
    within one UI. Partial-swing bits are left out.
    """
    if not vdd > 0:
        raise LaneMeasureError(f"supply must be positive, got {vdd}")
    low, high = 0.1 * vdd, 0.9 * vdd

    # events labelled by level (0 low, 1 high) and sense (+1 rise, -1 fall)
    times, levels, senses = [], [], []
    for level_index, level in enumerate((low, high)):
        for sense, direction in ((1, "rise"), (-1, "fall")):
            found = crossings(t, v, level, direction)
            times.append(found)
            levels.append(np.full(found.size, level_index))
            senses.append(np.full(found.size, sense))
    times = np.concatenate(times)
    order = np.argsort(times, kind="stable")
    times = times[order]
    levels = np.concatenate(levels)[order]
    senses = np.concatenate(senses)[order]

    first, second = slice(None, -1), slice(1, None)
    span = np.diff(times)
    is_rise = ((levels[first] == 0) & (senses[first] == 1)
               & (levels[second] == 1) & (senses[second] == 1) & (span <= ui))
    is_fall = ((levels[first] == 1) & (senses[first] == -1)
               & (levels[second] == 0) & (senses[second] == -1) & (span <= ui))
    if not is_rise.any() or not is_fall.any():
        raise LaneMeasureError(
            f"{int(is_rise.sum())} full-swing rising and {int(is_fall.sum())} "
            "falling edges found, at least one of each is needed")
    return EdgeTimes(float(span[is_rise].max()) * 1e12, float(span[is_fall].max()) * 1e12)


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def energy_pj_per_bit(t, currents_by_supply, vdd, bits, share, *, start, stop):
    """Return the supply energy per bit (pJ) between start and stop.

    Currents are ngspice's i(vsource), which is negative while the source
    delivers current, so the delivered energy is -vdd times the integrated
    current. Each supply's energy is weighted by its share (1 for the pin's
    own supplies, 1/8 for the strobe and shared blocks) before summing.
    """
    if not bits > 0:
        raise LaneMeasureError(f"bit count must be positive, got {bits}")
    if not vdd > 0:
        raise LaneMeasureError(f"supply must be positive, got {vdd}")
    if not currents_by_supply:
        raise LaneMeasureError("no supply currents")
    if set(currents_by_supply) != set(share):
        raise LaneMeasureError(
            f"supplies {sorted(currents_by_supply)} and shares {sorted(share)} differ")

    total = 0.0
    for name, current in currents_by_supply.items():
        weight = share[name]
        if not 0 < weight <= 1:
            raise LaneMeasureError(f"share of {name} must be in (0, 1], got {weight}")
        delivered = -vdd * integrate(t, current, start, stop)
        if delivered < 0:
            raise LaneMeasureError(
                f"supply {name} absorbs {-delivered:.3e} J, so its current sign "
                "is not ngspice's i(vsource)")
        total += weight * delivered
    return total / bits * 1e12


# ---------------------------------------------------------------------------
# Deserializer outputs
# ---------------------------------------------------------------------------

def bits_from_deserializers(t, q_rise, q_fall, t_words, vdd,
                            earliest=(0, 1, 2, 3), rise_first=True):
    """Sample both deserializers once a clk4 period and rebuild the stream.

    `earliest` lists the q indices from the earliest bit to the latest.
    With `rise_first` the rise slicer's bit precedes the fall slicer's in
    each strobe period. A q that lies between 20% and 80% of vdd at a
    sampling instant raises, because its bit cannot be decided.
    """
    if sorted(earliest) != [0, 1, 2, 3]:
        raise LaneMeasureError(f"earliest must order q0..q3, got {earliest}")
    if len(q_rise) != 4 or len(q_fall) != 4:
        raise LaneMeasureError(
            f"four outputs per deserializer needed, got {len(q_rise)} and {len(q_fall)}")
    t_words = np.atleast_1d(np.asarray(t_words, dtype=float))
    if t_words.size == 0:
        raise LaneMeasureError("no word sampling instants")

    def decide(q, label):
        try:
            values = sample(t, q, t_words)
        except WaveformError as error:
            raise LaneMeasureError(f"{label}: {error}") from error
        undecided = (values > 0.2 * vdd) & (values < 0.8 * vdd)
        if undecided.any():
            k = int(np.argmax(undecided))
            raise LaneMeasureError(
                f"{label} is {values[k]:.3f} V at {t_words[k]:.6e} s, "
                "between logic levels")
        return (values >= 0.5 * vdd).astype(np.uint8)

    rise = [decide(q_rise[k], f"rise q{k}") for k in range(4)]
    fall = [decide(q_fall[k], f"fall q{k}") for k in range(4)]
    first, second = (rise, fall) if rise_first else (fall, rise)

    columns = []
    for k in earliest:
        columns.append(first[k])
        columns.append(second[k])
    return np.stack(columns, axis=1).reshape(-1)
