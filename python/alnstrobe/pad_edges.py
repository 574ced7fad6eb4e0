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
KINDS = tuple((direction, parity) for direction in DIRECTIONS for parity in (0, 1))


class PadEdgeError(ValueError):
    """Pad edges that cannot be measured from their inputs."""


class Offset(NamedTuple):
    offset_s: float     # magnitude
    neighbour: str
    kind: tuple         # (direction, slot parity)


class Drive(NamedTuple):
    """Neighbour source edges in frame time: serial bit j of a neighbour
    starts its rising ramp at rise_start_s[j % 2] + j ui and its falling
    ramp at fall_start_s[j % 2] + j ui, so even and odd slots may differ."""
    rise_start_s: tuple
    fall_start_s: tuple
    rise_ramp_s: float
    fall_ramp_s: float


# ---------------------------------------------------------------------------
# Phases and offsets
# ---------------------------------------------------------------------------

def mean_phase(t, v, vdd, grid_s, ui, start, stop, kind, min_edges=1):
    """Mean phase of the mid-supply crossings of one kind, a direction and
    the parity of the slot that an edge starts, in [start, stop].

    The slots are counted from the grid's time, slot 0 being even. An edge
    further than a quarter UI from every slot boundary is not on the grid,
    and fails.
    """
    if kind not in KINDS:
        raise PadEdgeError(f"an edge kind is a direction and a parity, got {kind!r}")
    direction, parity = kind
    if not (vdd > 0 and ui > 0 and stop > start):
        raise PadEdgeError(f"bad supply {vdd}, UI {ui} or window {start} to {stop}")
    found = crossings(t, v, vdd / 2, direction)
    found = found[(found >= start) & (found <= stop)]
    slots = np.round((found - grid_s) / ui)
    phases = found - grid_s - slots * ui
    stray = np.abs(phases) > ui / 4
    if np.any(stray):
        raise PadEdgeError(f"a {direction} crossing at {found[stray][0] * 1e9:.4f} ns lies "
                           f"{phases[stray][0] * 1e12:.0f} ps from its slot boundary")
    phases = phases[slots.astype(np.int64) % 2 == parity]
    if phases.size < min_edges:
        raise PadEdgeError(f"{phases.size} {direction} crossings into {('even', 'odd')[parity]} "
                           f"slots between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, at least "
                           f"{min_edges} needed")
    return float(np.mean(phases))


def worst_offset(victim, neighbours):
    """Largest offset between a neighbour's mean phase and the victim's.

    victim is {kind: phase} and neighbours {name: {kind: phase}}, and every
    neighbour needs each kind that the victim has.
    """
    if not neighbours or not victim:
        raise PadEdgeError("no victim or neighbour phases")
    worst = None
    for name, phases in neighbours.items():
        for kind in victim:
            if kind not in phases:
                raise PadEdgeError(f"no {kind} phase for {name}")
            offset = abs(phases[kind] - victim[kind])
            if not math.isfinite(offset):
                raise PadEdgeError(f"{name} {kind} offset is not finite")
            if worst is None or offset > worst.offset_s:
                worst = Offset(offset, name, kind)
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
