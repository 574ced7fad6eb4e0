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
from alnstrobe.pad_edges import Drive  # noqa: E402
from alnstrobe.waveform import WaveformError  # noqa: E402

PS = 1e-12
VDD = 1.2
DRIVE = Drive(rise_start_s=(5.55e-9, 5.58e-9), fall_start_s=(5.57e-9, 5.52e-9),
              rise_ramp_s=20 * PS, fall_ramp_s=10 * PS)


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

def test_neighbour_points_follow_each_direction():
    points = mb.neighbour_points([0, 1, 1, 0, 1], DRIVE, VDD)
    # odd slots 1 and 3 take the odd starts, slot 4 the even one
    rise1 = mb.T0 + DRIVE.rise_start_s[1] + 1 * mb.UI
    fall3 = mb.T0 + DRIVE.fall_start_s[1] + 3 * mb.UI
    rise4 = mb.T0 + DRIVE.rise_start_s[0] + 4 * mb.UI
    expected = [(0.0, 0.0), (rise1, 0.0), (rise1 + 20 * PS, VDD), (fall3, VDD),
                (fall3 + 10 * PS, 0.0), (rise4, 0.0), (rise4 + 20 * PS, VDD)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-18)
    # a line that starts high holds the supply from time 0
    assert np.array(mb.neighbour_points([1, 1, 0], DRIVE, VDD)[:2]) == pytest.approx(
        np.array([(0.0, VDD), (mb.T0 + DRIVE.fall_start_s[0] + 2 * mb.UI, VDD)]), abs=1e-18)


def test_neighbour_points_refuse_overlapping_edges():
    late_fall = DRIVE._replace(fall_start_s=(DRIVE.rise_start_s[1] - mb.UI, 0.0))
    with pytest.raises(mb.BlockError, match="before the one ahead"):
        mb.neighbour_points([0, 1, 0], late_fall, VDD)


# ---------------------------------------------------------------------------
# Victim edges
# ---------------------------------------------------------------------------

def victim_pad(latency=5.6e-9, width=mb.UI + 12 * PS, rise_edge=50 * PS, fall_edge=40 * PS,
               odd_rise=25 * PS, odd_width=mb.UI - 40 * PS):
    """The victim's even-slot pulse, and its odd-slot pulse moved by odd_rise."""
    t = np.arange(0, mb.T0 + mb.PULSE_STOP, 1 * PS)
    corners = [(0, 0)]
    for rise, length in ((mb.T0 + mb.VICTIM_WORD * mb.WORD + latency, width),
                         (mb.T0 + mb.VICTIM_ODD_WORD * mb.WORD + latency + mb.UI + odd_rise,
                          odd_width)):
        fall = rise + length
        corners += [(rise - rise_edge / 2, 0), (rise + rise_edge / 2, VDD),
                    (fall - fall_edge / 2, VDD), (fall + fall_edge / 2, 0)]
    return t, ramps(t, corners + [(t[-1], 0)])


def test_victim_edges_known_answer():
    t, pad = victim_pad()
    victim = mb.victim_edges(t, pad, VDD)
    assert victim["tx_latency_s"] == pytest.approx(5.6e-9, abs=0.05 * PS)
    # slot 0 rises on the grid and slot 1 falls 12 ps late; slot 1 rises 25 ps
    # late and slot 2 falls 40 ps earlier than that
    assert victim["phase_s"] == {("rise", 0): 0.0, ("fall", 1): pytest.approx(12 * PS, abs=0.05 * PS),
                                 ("rise", 1): pytest.approx(25 * PS, abs=0.05 * PS),
                                 ("fall", 0): pytest.approx(-15 * PS, abs=0.05 * PS)}
    # linear edges run 10 to 90% in 0.8 of their length
    assert victim["edge_s"]["rise"] == pytest.approx(40 * PS, abs=0.05 * PS)
    assert victim["edge_s"]["fall"] == pytest.approx(32 * PS, abs=0.05 * PS)


def test_victim_edges_of_a_wrong_pulse_fail():
    t, pad = victim_pad(width=2 * mb.UI)
    with pytest.raises(mb.BlockError, match="one UI expected"):
        mb.victim_edges(t, pad, VDD)
    t, pad = victim_pad(odd_width=0.5 * mb.UI)
    with pytest.raises(mb.BlockError, match="slot 1 of word 2"):
        mb.victim_edges(t, pad, VDD)
    t, pad = victim_pad()
    with pytest.raises(mb.BlockError):
        mb.victim_edges(t, np.minimum(pad, 0.45 * VDD), VDD)


# ---------------------------------------------------------------------------
# Ramp sweep
# ---------------------------------------------------------------------------

def ramp_pad(path, slow_by=0.0):
    """Near pad of a sweep where each ramp gives a linear pad edge of 80 ps
    plus the ramp, crossing mid-supply 10 ps plus half the ramp after its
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


def test_neighbour_drive_places_each_direction_on_the_victim():
    ramps_s = np.array(mb.NEIGHBOUR_RAMPS)
    edges = 0.8 * (80 * PS + ramps_s)
    swept = {"rise": (edges, 10 * PS + ramps_s / 2), "fall": (edges + 2 * PS, 12 * PS + ramps_s / 2)}
    phases = {("rise", 0): 0.0, ("rise", 1): 21 * PS, ("fall", 0): 30 * PS, ("fall", 1): 8 * PS}
    victim = {"tx_latency_s": 5.6e-9, "phase_s": phases,
              "edge_s": {"rise": 0.8 * 110 * PS, "fall": 0.8 * 90 * PS}}
    drive, reached = mb.neighbour_drive(victim, swept)
    # rise: a 30 ps ramp whose mid crossing comes 25 ps after its start
    assert drive.rise_ramp_s == pytest.approx(30 * PS)
    assert drive.rise_start_s == pytest.approx((5.6e-9 - 25 * PS, 5.6e-9 + 21 * PS - 25 * PS))
    # fall: the target is 2 ps short of the 10 ps ramp's edge, which is kept
    assert drive.fall_ramp_s == pytest.approx(10 * PS)
    assert drive.fall_start_s == pytest.approx((5.6e-9 + 30 * PS - 17 * PS, 5.6e-9 + 8 * PS - 17 * PS))
    assert not reached
    victim["edge_s"]["fall"] = 0.8 * 110 * PS + 2 * PS
    assert mb.neighbour_drive(victim, swept)[1]


def test_neighbour_drive_beyond_the_sweep_fails():
    ramps_s = np.array(mb.NEIGHBOUR_RAMPS)
    swept = {direction: (0.8 * (80 * PS + ramps_s), ramps_s / 2) for direction in ("rise", "fall")}
    victim = {"tx_latency_s": 5.6e-9, "phase_s": {kind: 0.0 for kind in mb.pad_edges.KINDS},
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
    # each neighbour rises in slot 0 of its word and in slot 1 of the odd-slot word
    for side, word in mb.NEIGHBOUR_WORDS.items():
        line = [line for line in text.splitlines() if line.startswith(f"vn{side} ")][0]
        values = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
        rises = [values[k] for k in range(2, len(values) - 2, 2)
                 if values[k + 1] == 0 and values[k + 3] == VDD]
        assert rises == pytest.approx([
            mb.T0 + DRIVE.rise_start_s[0] + 8 * word * mb.UI,
            mb.T0 + DRIVE.rise_start_s[1] + (8 * mb.NEIGHBOUR_ODD_WORD + 1) * mb.UI], abs=1e-15)


def test_pulse_run_neighbours_hold_low_into_their_pads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    run = mb.bench.Run("header.spice", str(netlist), tmp_path, VDD, 50e-6, False)
    text = mb.transmit_deck(run, "pulse", mb.T0 + mb.PULSE_STOP, strobe_trees=False)
    for side in "ab":
        assert f"vn{side} near_{side}_src 0 0" in text
        assert f"xnpad_{side} near_{side} vdd 0 pad_esd" in text


def test_edge_after_skips_earlier_edges():
    t, pad = victim_pad(rise_edge=50 * PS, fall_edge=40 * PS)
    odd = mb.T0 + mb.VICTIM_ODD_WORD * mb.WORD + 5.6e-9 + mb.UI
    assert mb.edge_after(t, pad, VDD, "fall", 0.0) == pytest.approx(32 * PS, abs=0.05 * PS)
    assert mb.edge_after(t, pad, VDD, "rise", odd - mb.UI) == pytest.approx(40 * PS, abs=0.05 * PS)
    with pytest.raises(mb.BlockError, match="no rise"):
        mb.edge_after(t, pad, VDD, "rise", odd + mb.UI / 2)
