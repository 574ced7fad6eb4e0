# ---------------------------------------------------------------------------
# test_pad_edges.py    near-pad edge phases, offsets and source ramps
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import pad_edges  # noqa: E402
from alnstrobe.pad_edges import PadEdgeError  # noqa: E402
from alnstrobe.waveform import WaveformError  # noqa: E402

PS = 1e-12
UI = 500 * PS
VDD = 1.2
GRID = 3e-9


def bits_waveform(bits, offsets=None, edge=40 * PS):
    """Edges cross mid-supply on the grid GRID + j UI, moved by the offset
    of their kind."""
    offsets = offsets or {}
    t = np.arange(0, GRID + (len(bits) + 2) * UI, 1 * PS)
    v = np.full_like(t, VDD * bits[0])
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            middle = GRID + j * UI + offsets.get(pad_edges.edge_kind(bits, j), 0.0)
            v += VDD * (bits[j] - bits[j - 1]) * np.clip((t - middle) / edge + 0.5, 0.0, 1.0)
    return t, v


BITS = [0, 0, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0]
OFFSETS = dict(zip(pad_edges.KINDS, np.array([6, -20, 11, -3, 14, 0, -8, 25]) * PS))


# ---------------------------------------------------------------------------
# Kinds and phases
# ---------------------------------------------------------------------------

def test_edge_kind_reads_the_latch_two_bits_back():
    bits = [0, 1, 0, 1, 1, 0]
    assert pad_edges.edge_kind(bits, 1) == ("rise", 1, False)     # bit -1 taken as bit 0
    assert pad_edges.edge_kind(bits, 2) == ("fall", 0, True)      # bit 0 was low already
    assert pad_edges.edge_kind(bits, 3) == ("rise", 1, True)      # bit 1 was high
    assert pad_edges.edge_kind(bits, 5) == ("fall", 1, False)     # bit 3 was high
    for j in (0, 4, 6):
        with pytest.raises(PadEdgeError, match="no edge"):
            pad_edges.edge_kind(bits, j)


def test_bits_hold_every_kind():
    kinds = {pad_edges.edge_kind(BITS, j) for j in range(1, len(BITS)) if BITS[j] != BITS[j - 1]}
    assert kinds == set(pad_edges.KINDS)


@pytest.mark.parametrize("kind", pad_edges.KINDS)
def test_mean_phase_known_answer(kind):
    t, v = bits_waveform(BITS, OFFSETS)
    phase = pad_edges.mean_phase(t, v, VDD, GRID, UI, GRID, t[-1] - UI, kind)
    assert phase == pytest.approx(OFFSETS[kind], abs=0.05 * PS)


def test_mean_phase_counts_slots_from_the_grid():
    # a grid moved by one slot swaps the parities
    t, v = bits_waveform(BITS, OFFSETS)
    phase = pad_edges.mean_phase(t, v, VDD, GRID - UI, UI, GRID, t[-1] - UI, ("rise", 1, False))
    assert phase == pytest.approx(OFFSETS["rise", 0, False], abs=0.05 * PS)


def test_mean_phase_counts_edges_and_rejects_stray_ones():
    t, v = bits_waveform(BITS)
    with pytest.raises(PadEdgeError, match="at least 3"):
        pad_edges.mean_phase(t, v, VDD, GRID, UI, GRID, t[-1] - UI, ("rise", 0, False), min_edges=3)
    # an edge 200 ps from its slot boundary is no edge of this grid, whatever its kind
    t, v = bits_waveform(BITS, {("rise", 1, False): 200 * PS})
    with pytest.raises(PadEdgeError, match="from its slot boundary"):
        pad_edges.mean_phase(t, v, VDD, GRID, UI, GRID, t[-1] - UI, ("rise", 0, True))
    for kind in ("rise", ("rise", 0), ("up", 0, True), ("rise", 2, True)):
        with pytest.raises(PadEdgeError, match="kind"):
            pad_edges.mean_phase(t, v, VDD, GRID, UI, GRID, t[-1] - UI, kind)


def test_mean_phase_of_a_glitch_fails():
    # a 100 ps runt crosses mid-supply and leaves the bit levels unchanged
    t, v = bits_waveform([0] * 10)
    v = v + VDD * np.clip(1 - np.abs(t - GRID - 4 * UI - 50 * PS) / (50 * PS), 0, None)
    with pytest.raises(PadEdgeError, match="levels"):
        pad_edges.mean_phase(t, v, VDD, GRID, UI, GRID, t[-1] - UI, ("rise", 0, True))


def test_mean_phase_garbled_waveform_fails():
    t, v = bits_waveform(BITS)
    v[100] = np.nan
    with pytest.raises(WaveformError):
        pad_edges.mean_phase(t, v, VDD, GRID, UI, GRID, t[-1] - UI, ("rise", 0, False))


# ---------------------------------------------------------------------------
# Worst offset
# ---------------------------------------------------------------------------

def test_worst_offset_in_both_orders():
    victim = {("rise", 0): 1 * PS, ("fall", 1): -2 * PS}
    late = {("rise", 0): 4 * PS, ("fall", 1): -2 * PS}        # 3 ps on the rise
    early = {("rise", 0): 1 * PS, ("fall", 1): -9 * PS}       # 7 ps on the fall
    for order in ({"a": late, "b": early}, {"b": early, "a": late}):
        worst = pad_edges.worst_offset(victim, order)
        assert worst == (pytest.approx(7 * PS), "b", ("fall", 1))
    # a sign change counts as its magnitude
    worst = pad_edges.worst_offset({"rise": 0.0, "fall": 0.0}, {"a": {"rise": -5 * PS, "fall": 4 * PS}})
    assert worst == (pytest.approx(5 * PS), "a", "rise")


def test_worst_offset_missing_or_garbled_input_fails():
    with pytest.raises(PadEdgeError, match="no victim or neighbour"):
        pad_edges.worst_offset({"rise": 0.0, "fall": 0.0}, {})
    with pytest.raises(PadEdgeError, match="fall"):
        pad_edges.worst_offset({"rise": 0.0, "fall": 0.0}, {"a": {"rise": 0.0}})
    with pytest.raises(PadEdgeError, match="not finite"):
        pad_edges.worst_offset({"rise": 0.0, "fall": 0.0}, {"a": {"rise": np.nan, "fall": 0.0}})


# ---------------------------------------------------------------------------
# Source ramps
# ---------------------------------------------------------------------------

RAMPS = np.array([10, 20, 40, 80]) * PS
EDGES = np.array([90, 95, 105, 125]) * PS
LEADS = np.array([11, 18, 30, 58]) * PS


def test_source_edge_interpolates_between_ramps():
    ramp, lead, reached = pad_edges.source_edge(RAMPS, EDGES, LEADS, 100 * PS)
    assert ramp == pytest.approx(30 * PS)
    assert lead == pytest.approx(24 * PS)
    assert reached
    ramp, lead, reached = pad_edges.source_edge(RAMPS, EDGES, LEADS, 125 * PS)
    assert (ramp, lead, reached) == (pytest.approx(80 * PS), pytest.approx(58 * PS), True)


def test_source_edge_out_of_reach():
    # faster than the source can make keeps the shortest ramp, and says so
    ramp, lead, reached = pad_edges.source_edge(RAMPS, EDGES, LEADS, 70 * PS)
    assert (ramp, lead, reached) == (pytest.approx(10 * PS), pytest.approx(11 * PS), False)
    with pytest.raises(PadEdgeError, match="beyond 80 ps"):
        pad_edges.source_edge(RAMPS, EDGES, LEADS, 130 * PS)


def test_source_edge_garbled_sweep_fails():
    with pytest.raises(PadEdgeError, match="grow"):
        pad_edges.source_edge(RAMPS, EDGES[::-1], LEADS, 100 * PS)
    with pytest.raises(PadEdgeError, match="two or more"):
        pad_edges.source_edge(RAMPS[:1], EDGES[:1], LEADS[:1], 100 * PS)
    with pytest.raises(PadEdgeError, match="two or more"):
        pad_edges.source_edge(RAMPS, EDGES[:3], LEADS, 100 * PS)
    with pytest.raises(PadEdgeError, match="not finite"):
        pad_edges.source_edge(RAMPS, EDGES, LEADS, np.nan)
