# ---------------------------------------------------------------------------
# test_stat_eye.py    statistical eye against closed forms
# ---------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import stat_eye  # noqa: E402
from alnstrobe.model import FrontEnd, PulseTable  # noqa: E402
from alnstrobe.model_params import ModelParams, Pulse  # noqa: E402
from alnstrobe.prbs import neighbour_seeds, prbs7  # noqa: E402
from test_model import Run, load_mutant, random_words, serial_bits, stream  # noqa: E402

PS = 1e-12
UI = 500 * PS


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def rectangles(cursors, lower=(), upper=(), dt=1 * PS, edge=50 * PS):
    """Pulses that hold cursor k over the k-th UI after the edge."""
    count = int((edge + (len(cursors) + 1) * UI) / dt)
    t = dt * np.arange(count)

    def shape(values):
        v = np.zeros(count)
        for k, value in enumerate(values):
            v[(t >= edge + k * UI) & (t < edge + (k + 1) * UI)] = value
        return v

    pulse = Pulse(dt_s=dt, t0_s=0.0, victim_v=shape(cursors), neighbour_a_v=shape(lower),
                  neighbour_b_v=shape(upper), baseline_v=0.0)
    return PulseTable(pulse, UI)


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------

def test_q_function_values():
    assert stat_eye.q_function([0.0, 1.0, 5.0, 7.034])[:3] == pytest.approx([0.5, 0.158655, 2.8665e-7], rel=1e-4)
    assert stat_eye.q_function([7.034])[0] == pytest.approx(1e-12, rel=0.01)


@pytest.mark.parametrize("threshold, expected", [
    (0.05, q(5)),
    (0.06, 0.5 * (q(4) + q(6))),
    (0.04, 0.5 * (q(6) + q(4))),
    (0.07, 0.5 * (q(3) + q(7))),
])
def test_gaussian_noise_error_rate(threshold, expected):
    pulses = rectangles([0.1])
    tub = stat_eye.bathtub(pulses, threshold, 0.01, 0.0, 0.0, pulses.bit_centre_s(), step_s=5 * PS)
    inside = np.abs(tub.offset_s) < 200 * PS
    assert tub.error_rate[inside] == pytest.approx(expected, rel=1e-3)
    assert stat_eye.error_rate_at(tub, 0.0) == pytest.approx(expected, rel=1e-3)


def test_noise_free_step_reads_half_outside_the_bit():
    pulses = rectangles([1.0])
    tub = stat_eye.bathtub(pulses, 0.5, 0.0, 0.0, 0.0, pulses.bit_centre_s(), step_s=5 * PS)
    assert np.all(tub.error_rate[np.abs(tub.offset_s) < 245 * PS] == 0)
    assert np.all(tub.error_rate[np.abs(tub.offset_s) > 255 * PS] == 0.5)


def dual_dirac_rate(offset, rj, dj):
    total = 0.0
    for sign in (1, -1):
        total += q((UI / 2 - offset - sign * dj / 2) / rj) + q((UI / 2 + offset - sign * dj / 2) / rj)
    return 0.25 * total


def dual_dirac_width(rj, dj, target=1e-12):
    low, high = 0.0, UI / 2
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if dual_dirac_rate(middle, rj, dj) <= target else (low, middle)
    return 2 * low


@pytest.mark.parametrize("rj, dj", [(2 * PS, 20 * PS), (4 * PS, 20 * PS), (2 * PS, 40 * PS), (1 * PS, 0.0)])
def test_dual_dirac_bathtub(rj, dj):
    pulses = rectangles([1.0], dt=0.1 * PS)
    tub = stat_eye.bathtub(pulses, 0.5, 0.0, rj, dj, pulses.bit_centre_s(), step_s=0.25 * PS)
    width = tub.width_ui * UI
    assert width == pytest.approx(dual_dirac_width(rj, dj), abs=0.3 * PS)

    # The textbook form takes every bit as a transition and drops the halves
    # of the dual Dirac, which moves Q^-1 from 6.85 to 7.03.
    assert width == pytest.approx(UI - dj - 2 * 7.03 * rj, abs=0.4 * rj + 0.3 * PS)

    # a rate deep in the tail is good to half a time step of edge position
    edge = UI / 2 - dj / 2
    for offset in (edge - 3 * rj, edge - 6.5 * rj, -edge + 5 * rj, -edge + 2 * rj):
        bounds = [dual_dirac_rate(offset + shift, rj, dj) for shift in (-0.15 * PS, 0.15 * PS)]
        assert min(bounds) <= stat_eye.error_rate_at(tub, offset) <= max(bounds)


def two_tap_rate(threshold, main, post, sigma):
    wrong_one = 0.5 * (q((main - threshold) / sigma) + q((main + post - threshold) / sigma))
    wrong_zero = 0.5 * (q(threshold / sigma) + q((threshold - post) / sigma))
    return 0.5 * (wrong_one + wrong_zero)


@pytest.mark.parametrize("threshold", [0.065, 0.06, 0.072])
def test_pure_isi_two_tap(threshold):
    pulses = rectangles([0.1, 0.03])
    tub = stat_eye.bathtub(pulses, threshold, 0.005, 0.0, 0.0, pulses.bit_centre_s(), step_s=5 * PS)
    expected = two_tap_rate(threshold, 0.1, 0.03, 0.005)
    assert stat_eye.error_rate_at(tub, 0.0) == pytest.approx(expected, rel=2e-3)


def test_two_tap_eye_height():
    pulses = rectangles([0.1, 0.03])
    centre = pulses.bit_centre_s()
    assert stat_eye.eye_height(pulses, 0.0, centre, 0.0) == pytest.approx(0.07)

    # inner levels 0.1 and 0.03, each edge where its own tail term reaches 1e-12
    thresholds = np.arange(0.02, 0.11, 1e-6)
    rates = np.array([two_tap_rate(v, 0.1, 0.03, 0.002) for v in thresholds])
    passing = thresholds[rates <= 1e-12]
    expected = passing[-1] - passing[0]
    assert stat_eye.eye_height(pulses, 0.0, centre, 0.002, step_v=0.1e-3) == pytest.approx(expected, abs=0.2e-3)


@pytest.mark.parametrize("lower, upper", [([0.02], [0.0]), ([0.0], [0.02]), ([0.01], [-0.01])])
def test_neighbour_cursors_enter_the_distribution(lower, upper):
    pulses = rectangles([0.1], lower, upper)
    sigma, threshold = 0.005, 0.06
    tub = stat_eye.bathtub(pulses, threshold, sigma, 0.0, 0.0, pulses.bit_centre_s(), step_s=5 * PS)
    levels = [a + b for a in (0, lower[0]) for b in (0, upper[0])]
    wrong_one = np.mean([q((0.1 + x - threshold) / sigma) for x in levels])
    wrong_zero = np.mean([q((threshold - x) / sigma) for x in levels])
    assert stat_eye.error_rate_at(tub, 0.0) == pytest.approx(0.5 * (wrong_one + wrong_zero), rel=2e-3)


def test_level_distribution_counts_patterns():
    low, pmf = stat_eye.level_distribution([0.3, -0.1, 0.3], 0.1)
    levels = (low + np.arange(pmf.size)) * 0.1
    expected = {}
    for a in (0, 0.3):
        for b in (0, -0.1):
            for c in (0, 0.3):
                key = round(a + b + c, 6)
                expected[key] = expected.get(key, 0) + 0.125
    got = {round(level, 6): p for level, p in zip(levels, pmf) if p > 0}
    assert got == pytest.approx(expected)


def test_eye_width_of_a_known_curve():
    offsets = np.linspace(-300, 300, 601) * PS
    rate = 10.0 ** (-20 + (offsets / (100 * PS)) ** 2 * 2)
    # 10^-12 where (x/100 ps)^2 = 4, so x = +-200 ps
    assert stat_eye.eye_width(offsets, rate, 1e-12) == pytest.approx(400 * PS, abs=0.5 * PS)
    assert stat_eye.eye_width(offsets, np.full(offsets.size, 1e-3), 1e-12) == 0.0
    with pytest.raises(stat_eye.StatEyeError, match="end of the grid"):
        stat_eye.eye_width(offsets, np.full(offsets.size, 1e-20), 1e-12)


def test_bad_inputs_raise():
    pulses = rectangles([0.1])
    with pytest.raises(stat_eye.StatEyeError, match="rj_s_rms"):
        stat_eye.bathtub(pulses, 0.05, 0.01, -1e-12, 0.0, pulses.bit_centre_s())
    with pytest.raises(stat_eye.StatEyeError, match="noise_v_rms"):
        stat_eye.bathtub(pulses, 0.05, float("nan"), 0.0, 0.0, pulses.bit_centre_s())
    tub = stat_eye.bathtub(pulses, 0.05, 0.01, 0.0, 0.0, pulses.bit_centre_s(), step_s=5 * PS)
    with pytest.raises(stat_eye.StatEyeError, match="outside the bathtub"):
        stat_eye.error_rate_at(tub, 1e-9)


# ---------------------------------------------------------------------------
# Deterministic eye and budgets on the hand-made case
# ---------------------------------------------------------------------------

def handmade(change=None):
    data = json.loads((CASES / "model_params_handmade.json").read_text())
    if change:
        change(data)
    return ModelParams.from_dict(data)


def lane_patterns(words=24):
    """Zero words and then PRBS7 on the victim, other seeds on the neighbours."""
    count = 8 * words
    lower_seed, upper_seed = neighbour_seeds()
    victim = np.concatenate((np.zeros(32, dtype=np.uint8), prbs7(0x7F, count - 32)))
    return victim, prbs7(lower_seed, count), prbs7(upper_seed, count)


def sharp_edges(data):
    pulse = data["pulse"]
    t = pulse["t0_s"] + pulse["dt_s"] * np.arange(len(pulse["victim_v"]))
    edge = data["tx_latency_s"] + 30 * PS
    pulse["victim_v"] = list(1.2 * ((t >= edge - 1 * PS) & (t < edge + UI - 1 * PS)))
    pulse["neighbour_a_v"] = [0.0] * len(t)
    pulse["neighbour_b_v"] = [0.0] * len(t)


def test_deterministic_eye_of_sharp_edges():
    params = handmade(sharp_edges)
    victim, lower, upper = lane_patterns()
    rise, fall = stat_eye.deterministic_eye(params, 35, 0.6, victim, lower, upper, first_word=4)
    # data crossings 5.6045 ns + k UI, clk rise 4 words later at 9.3845 ns + 16 ns
    setup = (params.strobe.rise_sample_s[35] - 5604.5 * PS) % UI
    assert rise.eye_width_ui == pytest.approx(1.0, abs=0.01)
    assert rise.setup_ps == pytest.approx(setup / PS, abs=1.0)
    assert rise.hold_ps == pytest.approx(500 - setup / PS, abs=1.0)
    assert fall.setup_ps == pytest.approx(rise.setup_ps + 0.5, abs=0.2)


def test_deterministic_eye_of_the_handmade_lane():
    params = handmade()
    victim, lower, upper = lane_patterns()
    rise, fall = stat_eye.deterministic_eye(params, 35, params.vref_v[32], victim, lower, upper, first_word=4)
    # neighbour bumps sit on the data edges, so they widen the crossing band
    quiet = handmade(lambda d: d["pulse"].update(neighbour_a_v=[0.0] * 400, neighbour_b_v=[0.0] * 400))
    rise_quiet, _ = stat_eye.deterministic_eye(quiet, 35, quiet.vref_v[32], victim, lower, upper, first_word=4)
    assert 0.8 < rise.eye_width_ui < rise_quiet.eye_width_ui <= 1.0
    assert rise.setup_ps + rise.hold_ps == pytest.approx(rise.eye_width_ui * 500, abs=0.01)
    assert fall.setup_ps > 0 and fall.hold_ps > 0


def test_handmade_budgets():
    rows = {row.name: row for row in stat_eye.budgets(handmade(), 35, 32)}
    assert rows["clk to clkb skew from one half period"].value == pytest.approx(0.5, abs=0.01)
    # codes 37 and 38, where the recorded sweep meets the linear span
    assert rows["largest delay step (centring error)"].value == \
        pytest.approx(3779.5 + 3 * 1117 / 63 - 3811.4, abs=0.01)
    assert rows["residual offset after trim, half the largest step near code 32"].value == \
        pytest.approx(127 / 32 / 2, abs=0.01)
    assert rows["sampling instant after the bit centre"].value == pytest.approx(23.6, abs=1.0)
    assert 0.8 < rows["eye width at 1e-12"].value < 0.95
    text = stat_eye.format_budgets(list(rows.values()), "hand-made case")
    assert "at most 150" in text and "<1e-200" in text
    # each neighbour's bump reaches 75 or 60 mV on a data edge, on one side of quiet
    assert rows["crosstalk from both neighbours, largest swing from quiet in the UI"].value == \
        pytest.approx(135.0, abs=2.0)


def test_budget_crosstalk_of_rectangular_neighbours():
    rows = {row.name: row for row in stat_eye.budgets(handmade(sharp_edges), 35, 32)}
    assert rows["crosstalk from both neighbours, largest swing from quiet in the UI"].value == 0.0

    def coupled(data):
        sharp_edges(data)
        shape = np.array(data["pulse"]["victim_v"]) / 1.2
        data["pulse"]["neighbour_a_v"] = list(0.02 * shape)
        data["pulse"]["neighbour_b_v"] = list(-0.03 * shape)

    rows = {row.name: row for row in stat_eye.budgets(handmade(coupled), 35, 32)}
    assert rows["crosstalk from both neighbours, eye closure at the instant"].value == pytest.approx(50.0, abs=0.5)
    assert rows["crosstalk from both neighbours, largest swing from quiet in the UI"].value == \
        pytest.approx(30.0, abs=0.5)
    assert rows["crosstalk from both neighbours, rms at the instant"].value == \
        pytest.approx(math.sqrt(20 ** 2 + 30 ** 2) / 2, abs=0.5)
    assert rows["inner eye height without noise"].value == pytest.approx(1200 - 50, abs=1.0)


def test_budgets_reject_a_code_out_of_range():
    with pytest.raises(stat_eye.StatEyeError, match="delay code must be 0 to 63"):
        stat_eye.budgets(handmade(), 64, 32)


def test_command_line(capsys, tmp_path):
    assert stat_eye.main([str(CASES / "model_params_handmade.json"), "--delay-code", "35",
                          "--vref-code", "32"]) == 0
    out = capsys.readouterr().out
    assert "eye width at 1e-12" in out and "2 ps rms random" in out
    assert stat_eye.main([str(tmp_path / "absent.json"), "--delay-code", "35", "--vref-code", "32"]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"corner\": ")
    assert stat_eye.main([str(garbled), "--delay-code", "35", "--vref-code", "32"]) == 1


def test_pattern_lengths_must_agree():
    with pytest.raises(stat_eye.StatEyeError, match="neighbour pattern"):
        victim, lower, upper = lane_patterns()
        stat_eye.deterministic_eye(handmade(), 35, 0.6, victim, lower[:-1], upper, first_word=4)


# ---------------------------------------------------------------------------
# Planted bugs
# ---------------------------------------------------------------------------
# Each patch is applied to a copy of stat_eye.py, and the closed forms below
# must then fail.

PLANTED = {
    "noise": """\
Deliberate test bug, applied by this file to a copy only.
It doubles the noise that the slicer decisions see.

--- a/python/alnstrobe/stat_eye.py
+++ b/python/alnstrobe/stat_eye.py
@@ -1,1 +1,1 @@
-        self.sigma = sigma
+        self.sigma = 2 * sigma
""",
    "dual_dirac": """\
Deliberate test bug, applied by this file to a copy only.
It places each Dirac a whole DJ from the centre instead of half.

--- a/python/alnstrobe/stat_eye.py
+++ b/python/alnstrobe/stat_eye.py
@@ -1,1 +1,1 @@
-    shift = int(round(half_dj / step_s))
+    shift = int(round(dj_s_pp / step_s))
""",
    "random_jitter": """\
Deliberate test bug, applied by this file to a copy only.
It smears the bathtub with twice the random jitter.

--- a/python/alnstrobe/stat_eye.py
+++ b/python/alnstrobe/stat_eye.py
@@ -1,1 +1,1 @@
-    kernel = gaussian_bin_masses(np.arange(-spread, spread + 1) * step_s, step_s, rj_s_rms)
+    kernel = gaussian_bin_masses(np.arange(-spread, spread + 1) * step_s, step_s, 2 * rj_s_rms)
""",
    "post_cursor": """\
Deliberate test bug, applied by this file to a copy only.
It leaves the victim's own ISI out of the level distribution.

--- a/python/alnstrobe/stat_eye.py
+++ b/python/alnstrobe/stat_eye.py
@@ -1,1 +1,1 @@
-        others = np.concatenate((values[0][j != 0], values[1], values[2]))
+        others = np.concatenate((values[1], values[2]))
""",
}


def check_closed_forms(module):
    pulses = rectangles([0.1])
    tub = module.bathtub(pulses, 0.06, 0.01, 0.0, 0.0, pulses.bit_centre_s(), step_s=5 * PS)
    assert module.error_rate_at(tub, 0.0) == pytest.approx(0.5 * (q(4) + q(6)), rel=1e-3)

    pulses = rectangles([1.0], dt=0.1 * PS)
    tub = module.bathtub(pulses, 0.5, 0.0, 2 * PS, 20 * PS, pulses.bit_centre_s(), step_s=0.25 * PS)
    assert tub.width_ui * UI == pytest.approx(dual_dirac_width(2 * PS, 20 * PS), abs=0.3 * PS)

    pulses = rectangles([0.1, 0.03])
    tub = module.bathtub(pulses, 0.06, 0.005, 0.0, 0.0, pulses.bit_centre_s(), step_s=5 * PS)
    assert module.error_rate_at(tub, 0.0) == pytest.approx(two_tap_rate(0.06, 0.1, 0.03, 0.005), rel=2e-3)


def test_closed_forms_hold():
    check_closed_forms(stat_eye)


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_bug_is_caught(name):
    module = load_mutant("stat_eye.py", PLANTED[name], name)
    with pytest.raises(AssertionError):
        check_closed_forms(module)


def test_front_end_error_rate_matches_the_bathtub():
    # At delay code 47 the hand-made lane samples 236 ps after the bit centre,
    # on the bathtub's wall, where the estimate is a few percent.
    params = handmade()
    pulses = PulseTable(params.pulse, params.ui_s)
    tub = stat_eye.bathtub(pulses, params.vref_v[32], 1e-3, 2e-12, 20e-12, pulses.bit_centre_s())
    fe = FrontEnd(params, seed=3, slicer_offsets_v=np.zeros(16))
    words = random_words(700, seed=11)
    run = Run(fe, words)
    first = run.start(code=47)
    run.cycles(600, code=47)
    received = stream(run.after(first)[1:])
    start = 8 * first + fe.latency_bits(47)
    wrong = received != serial_bits(words)[:, start:start + received.shape[1]]
    for parity, slicer in ((0, "rise"), (1, "fall")):
        estimate = stat_eye.error_rate_at(tub, fe.sampling_phase_ui(47, slicer) * UI)
        assert 0.01 < estimate < 0.1
        assert wrong[:, parity::2].mean() == pytest.approx(estimate, rel=0.25)
