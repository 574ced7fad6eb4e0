# ---------------------------------------------------------------------------
# waveform.py    ngspice wrdata reader and waveform arithmetic
# ---------------------------------------------------------------------------
"""The reader expects `set wr_singlescale` and `set wr_vecnames`, so the first
line names the columns with time first. Times are in seconds.
"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or array that cannot be measured."""


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Return a dict of column name to numpy array from a wrdata file.

    If `names` is given, every name in it must be a column.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read wrdata file ({error})") from error

    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise WaveformError(f"{path}: file is empty")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise WaveformError(
            f"{path}:1: header must start with 'time' "
            f"(wr_vecnames and wr_singlescale set?), got {lines[0][:60]!r}")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}:1: repeated column names in {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} values for {len(header)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(
                f"{path}:{number}: not a number in {line.strip()[:80]!r}") from None
        if not all(np.isfinite(row)):
            raise WaveformError(f"{path}:{number}: non-finite value in {line.strip()[:80]!r}")
        rows.append(row)

    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise WaveformError(
            f"{path}: time does not increase after {data[bad, 0]:.6e} s (data row {bad + 1})")

    columns = {name: data[:, k].copy() for k, name in enumerate(header)}
    if names is not None:
        missing = [name for name in names if name not in columns]
        if missing:
            raise WaveformError(
                f"{path}: missing vectors {missing}, file has {header}")
    return columns


# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------

def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 2:
        raise WaveformError("a waveform needs at least 2 points")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time must increase strictly")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds non-finite values")
    return t, v


def crossings(t, v, level, direction="both"):
    """Return the times at which v crosses level, by linear interpolation.

    `level` is a number or an array on the same time base (a reference
    waveform). `direction` is 'rise', 'fall' or 'both'. A sample exactly at
    the level counts as above it, so a crossing is never reported twice.
    """
    t, v = _check_waveform(t, v)
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be 'rise', 'fall' or 'both', got {direction!r}")
    level = np.broadcast_to(np.asarray(level, dtype=float), v.shape)
    if not np.all(np.isfinite(level)):
        raise WaveformError("level holds non-finite values")

    difference = v - level
    above = difference >= 0
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        mask = rising
    elif direction == "fall":
        mask = falling
    else:
        mask = rising | falling

    k = np.nonzero(mask)[0]
    d0 = difference[k]
    d1 = difference[k + 1]
    return t[k] + (t[k + 1] - t[k]) * d0 / (d0 - d1)


def sample(t, v, times):
    """Return v at `times` by linear interpolation, never extrapolating."""
    t, v = _check_waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveformError(
            f"sample times {times.min():.6e} to {times.max():.6e} s lie outside "
            f"the waveform, {t[0]:.6e} to {t[-1]:.6e} s")
    return np.interp(times, t, v)


def integrate(t, y, start=None, stop=None):
    """Return the trapezoid integral of y over t, from start to stop if given."""
    t, y = _check_waveform(t, y)
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not t[0] <= start < stop <= t[-1]:
        raise WaveformError(
            f"integration window {start:.6e} to {stop:.6e} s is empty or lies "
            f"outside the waveform, {t[0]:.6e} to {t[-1]:.6e} s")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
