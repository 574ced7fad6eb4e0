# ---------------------------------------------------------------------------
# test_training.py    training result files and the latency formula
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import training  # noqa: E402
from alnstrobe.training import TrainingError  # noqa: E402


def good_result():
    return {
        "status": 0, "status_name": "trained", "delay_code": 33, "vref_code": 32,
        "trims": [30, 28, 30, 38, 28, 30, 34, 29, 30, 30, 31, 29, 35, 32, 34, 29],
        "slip": 1, "word_latency": 5, "latency_bits": 7, "word_clocks": 22885,
        "wake_words": 19, "trace": [[132, 5, 0, 4, 0], [154, 5, 1, 4, 3]],
    }


def write(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Result files
# ---------------------------------------------------------------------------

def test_good_result_reads(tmp_path):
    result = training.read_result(write(tmp_path, json.dumps(good_result())))
    assert result["delay_code"] == 33
    assert result["trims"][3] == 38


def test_no_wake_figure_reads(tmp_path):
    result = good_result()
    result["wake_words"] = None
    assert training.read_result(write(tmp_path, json.dumps(result)))["wake_words"] is None


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrainingError, match="no result"):
        training.read_result(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["", "{", "status = 0", "[1, 2]", "null"])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(TrainingError):
        training.read_result(write(tmp_path, text))


def test_truncated_file_fails(tmp_path):
    text = json.dumps(good_result())
    with pytest.raises(TrainingError, match="not JSON"):
        training.read_result(write(tmp_path, text[:len(text) // 2]))


@pytest.mark.parametrize("key", sorted(training.RESULT_KEYS))
def test_missing_key_fails(tmp_path, key):
    result = good_result()
    del result[key]
    with pytest.raises(TrainingError, match=key):
        training.read_result(write(tmp_path, json.dumps(result)))


@pytest.mark.parametrize("key, value", [
    ("status", "0"), ("status", True), ("delay_code", 33.0), ("slip", None),
    ("trims", "30 28"), ("trace", {}), ("wake_words", "19"), ("word_clocks", False),
])
def test_wrong_type_fails(tmp_path, key, value):
    result = good_result()
    result[key] = value
    with pytest.raises(TrainingError, match=key):
        training.read_result(write(tmp_path, json.dumps(result)))


@pytest.mark.parametrize("key, value", [
    ("delay_code", 64), ("delay_code", -1), ("vref_code", 64), ("slip", 16), ("slip", -1),
    ("word_clocks", 0), ("trims", [32] * 15), ("trims", [32] * 15 + [64]),
    ("trims", [32] * 15 + [True]), ("trace", [[1, 2, 3, 4]]), ("trace", [[1, 2, 3, 4, 5.5]]),
])
def test_out_of_range_fails(tmp_path, key, value):
    result = good_result()
    result[key] = value
    with pytest.raises(TrainingError):
        training.read_result(write(tmp_path, json.dumps(result)))


def test_broken_logic_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in training.RTL_FILES:
        (rtl / name).write_text((training.RTL / name).read_text())
    with (rtl / "word_lock.sv").open("a") as file:
        file.write("module broken(\n")
    with pytest.raises(TrainingError, match="does not build"):
        training.build(tmp_path / "work", rtl=rtl)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(TrainingError, match="no parameter file"):
        training.train(tmp_path / "absent.json", tmp_path / "work")


# ---------------------------------------------------------------------------
# Latency formula
# ---------------------------------------------------------------------------

def test_latency_known_answer():
    # Typical hand-made model at delay code 33: the model's latency is 7 bits
    # with word latency 5, slip 1 and the first clk4 at clk rise 1.
    assert training.latency_bits(5, 1, 1) == 7


def test_latency_steps():
    base = training.latency_bits(5, 1, 1)
    assert training.latency_bits(4, 1, 1) - base == 16
    assert training.latency_bits(5, 2, 1) - base == -1
    assert training.latency_bits(5, 1, 2) - base == -2
    assert training.latency_bits(6, 1, 1) - base == -16
