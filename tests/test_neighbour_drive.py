# ---------------------------------------------------------------------------
# test_neighbour_drive.py    neighbour sources on the victim's edges
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import model_blocks as mb  # noqa: E402
from alnstrobe.pad_edges import KINDS, Drive, edge_kind  # noqa: E402
from alnstrobe.waveform import WaveformError  # noqa: E402

PS = 1e-12
VDD = 1.2
STARTS = dict(zip(KINDS, 5.55e-9 + np.array([0, 3, 30, 10, -2, 20, 35, 5]) * PS))
DRIVE = Drive(starts=STARTS, rise_ramp_s=20 * PS, fall_ramp_s=10 * PS)


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def ramps(t, corners):
    """Linear segments through (time, level) corners, flat outside."""
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


# ---------------------------------------------------------------------------
# Source corners
# ---------------------------------------------------------------------------

def test_neighbour_points_follow_each_kind():
    bits = [0, 1, 1, 0, 1]
    points = mb.neighbour_points(bits, DRIVE, VDD)
    # bit 1 rises in an odd slot after a low bit -1, bit 3 falls in an odd
    # slot after a high bit 1, bit 4 rises in an even slot after a high bit 2
    rise1 = mb.T0 + STARTS["rise", 1, False] + 1 * mb.UI
    fall3 = mb.T0 + STARTS["fall", 1, False] + 3 * mb.UI
    rise4 = mb.T0 + STARTS["rise", 0, True] + 4 * mb.UI
    expected = [(0.0, 0.0), (rise1, 0.0), (rise1 + 20 * PS, VDD), (fall3, VDD),
                (fall3 + 10 * PS, 0.0), (rise4, 0.0), (rise4 + 20 * PS, VDD)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-18)
    # a line that starts high holds the supply from time 0
    assert np.array(mb.neighbour_points([1, 1, 0], DRIVE, VDD)[:2]) == pytest.approx(
        np.array([(0.0, VDD), (mb.T0 + STARTS["fall", 0, False] + 2 * mb.UI, VDD)]), abs=1e-18)


def test_neighbour_points_refuse_overlapping_edges():
    late_fall = DRIVE._replace(starts={**STARTS, ("fall", 0, True): STARTS["rise", 1, False] - mb.UI})
    with pytest.raises(mb.BlockError, match="before the one ahead"):
        mb.neighbour_points([0, 1, 0], late_fall, VDD)


# ---------------------------------------------------------------------------
# Victim edges
# ---------------------------------------------------------------------------

PHASES = dict(zip(KINDS, np.array([0, -6, 24, 8, 2, -5, 36, 22]) * PS))


def pad_of_bits(t, bits, grid, offsets, rise_edge=50 * PS, fall_edge=40 * PS):
    """Linear edges centred on grid + j UI plus the offset of their kind."""
    corners = [(0.0, VDD * bits[0])]
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            middle = grid + j * mb.UI + offsets[edge_kind(bits, j)]
            edge = rise_edge if bits[j] else fall_edge
            corners += [(middle - edge / 2, VDD * bits[j - 1]), (middle + edge / 2, VDD * bits[j])]
    return ramps(t, corners + [(t[-1], corners[-1][1])])


def victim_pad(latency=5.6e-9, phases=PHASES, **edges):
    t = np.arange(0, mb.T0 + mb.PULSE_STOP, 1 * PS)
    words = int(mb.PULSE_STOP / mb.WORD) + 1
    bits = mb.serial_bits(words, mb.VICTIM_WORD, mb.VICTIM_PATTERN_WORD)
    return t, pad_of_bits(t, bits, mb.T0 + latency, phases, **edges)


def test_serial_bits_hold_a_pulse_and_every_kind():
    bits = mb.serial_bits(6, 1, 3)
    assert bits[:16] == [0] * 8 + [1] + [0] * 7
    edges = [j for j in range(17, len(bits)) if bits[j] != bits[j - 1]]
    assert {edge_kind(bits, j) for j in edges} == set(KINDS)
    assert edges[0] == 25 and len(bits) == 48


def test_victim_edges_known_answer():
    t, pad = victim_pad()
    victim = mb.victim_edges(t, pad, VDD)
    assert victim["tx_latency_s"] == pytest.approx(5.6e-9, abs=0.05 * PS)
    assert victim["phase_s"] == pytest.approx(PHASES, abs=0.05 * PS)
    # linear edges run 10 to 90% in 0.8 of their length
    assert victim["edge_s"]["rise"] == pytest.approx(40 * PS, abs=0.05 * PS)
    assert victim["edge_s"]["fall"] == pytest.approx(32 * PS, abs=0.05 * PS)


def test_victim_edges_of_a_wrong_pulse_fail():
    # the pulse's fall 400 ps late makes it 1.8 UI wide
    t, pad = victim_pad(phases={**PHASES, ("fall", 1, True): 400 * PS})
    with pytest.raises(mb.BlockError, match="one UI expected"):
        mb.victim_edges(t, pad, VDD)
    t, pad = victim_pad()
    with pytest.raises(mb.BlockError):
        mb.victim_edges(t, np.minimum(pad, 0.45 * VDD), VDD)
    # a pattern edge 150 ps off its slot boundary
    t, pad = victim_pad(phases={**PHASES, ("rise", 1, True): 150 * PS})
    with pytest.raises(mb.BlockError, match="slot boundary"):
        mb.victim_edges(t, pad, VDD)


# ---------------------------------------------------------------------------
# Ramp sweep
# ---------------------------------------------------------------------------

def ramp_pad(path, slow_by=0.0):
    """Near pad of a sweep where each ramp gives a linear pad edge of 80 ps
    plus the ramp, crossing mid-supply 45 ps plus half the ramp after its
    start (plus slow_by on the sweep's third fall)."""
    t = np.arange(0, mb.T0 + len(mb.NEIGHBOUR_RAMPS) * mb.RAMP_SPACING, 1 * PS)
    corners = [(0.0, 0.0)]
    for k, ramp in enumerate(mb.NEIGHBOUR_RAMPS):
        edge = 80 * PS + ramp
        for start, level in ((mb.T0 + k * mb.RAMP_SPACING, VDD),
                             (mb.T0 + (k + 0.5) * mb.RAMP_SPACING, 0.0)):
            middle = start + 45 * PS + ramp / 2 + (slow_by if (k, level) == (2, 0.0) else 0.0)
            corners += [(middle - edge / 2, VDD - level), (middle + edge / 2, level)]
    corners.append((t[-1], 0.0))
    write_wrdata(path, {"time": t, "v(near_a)": ramps(t, corners)})
    return path


def test_measure_ramps_known_answer(tmp_path):
    swept = mb.measure_ramps(ramp_pad(tmp_path / "ramps.dat"), VDD)
    expected_edges = 0.8 * (80 * PS + np.array(mb.NEIGHBOUR_RAMPS))
    expected_leads = 45 * PS + np.array(mb.NEIGHBOUR_RAMPS) / 2
    for direction in ("rise", "fall"):
        edges, leads = swept[direction]
        assert edges == pytest.approx(expected_edges, abs=0.05 * PS)
        assert leads == pytest.approx(expected_leads, abs=0.05 * PS)


def test_measure_ramps_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(WaveformError):
        mb.measure_ramps(tmp_path / "absent.dat", VDD)
    # a fall that comes a whole quarter spacing late is no answer to its ramp
    path = ramp_pad(tmp_path / "late.dat", slow_by=mb.RAMP_SPACING / 4)
    with pytest.raises(mb.BlockError, match="no fall"):
        mb.measure_ramps(path, VDD)
    path.write_text(path.read_text().replace("v(near_a)", "v(near_b)", 1))
    with pytest.raises(WaveformError):
        mb.measure_ramps(path, VDD)


def test_neighbour_drive_places_each_kind_on_the_victim():
    ramps_s = np.array(mb.NEIGHBOUR_RAMPS)
    edges = 0.8 * (80 * PS + ramps_s)
    swept = {"rise": (edges, 10 * PS + ramps_s / 2), "fall": (edges + 2 * PS, 12 * PS + ramps_s / 2)}
    victim = {"tx_latency_s": 5.6e-9, "phase_s": PHASES,
              "edge_s": {"rise": 0.8 * 110 * PS, "fall": 0.8 * 90 * PS}}
    drive, reached = mb.neighbour_drive(victim, swept)
    # rise: a 30 ps ramp whose mid crossing comes 25 ps after its start
    assert drive.rise_ramp_s == pytest.approx(30 * PS)
    # fall: the target is 2 ps short of the 10 ps ramp's edge, which is kept
    assert drive.fall_ramp_s == pytest.approx(10 * PS)
    lead = {"rise": 25 * PS, "fall": 17 * PS}
    assert drive.starts == pytest.approx({kind: 5.6e-9 + phase - lead[kind[0]]
                                          for kind, phase in PHASES.items()})
    assert not reached
    victim["edge_s"]["fall"] = 0.8 * 110 * PS + 2 * PS
    assert mb.neighbour_drive(victim, swept)[1]


def test_neighbour_drive_beyond_the_sweep_fails():
    ramps_s = np.array(mb.NEIGHBOUR_RAMPS)
    swept = {direction: (0.8 * (80 * PS + ramps_s), ramps_s / 2) for direction in ("rise", "fall")}
    victim = {"tx_latency_s": 5.6e-9, "phase_s": PHASES,
              "edge_s": {"rise": 300 * PS, "fall": 90 * PS}}
    with pytest.raises(mb.BlockError, match="neighbour rise"):
        mb.neighbour_drive(victim, swept)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_neighbour_decks_drive_through_the_driver_resistance_into_pads(tmp_path):
    run = mb.bench.Run("header.spice", "cells.spice", tmp_path, VDD, 50e-6, False)
    for text in (mb.ramp_deck(run), mb.neighbour_deck(run, mb.T0 + mb.NEIGHBOUR_STOP, DRIVE)):
        for side in "ab":
            assert f"rn{side} near_{side}_src near_{side} 30" in text
            assert f"xnpad_{side} near_{side} vdd 0 pad_esd" in text
        assert "set num_threads=1" in text
    assert "save v(near_a)" in mb.ramp_deck(run)
    text = mb.neighbour_deck(run, mb.T0 + mb.NEIGHBOUR_STOP, DRIVE)
    assert "save v(slicer_in) v(near_a) v(near_b)" in text
    # each neighbour sends its pulse and then the kind pattern
    words = int(mb.NEIGHBOUR_STOP / mb.WORD) + 1
    for side, word in mb.NEIGHBOUR_WORDS.items():
        line = [line for line in text.splitlines() if line.startswith(f"vn{side} ")][0]
        values = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
        bits = mb.serial_bits(words, word, mb.NEIGHBOUR_PATTERN_WORD)
        expected = np.array(mb.neighbour_points(bits, DRIVE, VDD))
        assert np.array(list(zip(values[0::2], values[1::2]))) == pytest.approx(expected, rel=1e-6)


def test_pulse_run_neighbours_hold_low_into_their_pads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    run = mb.bench.Run("header.spice", str(netlist), tmp_path, VDD, 50e-6, False)
    text = mb.transmit_deck(run, "pulse", mb.T0 + mb.PULSE_STOP, strobe_trees=False)
    for side in "ab":
        assert f"vn{side} near_{side}_src 0 0" in text
        assert f"xnpad_{side} near_{side} vdd 0 pad_esd" in text


def test_edge_after_skips_earlier_edges():
    t, pad = victim_pad(rise_edge=50 * PS, fall_edge=30 * PS)
    pattern = mb.T0 + 5.6e-9 + (8 * mb.VICTIM_PATTERN_WORD + 1) * mb.UI
    assert mb.edge_after(t, pad, VDD, "fall", 0.0) == pytest.approx(24 * PS, abs=0.05 * PS)
    assert mb.edge_after(t, pad, VDD, "rise", pattern - mb.UI / 2) == pytest.approx(40 * PS, abs=0.05 * PS)
    with pytest.raises(mb.BlockError, match="no rise"):
        mb.edge_after(t, pad, VDD, "rise", t[-1] - mb.UI)
