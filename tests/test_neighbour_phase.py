# ---------------------------------------------------------------------------
# test_neighbour_phase.py    eye width against the neighbours' phase
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import stat_eye  # noqa: E402
from alnstrobe.model_params import ModelParams, Pulse  # noqa: E402

PS = 1e-12
UI = 500 * PS
DT = 5 * PS


def spike_pulse(spike=-0.06):
    """A 100 mV victim bit from 100 to 600 ps, and neighbour a's 50 ps spike
    at the start of its own bit, from 100 to 150 ps."""
    index = np.arange(240)
    victim = np.where((index >= 20) & (index < 120), 0.1, 0.0)
    lower = np.where((index >= 20) & (index < 30), spike, 0.0)
    return Pulse(dt_s=DT, t0_s=0.0, victim_v=victim, neighbour_a_v=lower,
                 neighbour_b_v=np.zeros(index.size), baseline_v=0.0)


class Params:
    ui_s = UI

    def __init__(self, pulse):
        self.pulse = pulse


# ---------------------------------------------------------------------------
# Delayed neighbours
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [75 * PS, -40 * PS])
def test_delayed_neighbours_move_only_the_neighbours(delay):
    pulse = spike_pulse()
    moved = stat_eye.delayed_neighbours(pulse, delay)
    times = moved.t0_s + moved.dt_s * np.arange(moved.victim_v.size)
    spike = times[moved.neighbour_a_v < 0]
    assert spike[0] == pytest.approx(100 * PS + delay)
    assert spike[-1] == pytest.approx(145 * PS + delay)
    victim = times[moved.victim_v > 0]
    assert (victim[0], victim[-1]) == (pytest.approx(100 * PS), pytest.approx(595 * PS))
    # nothing of either response is cut
    assert moved.neighbour_a_v.sum() == pytest.approx(pulse.neighbour_a_v.sum())
    assert moved.victim_v.sum() == pytest.approx(pulse.victim_v.sum())


def test_delayed_neighbours_need_a_finite_delay():
    with pytest.raises(stat_eye.StatEyeError, match="finite"):
        stat_eye.delayed_neighbours(spike_pulse(), float("nan"))


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def sweep():
    return stat_eye.phase_sweep(Params(spike_pulse()), 0.05, 0.5e-3, 10 * PS, 0.0, steps=4)


def test_sweep_covers_one_ui_in_steps(sweep):
    assert [point.delay_s for point in sweep] == pytest.approx([0.0, 125 * PS, -250 * PS, -125 * PS])
    assert 10 <= stat_eye.PHASE_STEPS <= 20


def by_hand(delay_samples):
    """The spike pulse with neighbour a moved by whole samples on a grid
    padded by 60 samples at each end, built without delayed_neighbours."""
    pulse = spike_pulse()
    pad = 60
    victim = np.concatenate((np.zeros(pad), pulse.victim_v, np.zeros(pad)))
    lower = np.zeros(victim.size)
    lower[pad + delay_samples:pad + delay_samples + pulse.neighbour_a_v.size] = pulse.neighbour_a_v
    return Pulse(dt_s=DT, t0_s=-pad * DT, victim_v=victim, neighbour_a_v=lower,
                 neighbour_b_v=np.zeros(victim.size), baseline_v=0.0)


def test_sweep_matches_pulses_moved_by_hand(sweep):
    from alnstrobe.model import PulseTable

    widths = []
    for samples in (0, 25, -50, -25):
        pulses = PulseTable(by_hand(samples), UI)
        widths.append(stat_eye.bathtub(pulses, 0.05, 0.5e-3, 10 * PS, 0.0,
                                       pulses.bit_centre_s()).width_ui)
    assert [point.width_ui for point in sweep] == pytest.approx(widths, abs=1e-9)
    worst = stat_eye.worst_phase(sweep)
    assert worst.width_ui == pytest.approx(min(widths), abs=1e-9)
    # the spike on the bit's start leaves 450 ps less a jitter margin at each
    # end, and 125 ps later it leaves 325 ps
    assert 0.5 < sweep[0].width_ui < 0.9
    assert sweep[0].width_ui - sweep[1].width_ui == pytest.approx(0.25, abs=0.004)


def test_small_spike_leaves_every_phase_alike():
    flat = stat_eye.phase_sweep(Params(spike_pulse(-0.01)), 0.05, 0.5e-3, 10 * PS, 0.0, steps=4)
    widths = [point.width_ui for point in flat]
    assert max(widths) - min(widths) < 0.002


def test_phase_zero_is_the_budget_eye():
    data = json.loads((CASES / "model_params_handmade.json").read_text())
    params = ModelParams.from_dict(data)
    rows = {row.name: row for row in stat_eye.budgets(params, 35, 32)}
    points = stat_eye.phase_sweep(params, params.vref_v[32], 1e-3, 2e-12, 20e-12, steps=2)
    assert points[0].width_ui == pytest.approx(rows["eye width at 1e-12"].value, abs=1e-9)


def test_worst_phase_in_both_orders_and_ties():
    a = stat_eye.PhasePoint(0.0, 0.8)
    b = stat_eye.PhasePoint(100 * PS, 0.6)
    c = stat_eye.PhasePoint(-50 * PS, 0.6)
    assert stat_eye.worst_phase([a, b]) == b
    assert stat_eye.worst_phase([b, a]) == b
    assert stat_eye.worst_phase([a, c, b]) == c
    with pytest.raises(stat_eye.StatEyeError, match="no neighbour phases"):
        stat_eye.worst_phase([])


@pytest.mark.parametrize("steps", [0, 2.5, True])
def test_sweep_needs_whole_steps(steps):
    with pytest.raises(stat_eye.StatEyeError, match="whole number"):
        stat_eye.phase_sweep(Params(spike_pulse()), 0.05, 0.5e-3, 10 * PS, 0.0, steps=steps)


def test_phase_table_lists_every_delay(sweep):
    text = stat_eye.format_phase_sweep(sweep)
    assert text.count(" UI") == len(sweep)
    assert "125.0 ps" in text and "-250.0 ps" in text
