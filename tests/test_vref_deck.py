# ---------------------------------------------------------------------------
# test_vref_deck.py    Vref deck on a stand-in ladder
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest
from deck_figures import run_figures, stand_in_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vref.sp"

# The stand-in reads the fixture's code bits, so a garbled bit order shows
# up as uneven steps. Its level runs from 20 to 80% of the supply, and its
# output resistance is set by a drop that follows the probe current.
CODE = "(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/1.2"
STEP_PCT = 60 / 63


def figures(tmp_path, level=f"0.2 + 0.6*({CODE})/63", rout=f"1k + 20*({CODE})"):
    stand_in = "\n".join([
        ".param vdd=1.2",
        f"Bladder level 0   v = 1.2*({level})",
        "Vsense  level mid 0",
        f"Bdrop   mid   vref v = i(Vsense)*({rout})"])
    return run_figures(tmp_path, stand_in_deck(DECK, stand_in), "vref.sp")[0]


def with_bit5(extra):
    """Level whose bit 5 is worth 32 + extra codes."""
    return f"0.2 + 0.6*({CODE} + {extra}*v(code5)/1.2)/63"


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_even_ladder(tmp_path):
    found = figures(tmp_path)
    assert found["monotonic"] == 1
    assert found["low_pct"] == pytest.approx(20, abs=1e-3)
    assert found["high_pct"] == pytest.approx(80, abs=1e-3)
    assert found["step_max_pct"] == pytest.approx(STEP_PCT, abs=1e-4)
    assert found["step_min_pct"] == pytest.approx(STEP_PCT, abs=1e-4)
    assert found["rout_ohm"] == pytest.approx(2260, rel=1e-3)


def test_output_resistance_worst_at_code_0(tmp_path):
    found = figures(tmp_path, rout=f"3k - 20*({CODE})")
    assert found["rout_ohm"] == pytest.approx(3000, rel=1e-3)


@pytest.mark.parametrize("extra, largest, smallest", [
    (0.5, 1.5 * STEP_PCT, STEP_PCT),
    (-0.5, STEP_PCT, 0.5 * STEP_PCT)])
def test_uneven_carry_at_code_32(tmp_path, extra, largest, smallest):
    found = figures(tmp_path, level=with_bit5(extra))
    assert found["monotonic"] == 1
    assert found["step_max_pct"] == pytest.approx(largest, abs=1e-4)
    assert found["step_min_pct"] == pytest.approx(smallest, abs=1e-4)


def test_falling_carry_is_not_monotonic(tmp_path):
    found = figures(tmp_path, level=with_bit5(-1.5))
    assert found["monotonic"] == 0
    assert found["step_min_pct"] == pytest.approx(-0.5 * STEP_PCT, abs=1e-4)


# ---------------------------------------------------------------------------
# Missing inputs
# ---------------------------------------------------------------------------

def test_ladder_that_ignores_the_code_is_not_monotonic(tmp_path):
    found = figures(tmp_path, level="0.5")
    assert found["monotonic"] == 0
    assert found["low_pct"] == pytest.approx(50, abs=1e-3)
    assert found["high_pct"] == pytest.approx(50, abs=1e-3)


def test_missing_ladder_fails_monotonic_and_gives_no_level(tmp_path):
    found, _ = run_figures(tmp_path, stand_in_deck(DECK, ".param vdd=1.2"), "vref.sp")
    assert found["monotonic"] == 0
    for figure in ("low_pct", "high_pct", "step_max_pct", "step_min_pct"):
        assert figure not in found
