# ---------------------------------------------------------------------------
# pad_edges.py    neighbour and victim edges at the near pads
# ---------------------------------------------------------------------------
"""Times in seconds. A phase is an edge's mid-supply crossing less the
nearest slot boundary of a grid, grid_s + k ui."""

import math
from typing import NamedTuple

import numpy as np

from .waveform import crossings, sample

DIRECTIONS = ("rise", "fall")
KINDS = tuple((direction, parity, held) for direction in DIRECTIONS for parity in (0, 1)
              for held in (False, True))


class PadEdgeError(ValueError):
    """Pad edges that cannot be measured from their inputs."""


class Offset(NamedTuple):
    offset_s: float     # magnitude
    neighbour: str
    kind: tuple


class Drive(NamedTuple):
    """Neighbour source edges in frame time: the edge into serial bit j of
    a neighbour starts its ramp at starts[kind] + j ui, with the kind that
    edge_kind gives it."""
    starts: dict
    rise_ramp_s: float
    fall_ramp_s: float


# ---------------------------------------------------------------------------
# Edge kinds
# ---------------------------------------------------------------------------
# The last rank of a serializer tree sends even and odd slots from two
# latches, and its edge comes later when the latch's input changed at the
# rank before (bit j - 2 differs from bit j) than when it held. A kind is
# (direction, parity of j, held).

def edge_kind(bits, j):
    """Kind of the edge into serial bit j. Bits before the first take its level."""
    if not 1 <= j < len(bits) or bits[j] == bits[j - 1]:
        raise PadEdgeError(f"no edge into bit {j}")
    before = bits[j - 2] if j >= 2 else bits[0]
    return ("rise" if bits[j] else "fall", j % 2, bool(before == bits[j]))


# ---------------------------------------------------------------------------
# Phases and offsets
# ---------------------------------------------------------------------------

def mean_phase(t, v, vdd, grid_s, ui, start, stop, kind, min_edges=1):
    """Mean phase of the mid-supply crossings of one kind in [start, stop].

    Slot j starts at grid_s + j ui, and its bit is read from the waveform
    in the middle of the slot. An edge further than a quarter UI from every
    slot boundary is not on the grid, and fails.
    """
    if kind not in KINDS:
        raise PadEdgeError(f"an edge kind is (direction, parity, held), got {kind!r}")
    if not (vdd > 0 and ui > 0 and stop > start):
        raise PadEdgeError(f"bad supply {vdd}, UI {ui} or window {start} to {stop}")
    direction = kind[0]
    found = crossings(t, v, vdd / 2, direction)
    found = found[(found >= start) & (found <= stop)]
    slots = np.round((found - grid_s) / ui).astype(np.int64)
    phases = found - grid_s - slots * ui
    stray = np.abs(phases) > ui / 4
    if np.any(stray):
        raise PadEdgeError(f"a {direction} crossing at {found[stray][0] * 1e9:.4f} ns lies "
                           f"{phases[stray][0] * 1e12:.0f} ps from its slot boundary")
    chosen = []
    for slot, phase in zip(slots, phases):
        before, last, new = sample(t, v, grid_s + (np.arange(slot - 2, slot + 1) + 0.5) * ui) > vdd / 2
        if last == new or new != (direction == "rise"):
            raise PadEdgeError(f"the {direction} crossing into slot {slot} leaves the slot's "
                               f"levels {int(last)} and {int(new)}")
        if (direction, int(slot % 2), bool(before == new)) == kind:
            chosen.append(phase)
    if len(chosen) < min_edges:
        raise PadEdgeError(f"{len(chosen)} edges of kind {kind} between {start * 1e9:.3f} and "
                           f"{stop * 1e9:.3f} ns, at least {min_edges} needed")
    return float(np.mean(chosen))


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
