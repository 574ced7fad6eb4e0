# ---------------------------------------------------------------------------
# test_vref_settle_deck.py    Vref settle deck on a stand-in ladder
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest
from deck_figures import run_figures, stand_in_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vref_settle.sp"

# An RC ladder output that steps by 0.72 V at 2.02 ns settles to 3 mV in
# tau * ln(240). The kick-back stands in as a square wave that follows clk
# with a known peak-to-peak.
CODE = "(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/1.2"


def figures(tmp_path, ohm=10e3, kick=0.0, level=f"0.2 + 0.6*({CODE})/63"):
    stand_in = "\n".join([
        ".param vdd=1.2",
        f"Bladder level   0       v = 1.2*({level})",
        f"Rladder level   settled {ohm:g}",
        "Cladder settled 0       1p",
        f"Bkick   vref    settled v = {kick:g}*v(clk)/1.2"])
    return run_figures(tmp_path, stand_in_deck(DECK, stand_in), "settle.sp")


def settle_ns(tau_ns):
    return 0.02 + tau_ns * math.log(0.72 / 3e-3)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ohm", [10e3, 5e3])
def test_rc_settling(tmp_path, ohm):
    found, _ = figures(tmp_path, ohm=ohm)
    assert found["settle_ns"] == pytest.approx(settle_ns(ohm * 1e-3), abs=0.2)


def test_kick_back_ripple(tmp_path):
    found, _ = figures(tmp_path, ohm=5e3, kick=2e-3)
    assert found["ripple_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["settle_ns"] == pytest.approx(settle_ns(5), abs=1.0)


def test_ripple_window_ignores_the_step(tmp_path):
    found, _ = figures(tmp_path, ohm=5e3)
    assert found["ripple_mv"] == pytest.approx(0, abs=0.01)


def test_kick_back_that_shifts_the_level_never_settles(tmp_path):
    # 4 mV above the target while clk is high, so the run ends outside the band
    found, _ = figures(tmp_path, ohm=5e3, kick=4e-3)
    assert found["settle_ns"] == pytest.approx(69.75, abs=0.1)
    assert found["ripple_mv"] == pytest.approx(4.0, abs=0.01)


# ---------------------------------------------------------------------------
# Missing step
# ---------------------------------------------------------------------------

def test_ladder_that_ignores_the_code_gives_no_settling(tmp_path):
    found, output = figures(tmp_path, level="0.5")
    assert "settle_ns" not in found
    assert "no step" in output
    assert found["ripple_mv"] == pytest.approx(0, abs=0.01)
