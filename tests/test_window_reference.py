# ---------------------------------------------------------------------------
# test_window_reference.py    passing windows of the logic bench's reference
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tb"))

import window_reference  # noqa: E402


def passing(text):
    assert len(text) == 64
    return [mark == "." for mark in text]


# typical corner of the regenerated parameters: two bounded windows of 25
TWO_WINDOWS = ".....xx.........................xx.........................xxx.."


def test_bounded_windows_and_their_centres():
    assert window_reference.windows(passing(TWO_WINDOWS)) == [(19, 25), (46, 25)]


def test_runs_touching_an_end_are_not_windows():
    text = "." * 10 + "x" + "." * 20 + "x" + "." * 32
    assert window_reference.windows(passing(text)) == [(20, 20)]


def test_even_run_centres_on_its_lower_middle():
    text = "x" * 10 + "." * 6 + "x" * 48
    assert window_reference.windows(passing(text)) == [(12, 6)]


def test_ties_and_one_code_short_are_near_widest():
    assert window_reference.near_widest(passing(TWO_WINDOWS)) == [19, 46]
    # a window one code narrower still counts, in either order
    first_wider = "x" + "." * 26 + "x" + "." * 25 + "x" + "." * 10
    second_wider = "x" + "." * 25 + "x" + "." * 26 + "x" + "." * 10
    assert window_reference.near_widest(passing(first_wider)) == [13, 40]
    assert window_reference.near_widest(passing(second_wider)) == [13, 39]


def test_two_codes_short_is_not_near_widest():
    first_wider = "x" + "." * 27 + "x" + "." * 25 + "x" + "." * 9
    second_wider = "x" + "." * 25 + "x" + "." * 27 + "x" + "." * 9
    assert window_reference.near_widest(passing(first_wider)) == [14]
    assert window_reference.near_widest(passing(second_wider)) == [40]


def test_no_window_gives_nothing():
    assert window_reference.near_widest(passing("." * 64)) == []
    assert window_reference.near_widest(passing("x" * 64)) == []


def test_wrong_length_fails():
    with pytest.raises(ValueError, match="64 codes"):
        window_reference.windows([True] * 63)
    with pytest.raises(ValueError, match="64 codes"):
        window_reference.near_widest([True] * 65)
