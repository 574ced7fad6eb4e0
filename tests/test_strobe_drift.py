# ---------------------------------------------------------------------------
# test_strobe_drift.py    warm-up drift in the parameters and the model
# ---------------------------------------------------------------------------

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from alnstrobe import model  # noqa: E402
from alnstrobe.model import FrontEnd  # noqa: E402
from alnstrobe.model_params import ModelParams, ModelParamsError  # noqa: E402
from test_model import CODE, MID, STROBE, Run, one_tap, random_words  # noqa: E402

PS = 1e-12
NS = 1e-9
DRIFT = {"time_s": [0.0, 10 * NS, 24 * NS], "delay_s": [-20 * PS, -8 * PS, 0.0]}


def with_drift(drift=DRIFT):
    data = one_tap().to_dict()
    data["strobe_drift"] = copy.deepcopy(drift)
    return ModelParams.from_dict(data)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_drift_reads_between_and_beyond_its_points():
    drift = with_drift().strobe_drift
    assert drift.at(0.0) == pytest.approx(-20 * PS)
    assert drift.at(5 * NS) == pytest.approx(-14 * PS)
    assert drift.at(17 * NS) == pytest.approx(-4 * PS)
    assert drift.at(30 * NS) == 0.0
    assert drift.at(-1 * NS) == 0.0


def test_drift_survives_a_round_trip():
    params = with_drift()
    again = ModelParams.from_dict(json.loads(json.dumps(params.to_dict())))
    assert list(again.strobe_drift.delay_s) == DRIFT["delay_s"]


@pytest.mark.parametrize("drift, message", [
    ({"time_s": [0.0, 24 * NS]}, "strobe_drift lacks delay_s"),
    ({"time_s": [0.0], "delay_s": [0.0]}, "at least 2 values"),
    ({"time_s": [0.0, 10 * NS, 24 * NS], "delay_s": [-20 * PS, 0.0]}, "must hold 3 values"),
    ({"time_s": [0.0, 10 * NS, 10 * NS], "delay_s": [-20 * PS, -8 * PS, 0.0]}, "rise at every"),
    ({"time_s": [-1 * NS, 10 * NS, 24 * NS], "delay_s": [-20 * PS, -8 * PS, 0.0]},
     "must not be negative"),
    ({"time_s": [0.0, 10 * NS, 24 * NS], "delay_s": [-20 * PS, -8 * PS, -1 * PS]}, "end at 0"),
    ({"time_s": [0.0, 10 * NS, 24 * NS], "delay_s": [-2e-9, -8 * PS, 0.0]}, "within 100 ps"),
    ({"time_s": [0.0, "10n", 24 * NS], "delay_s": [-20 * PS, -8 * PS, 0.0]}, "must be a number"),
    ([0.0, 24 * NS], "must be a table"),
])
def test_bad_drift_fails(drift, message):
    data = one_tap().to_dict()
    data["strobe_drift"] = drift
    with pytest.raises(ModelParamsError, match=message):
        ModelParams.from_dict(data)


def test_parameters_without_drift_fail():
    data = one_tap().to_dict()
    data.pop("strobe_drift")
    with pytest.raises(ModelParamsError, match="lacks strobe_drift"):
        ModelParams.from_dict(data)


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def departures(params, words=16, rest_words=0):
    """Each strobe rise's arrival at clk less its place on the table."""
    fe = FrontEnd(params, seed=3, noise_v_rms=0, rj_s_rms=0, dj_s_pp=0)
    arrivals = []
    original = fe._depart

    def depart(delay_code, stop):
        original(delay_code, stop)
        arrivals.extend(arrival for arrival in fe.arrivals if arrival not in arrivals)
    fe._depart = depart
    run = Run(fe, random_words(words * 2 + rest_words + 20))
    run.start()
    for count, strobe in ((words, STROBE), (rest_words, 0), (words, STROBE)):
        for _ in range(count):
            tx = [int(w) for w in run.words[fe.word]] + [strobe]
            fe.c4_cycle(tx, CODE, 32, MID, False, False, True, False)
    rise_path = params.strobe.rise_sample_s[CODE] - params.tx_latency_s
    leaves = {}
    for time, bit, word, slot in arrivals:
        if bit:
            leave = word * 4 * NS + params.tx_latency_s + slot * params.ui_s
            leaves[leave] = time - leave - rise_path
    return leaves


def test_edges_after_a_start_arrive_by_the_drift():
    params = with_drift()
    offsets = departures(params)
    leaves = sorted(offsets)
    start = leaves[0]
    for leave in leaves:
        assert offsets[leave] == pytest.approx(params.strobe_drift.at(leave - start), abs=1e-18)
    assert offsets[start] == pytest.approx(-20 * PS)
    assert offsets[start + 10 * NS] == pytest.approx(-8 * PS)
    assert offsets[leaves[-1]] == pytest.approx(0.0, abs=1e-18)


def test_drift_starts_again_after_a_rest_only():
    params = with_drift()
    short = departures(params, words=8, rest_words=1)
    long = departures(params, words=8, rest_words=3)
    # one word of rest is 4 ns, under STROBE_REST_S; three are 12 ns
    assert 4 * NS < model.STROBE_REST_S < 12 * NS
    restart_short = min(leave for leave in short if leave > sorted(short)[0] + 35.9 * NS)
    restart_long = min(leave for leave in long if leave > sorted(long)[0] + 43.9 * NS)
    assert short[restart_short] == pytest.approx(0.0, abs=1e-18)
    assert long[restart_long] == pytest.approx(-20 * PS)


def test_no_drift_leaves_the_table_times():
    flat = with_drift({"time_s": [0.0, 24 * NS], "delay_s": [0.0, 0.0]})
    assert np.abs(list(departures(flat).values())).max() < 1e-18
