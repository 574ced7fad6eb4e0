# ---------------------------------------------------------------------------
# test_timestep.py    time-step settings and the lane's time-step error
# ---------------------------------------------------------------------------

import sys
from pathlib import Path
from typing import NamedTuple

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from alnstrobe import strobe_path, timestep  # noqa: E402
from alnstrobe.timestep import TimeStepError, timestep_error  # noqa: E402

PS = 1e-12


class Delays(NamedTuple):
    clk: float
    clkb: float


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

def test_reference_is_limited_to_2p5_ps():
    assert timestep.REFERENCE.limit == 2.5e-12
    assert timestep.REFERENCE.tran(8e-9) == "tran 2.5e-12 8.000000e-09 0 2.5e-12"


def test_lines_put_the_options_before_the_tran():
    step = timestep.TimeStep(5e-12, 20e-12, ("trtol=2", "method=gear"))
    assert step.lines(1e-8) == ["option trtol=2", "option method=gear",
                                "tran 5e-12 1.000000e-08 0 2e-11"]


def test_anchor_run_alone_takes_the_timing_setting(tmp_path):
    text = strobe_path.static_deck("h.spice", "n.spice", 1.2, 50e-6, [32, 7], [9e-9, 8e-9],
                                   "light", "warm", step=timestep.TIMING)
    assert text.count("\n".join(timestep.TIMING.lines(9e-9))) == 1
    composed = strobe_path.static_deck("h.spice", "n.spice", 1.2, 50e-6, [7], [8e-9],
                                       "light", "cells")
    assert "tran 1e-11 8.000000e-09 0 1e-11" in composed


# ---------------------------------------------------------------------------
# Error figure
# ---------------------------------------------------------------------------

def test_error_known_answer():
    error, (clk, clkb) = timestep_error(Delays(3100 * PS, 3600 * PS), Delays(3090 * PS, 3597 * PS))
    assert error == pytest.approx(10 * PS)
    assert clk == pytest.approx(10 * PS) and clkb == pytest.approx(3 * PS)


def test_error_takes_the_worse_edge_in_either_order():
    worse_clk = timestep_error(Delays(3104 * PS, 3600 * PS), Delays(3100 * PS, 3599 * PS))[0]
    worse_clkb = timestep_error(Delays(3101 * PS, 3600 * PS), Delays(3100 * PS, 3596 * PS))[0]
    assert worse_clk == pytest.approx(4 * PS)
    assert worse_clkb == pytest.approx(4 * PS)


def test_error_is_a_magnitude_with_signed_parts():
    error, (clk, clkb) = timestep_error(Delays(3090 * PS, 3590 * PS), Delays(3100 * PS, 3592 * PS))
    assert error == pytest.approx(10 * PS)
    assert clk == pytest.approx(-10 * PS) and clkb == pytest.approx(-2 * PS)


@pytest.mark.parametrize("timed, reference, message", [
    (Delays(float("nan"), 3600 * PS), Delays(3100 * PS, 3600 * PS), "clk delay is nan"),
    (Delays(3100 * PS, -1.0), Delays(3100 * PS, 3600 * PS), "clkb delay is -1.0"),
    (Delays(3100 * PS, 3600 * PS), (3100 * PS, 3600 * PS), "reference run's clk delay is None"),
    (Delays(3100 * PS, "3600p"), Delays(3100 * PS, 3600 * PS), "not a positive number"),
    (Delays(3600 * PS, 3100 * PS), Delays(3100 * PS, 3600 * PS), "does not follow"),
    (Delays(3100 * PS, 3600 * PS), Delays(2100 * PS, 2600 * PS), "timed different edges"),
])
def test_garbled_runs_fail(timed, reference, message):
    with pytest.raises(TimeStepError, match=message):
        timestep_error(timed, reference)


def test_lane_prints_the_error_and_its_parts():
    figures = lane.timestep_figures(Delays(3101 * PS, 3598 * PS), Delays(3100 * PS, 3601 * PS))
    assert figures == {"timestep_error_ps": pytest.approx(3.0),
                       "timestep_clk_error_ps": pytest.approx(1.0),
                       "timestep_clkb_error_ps": pytest.approx(-3.0)}


def test_lane_reference_runs_the_trained_code_on_both_settings(monkeypatch, tmp_path):
    calls = []

    def static_runs(*args, step=None):
        codes, stops, loads, prefix = args[5:9]
        calls.append((codes, stops, loads, prefix, step))
        return {codes[0]: Delays(3100 * PS, 3600 * PS)}
    monkeypatch.setattr(lane.strobe_path, "static_runs", static_runs)
    run = lane.bench.Run("h.spice", "n.spice", tmp_path, 1.2, 50e-6, False)
    lane.timestep_runs(run, tmp_path, 19)
    assert [(c[0], c[2], c[4]) for c in calls] == [([19], "pins", timestep.TIMING),
                                                   ([19], "pins", timestep.REFERENCE)]
    # the reference stops 0.1 ns after the third pulse's clkb rise, which
    # starts at 0.05 ns
    assert calls[1][1] == [pytest.approx(0.05e-9 + 2e-9 + 3600 * PS + 0.1e-9)]


def test_sweep_runs_only_its_warmed_anchor_on_the_timing_setting(monkeypatch, tmp_path):
    steps = {}
    truth = strobe_path.StaticEdge(None, None, 3.1e-9, 3.6e-9, 3.58e-9, 2.9e-9, 0.0)

    def static_runs(header, netlist, vdd, iref, workdir, codes, stops, loads, prefix,
                    edge=3, drift_limit=None, step=None):
        steps[prefix] = step
        if prefix.endswith("cells"):
            raise RuntimeError("stop after the runs are asked")
        return {code: truth for code in codes}

    monkeypatch.setattr(strobe_path, "static_runs", static_runs)
    monkeypatch.setattr(strobe_path, "read_static", lambda *args, **kwargs: truth)
    with pytest.raises(RuntimeError, match="stop after"):
        strobe_path.path_sweep("h.spice", "n.spice", 1.2, 50e-6, tmp_path)
    assert steps == {"strobe_path_warm": timestep.TIMING, "strobe_path_cells": None}
