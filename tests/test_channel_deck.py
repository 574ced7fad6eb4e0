# ---------------------------------------------------------------------------
# test_channel_deck.py    channel deck on a stand-in line and pad
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest
from deck_figures import run_figures, stand_in_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "channel.sp"


def figures(tmp_path, *stand_in):
    text = stand_in_deck(DECK, "\n".join((".param vdd=1.2",) + stand_in))
    return run_figures(tmp_path, text, "channel.sp")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
# Between 50 ohm ends a series impedance Z gives S21 = 100 / (100 + Z).

def test_series_resistor_and_pad_capacitor(tmp_path):
    found, _ = figures(tmp_path, "Rline near_v far_v 25", "Cpad pad 0 150f")
    assert found["loss_db"] == pytest.approx(-20 * math.log10(0.8), abs=1e-3)
    assert found["pad_ff"] == pytest.approx(150, abs=0.01)


def test_figures_are_taken_at_1ghz(tmp_path):
    # 7.958 nH is 50 ohm at 1 GHz, and the pad's leakage must not count.
    found, _ = figures(tmp_path, "Lline near_v far_v 7.957747n",
                       "Cpad pad 0 75f", "Rpad pad 0 10k")
    assert found["loss_db"] == pytest.approx(-20 * math.log10(100 / abs(100 + 50j)), abs=1e-3)
    assert found["pad_ff"] == pytest.approx(75, abs=0.01)


# ---------------------------------------------------------------------------
# Signs and missing inputs
# ---------------------------------------------------------------------------

def test_gain_and_inductive_pad_read_negative(tmp_path):
    found, _ = figures(tmp_path, "Eline far_v 0 near_v 0 2", "Lpad pad 0 1n")
    assert found["loss_db"] == pytest.approx(-12.04, abs=0.01)
    assert found["pad_ff"] < 0


def test_open_line_gives_no_loss(tmp_path):
    found, _ = figures(tmp_path, "Cpad pad 0 150f")
    assert "loss_db" not in found


def test_missing_pad_reads_zero(tmp_path):
    found, _ = figures(tmp_path, "Rline near_v far_v 25")
    assert found["pad_ff"] == pytest.approx(0, abs=1e-6)
