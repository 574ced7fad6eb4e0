# ---------------------------------------------------------------------------
# test_driver_deck.py    driver deck on stand-in pads and supplies
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest
from deck_figures import run_figures, stand_in_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "driver.sp"

# Linear ramps at the far pads, so the 10 to 90% time is 0.8 of the ramp.
# Resistors stand in for the static driver copies and a pulsed current for
# the measured pin's supply charge (110 fC every 500 ps, 132 fJ a bit).
FAR = "Vfar  far  0 pulse(0 {level} 0.6n {rise}p {fall}p 425p 1n)"
FAR_OPPOSED = "Vfar2 far2 0 pulse(0 1.2 0.6n {rise}p {fall}p 400p 1n)"
PULL_UP = "Rup   vother padu 40"
PULL_DOWN = "Rdown padd   vss  30"
PIN_CHARGE = "Iload vpin   0    pulse(0 1m 4.1n 10p 10p 100p 500p)"


def far(rise=50, fall=75, level=1.2):
    return FAR.format(rise=rise, fall=fall, level=level)


def opposed(rise=100, fall=125):
    return FAR_OPPOSED.format(rise=rise, fall=fall)


def figures(tmp_path, far_pad=None, opposed_pad=None, pull_up=PULL_UP,
            pull_down=PULL_DOWN, charge=PIN_CHARGE):
    stand_in = "\n".join([".param vdd=1.2", far_pad or far(), opposed_pad or opposed(),
                          pull_up, pull_down, charge])
    return run_figures(tmp_path, stand_in_deck(DECK, stand_in), "driver.sp")[0]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_known_strength_edges_and_energy(tmp_path):
    found = figures(tmp_path)
    assert found["driver_pullup_ohm"] == pytest.approx(40, rel=1e-3)
    assert found["driver_pulldown_ohm"] == pytest.approx(30, rel=1e-3)
    assert found["far_rise_ps"] == pytest.approx(40, abs=1)
    assert found["far_fall_ps"] == pytest.approx(60, abs=1)
    assert found["far_rise_opposed_ps"] == pytest.approx(80, abs=1)
    assert found["far_fall_opposed_ps"] == pytest.approx(100, abs=1)
    assert found["energy_fj_per_bit"] == pytest.approx(132, rel=0.01)


def test_rise_and_fall_in_the_other_order(tmp_path):
    found = figures(tmp_path, far(rise=90, fall=40), opposed(rise=60, fall=30))
    assert found["far_rise_ps"] == pytest.approx(72, abs=1)
    assert found["far_fall_ps"] == pytest.approx(32, abs=1)
    assert found["far_rise_opposed_ps"] == pytest.approx(48, abs=1)
    assert found["far_fall_opposed_ps"] == pytest.approx(24, abs=1)


def test_crosstalk_ahead_of_each_edge_is_not_timed(tmp_path):
    # A 200 mV bump 300 ps ahead of each rise and a 200 mV dip 300 ps ahead
    # of each fall cross the 10 and 90% levels on their own.
    pad = "\n".join([
        "Vedge edge 0 pulse(0 1.2 0.6n 100p 125p 400p 1n)",
        "Vbump bump 0 pulse(0 0.2 0.25n 20p 20p 60p 1n)",
        "Vdip  dip  0 pulse(0 0.2 0.75n 20p 20p 60p 1n)",
        "Bfar2 far2 0 v = v(edge) + v(bump) - v(dip)"])
    found = figures(tmp_path, opposed_pad=pad)
    assert found["far_rise_opposed_ps"] == pytest.approx(80, abs=1)
    assert found["far_fall_opposed_ps"] == pytest.approx(100, abs=1)


# ---------------------------------------------------------------------------
# Signs and missing inputs
# ---------------------------------------------------------------------------

def test_copy_pulling_the_wrong_way_reads_negative(tmp_path):
    found = figures(tmp_path, pull_up="Rup padu vss 40", pull_down="Rdown vother padd 30")
    assert found["driver_pullup_ohm"] == pytest.approx(-40, rel=1e-3)
    assert found["driver_pulldown_ohm"] == pytest.approx(-30, rel=1e-3)


def test_charge_returned_to_the_pin_supply_reads_negative(tmp_path):
    found = figures(tmp_path, charge=PIN_CHARGE.replace("Iload vpin   0", "Iload 0 vpin"))
    assert found["energy_fj_per_bit"] == pytest.approx(-132, rel=0.01)


def test_missing_driver_copies_give_no_strength(tmp_path):
    found = figures(tmp_path, pull_up="", pull_down="")
    assert "driver_pullup_ohm" not in found
    assert "driver_pulldown_ohm" not in found


def test_pad_that_stops_short_of_90_percent_gives_no_edge(tmp_path):
    found = figures(tmp_path, far(level=1.0), "Vfar2 far2 0 0")
    assert "far_rise_ps" not in found
    assert "far_fall_ps" not in found
    assert "far_rise_opposed_ps" not in found
    assert "far_fall_opposed_ps" not in found
