# ---------------------------------------------------------------------------
# test_model_params.py    model parameter file checks
# ---------------------------------------------------------------------------
import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe.model_params import ModelParamsError, load, save  # noqa: E402

HANDMADE = CASES / "model_params_handmade.json"

PS = 1e-12


# ---------------------------------------------------------------------------
# Hand-made typical case
# ---------------------------------------------------------------------------

def _edge(t, duration):
    """Raised-cosine step, 50% at t = 0."""
    x = np.clip((t + duration / 2) / duration, 0.0, 1.0)
    return 0.5 * (1 - np.cos(math.pi * x))


def handmade_case():
    """Typical-corner parameters typed in from the first lane's figures.

    The far-pad edge is a raised cosine of 68 ps (40 ps 10 to 90%). A 6%
    share of the swing arrives with a 250 ps time constant for the loss of
    the 2 dB line, and each edge rings by 20% of the swing (200 ps period,
    100 ps decay) because the 30 ohm driver sits below the line impedance
    and the far end is open. Each neighbour couples a negative bump of 30 ps
    rms width on its edges, 75 mV for the lower pin and 60 mV for the upper.
    """
    vdd = 1.2
    ui = 500 * PS
    tx_latency = 5580 * PS
    flight = 30 * PS
    dt = 10 * PS
    t0 = tx_latency + flight - 100 * PS
    t = t0 + dt * np.arange(400)
    edge_time = tx_latency + flight

    def step(t_edge):
        u = t - t_edge
        after = np.maximum(u, 0.0)
        loss = 1 - np.exp(-after / (250 * PS))
        ring = 0.2 * np.exp(-after / (100 * PS)) * np.sin(2 * math.pi * after / (200 * PS))
        return vdd * (0.94 * _edge(u, 68 * PS) + 0.06 * loss + ring * (u > 0))

    def bump(t_edge):
        return np.exp(-0.5 * ((t - t_edge) / (30 * PS)) ** 2)

    victim = step(edge_time) - step(edge_time + ui)
    shape = bump(edge_time) - bump(edge_time + ui)

    # strobe path delay per code, recorded codes 30 to 37, 1117 ps span
    recorded = {30: 3691.4, 31: 3708.6, 32: 3726.7, 33: 3742.9,
                34: 3762.1, 35: 3779.5, 36: 3795.6, 37: 3811.4}
    delay_ps = [recorded.get(code, 3779.5 + (code - 35) * 1117 / 63) for code in range(64)]
    rise = [tx_latency - 5 * PS + flight + d * PS for d in delay_ps]

    def trim(code):
        return -0.127 * (32 - code) / 32 if code < 32 else 0.096 * (code - 32) / 31

    def rounded(values, step):
        return [round(float(v) / step) * step for v in values]

    return {
        "note": ("Hand-made for tests, not from a simulation. Typed in from the first "
                 "lane's recorded figures at typical: a 2 dB line, 30 ohm driver, "
                 "far-pad edges of 40 ps with ringing to 1.45 V, trim of -127 and +96 mV "
                 "at codes 0 and 63, Vref from 22.12 to 77.88% of the supply, strobe "
                 "path delays of the delay_line sweep at codes 30 to 37 with a 1117 ps "
                 "span, 0.5 ps clk to clkb skew and a clk4 delay of 390 ps. wake_s and "
                 "the strobe drift (none) are placeholders. Written by handmade_case() in the "
                 "model parameter tests."),
        "corner": "typical",
        "vdd": vdd,
        "ui_s": ui,
        "tx_latency_s": tx_latency,
        "pulse": {
            "dt_s": dt,
            "t0_s": round(t0 / PS) * PS,
            "victim_v": rounded(victim, 1e-6),
            "neighbour_a_v": rounded(-0.075 * shape, 1e-6),
            "neighbour_b_v": rounded(-0.060 * shape, 1e-6),
            "baseline_v": 0.0,
        },
        "strobe": {
            "rise_sample_s": rounded(rise, 0.01 * PS),
            "fall_sample_s": rounded([r + 500.5 * PS for r in rise], 0.01 * PS),
        },
        "vref_v": rounded([vdd * (0.2212 + code * (0.7788 - 0.2212) / 63) for code in range(64)], 1e-6),
        "slicer": {"offset_v": 0.0, "trim_v": rounded([trim(c) for c in range(64)], 1e-6),
                   "polarity": 1},
        "wake_s": 40e-9,
        "strobe_drift": {"time_s": [0.0, 24e-9], "delay_s": [0.0, 0.0]},
        "divider": {"first_clk4_after_rise": 1, "clk4_delay_s": 390 * PS, "shift_delay_s": 100 * PS,
                    "copy_setup_s": 40 * PS, "copy_hold_s": 40 * PS},
        "source": {"run": "hand-made test case", "netlist": "none"},
    }


def write_handmade():
    HANDMADE.write_text(json.dumps(handmade_case(), indent=1) + "\n")


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

def test_handmade_file_matches_its_generator():
    assert json.loads(HANDMADE.read_text()) == json.loads(json.dumps(handmade_case()))


def test_handmade_loads_with_its_figures():
    params = load(HANDMADE)
    assert params.corner == "typical"
    assert params.slicer.trim_v[0] == pytest.approx(-0.127)
    assert params.slicer.trim_v[63] == pytest.approx(0.096)
    assert params.vref_v[0] / params.vdd == pytest.approx(0.2212, abs=1e-6)
    assert params.vref_v[63] / params.vdd == pytest.approx(0.7788, abs=1e-6)
    assert params.strobe.rise_sample_s[35] - params.tx_latency_s == pytest.approx(3804.5 * PS)
    assert "hand-made" in params.note.lower()
    assert params.pulse.victim_v.max() == pytest.approx(1.2, rel=0.1)
    assert params.divider.shift_delay_s == pytest.approx(100 * PS)
    assert params.divider.copy_setup_s == pytest.approx(40 * PS)
    assert params.divider.copy_hold_s == pytest.approx(40 * PS)


def test_round_trip(tmp_path):
    params = load(HANDMADE)
    save(params, tmp_path / "again.json")
    again = load(tmp_path / "again.json")
    assert again.to_dict() == params.to_dict()


def _broken(tmp_path, change):
    data = copy.deepcopy(handmade_case())
    change(data)
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("vdd"), "lacks vdd"),
    (lambda d: d["pulse"].pop("baseline_v"), "pulse lacks baseline_v"),
    (lambda d: d["divider"].pop("first_clk4_after_rise"), "divider lacks first_clk4_after_rise"),
    (lambda d: d["divider"].pop("shift_delay_s"), "divider lacks shift_delay_s"),
    (lambda d: d["divider"].update(shift_delay_s=-100 * PS), "shift_delay_s must lie inside half"),
    (lambda d: d["divider"].update(shift_delay_s=600 * PS), "shift_delay_s must lie inside half"),
    (lambda d: d["divider"].update(shift_delay_s="100p"), "shift_delay_s must be a number"),
    (lambda d: d["divider"].pop("copy_hold_s"), "divider lacks copy_hold_s"),
    (lambda d: d["divider"].update(copy_setup_s=600 * PS), "copy_setup_s must lie within half"),
    (lambda d: d["divider"].update(copy_setup_s=-50 * PS, copy_hold_s=40 * PS),
     "copy_setup_s plus copy_hold_s must be positive"),
    (lambda d: d.update(extra=1), "unknown keys extra"),
    (lambda d: d["strobe"]["rise_sample_s"].pop(), "must hold 64 values, got 63"),
    (lambda d: d["vref_v"].append(0.6), "must hold 64 values, got 65"),
    (lambda d: d["pulse"]["neighbour_b_v"].pop(), "neighbour_b_v must hold 400"),
    (lambda d: d["slicer"]["trim_v"].__setitem__(5, float("nan")), "trim_v[5] is not finite"),
    (lambda d: d.update(ui_s=float("inf")), "ui_s is not finite"),
    (lambda d: d.update(vdd="1.2"), "vdd must be a number"),
    (lambda d: d["slicer"].update(polarity=0), "polarity must be +1 or -1"),
    (lambda d: d["slicer"].update(polarity=True), "polarity must be an integer"),
    (lambda d: d["slicer"]["trim_v"].__setitem__(32, 0.002), "whose value must be 0"),
    (lambda d: d["pulse"].update(dt_s=-1e-12), "dt_s must be positive"),
    (lambda d: d["strobe"].update(fall_sample_s=d["strobe"]["rise_sample_s"]), "clkb rise within"),
    (lambda d: d["source"].update(run=""), "source.run must be a non-empty string"),
    (lambda d: d.update(pulse=[1, 2]), "pulse must be a table"),
])
def test_bad_values_fail_clearly(tmp_path, change, message):
    with pytest.raises(ModelParamsError, match=message.replace("+", r"\+").replace("[", r"\[")):
        load(_broken(tmp_path, change))


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(HANDMADE.read_text()[:500])
    with pytest.raises(ModelParamsError, match="not JSON"):
        load(garbled)
    with pytest.raises(ModelParamsError, match="cannot read"):
        load(tmp_path / "absent.json")
    listing = tmp_path / "list.json"
    listing.write_text("[1, 2, 3]")
    with pytest.raises(ModelParamsError, match="must be a table"):
        load(listing)


def test_arrays_are_read_only():
    params = load(HANDMADE)
    with pytest.raises(ValueError):
        params.vref_v[0] = 0.0


if __name__ == "__main__":
    write_handmade()
