# ---------------------------------------------------------------------------
# pad_edges.py    neighbour and victim edges at the near pads
# ---------------------------------------------------------------------------
"""Times in seconds. A phase is an edge's mid-supply crossing less the
nearest slot boundary of a grid, grid_s + k ui."""

import math
from typing import NamedTuple

import numpy as np

from .waveform import crossings

DIRECTIONS = ("rise", "fall")


class PadEdgeError(ValueError):
    """Pad edges that cannot be measured from their inputs."""


class Offset(NamedTuple):
    offset_s: float     # magnitude
    neighbour: str
    direction: str


class Drive(NamedTuple):
    """Neighbour source edges in frame time: serial bit j of a neighbour
    starts its rising ramp at rise_start_s + j ui, its falling ramp at
    fall_start_s + j ui."""
    rise_start_s: float
    fall_start_s: float
    rise_ramp_s: float
    fall_ramp_s: float


# ---------------------------------------------------------------------------
# Phases and offsets
# ---------------------------------------------------------------------------

def mean_phase(t, v, vdd, grid_s, ui, start, stop, direction, min_edges=1):
    """Mean phase of the mid-supply crossings of one direction in [start, stop].

    An edge further than a quarter UI from every slot boundary is not on
    the grid, and fails.
    """
    if direction not in DIRECTIONS:
        raise PadEdgeError(f"direction must be rise or fall, got {direction!r}")
    if not (vdd > 0 and ui > 0 and stop > start):
        raise PadEdgeError(f"bad supply {vdd}, UI {ui} or window {start} to {stop}")
    found = crossings(t, v, vdd / 2, direction)
    found = found[(found >= start) & (found <= stop)]
    if found.size < min_edges:
        raise PadEdgeError(f"{found.size} {direction} crossings between {start * 1e9:.3f} and "
                           f"{stop * 1e9:.3f} ns, at least {min_edges} needed")
    phases = found - grid_s - np.round((found - grid_s) / ui) * ui
    stray = np.abs(phases) > ui / 4
    if np.any(stray):
        raise PadEdgeError(f"a {direction} crossing at {found[stray][0] * 1e9:.4f} ns lies "
                           f"{phases[stray][0] * 1e12:.0f} ps from its slot boundary")
    return float(np.mean(phases))


def worst_offset(victim, neighbours):
    """Largest offset between a neighbour's mean phase and the victim's.

    victim is {direction: phase}, neighbours {name: {direction: phase}};
    both directions are needed for the victim and every neighbour.
    """
    if not neighbours:
        raise PadEdgeError("no neighbour phases")
    worst = None
    for name, phases in neighbours.items():
        for direction in DIRECTIONS:
            if direction not in victim or direction not in phases:
                raise PadEdgeError(f"no {direction} phase for the victim or {name}")
            offset = abs(phases[direction] - victim[direction])
            if not math.isfinite(offset):
                raise PadEdgeError(f"{name} {direction} offset is not finite")
            if worst is None or offset > worst.offset_s:
                worst = Offset(offset, name, direction)
    return worst


# ---------------------------------------------------------------------------
# Source edges
# ---------------------------------------------------------------------------

def source_edge(ramps, pad_edges, leads, target):
    """Source ramp whose pad edge is `target`, and the lead of its mid
    crossing, from a sweep of ramps that gave pad_edges and leads.

    Pad edges must rise with the ramp. A target faster than the shortest
    ramp gives is out of reach of the source, which then keeps that ramp;
    one slower than the longest fails. Returns (ramp, lead, reached).
    """
    ramps, pad_edges, leads = (np.asarray(x, dtype=float) for x in (ramps, pad_edges, leads))
    if not (ramps.ndim == 1 and ramps.size >= 2 and pad_edges.shape == ramps.shape
            and leads.shape == ramps.shape):
        raise PadEdgeError("a ramp sweep needs two or more ramps, each with its pad edge and lead")
    if not (np.all(np.isfinite(pad_edges)) and np.all(np.isfinite(leads)) and math.isfinite(target)):
        raise PadEdgeError("a ramp sweep or its target is not finite")
    if np.any(np.diff(ramps) <= 0) or np.any(np.diff(pad_edges) <= 0):
        raise PadEdgeError("pad edges must grow with the ramp")
    if target > pad_edges[-1]:
        raise PadEdgeError(f"a pad edge of {target * 1e12:.1f} ps needs a ramp beyond "
                           f"{ramps[-1] * 1e12:.0f} ps")
    reached = target >= pad_edges[0]
    ramp = float(np.interp(target, pad_edges, ramps))
    return ramp, float(np.interp(ramp, ramps, leads)), bool(reached)
