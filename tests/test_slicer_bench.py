# ---------------------------------------------------------------------------
# test_slicer_bench.py    slicer offset deck on a stand-in comparator
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest
import deck_figures
from deck_figures import run_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slicer.sp"

# A behavioural comparator stands in for the slicer and its flip-flop. Its
# threshold is {threshold} above Vref, with CODE the trim code read from the
# trim pins and REF the reference, and in calibration mode it compares Vref
# plus {shift} instead of the input.
CODE = ("((v(trim0) > 0.6) + 2*(v(trim1) > 0.6) + 4*(v(trim2) > 0.6) + 8*(v(trim3) > 0.6)"
        " + 16*(v(trim4) > 0.6) + 32*(v(trim5) > 0.6))")
STAND_IN = """
.param vdd=1.2
Bcapture capture 0 v = (((v(cal) > 0.6) ? (v(ref) + {shift}) : v(in)) - v(ref) - ({threshold})) > 0 ? 1.2 : 0
"""


def stand_in_deck(threshold, shift="0"):
    threshold = threshold.replace("CODE", CODE).replace("REF", "v(ref)")
    return deck_figures.stand_in_deck(DECK, STAND_IN.format(threshold=threshold, shift=shift))


def figures(tmp_path, threshold, shift="0"):
    return run_figures(tmp_path, stand_in_deck(threshold, shift), "slicer.sp")[0]


LEVELS = (25, 50, 75)


def test_fixed_offset_and_trim(tmp_path):
    # 7.1 mV at code 32, 3 mV a code: code 29 is the last below Vref
    found = figures(tmp_path, "0.0071 + 0.003*(CODE - 32)")
    for level in LEVELS:
        assert found[f"offset_raw_{level}_mv"] == pytest.approx(7.1, abs=0.3)
        assert found[f"trim_code_{level}"] == 29
        assert found[f"offset_trimmed_{level}_mv"] == pytest.approx(-1.9, abs=0.3)
    assert found["offset_raw_mv"] == pytest.approx(7.1, abs=0.3)
    assert found["offset_trimmed_mv"] == pytest.approx(1.9, abs=0.3)
    assert found["cal_flags"] == 0


def test_negative_offset_keeps_its_sign(tmp_path):
    found = figures(tmp_path, "-0.0123 + 0.003*(CODE - 32)")
    assert found["offset_raw_50_mv"] == pytest.approx(-12.3, abs=0.3)
    assert found["trim_code_50"] == 36
    assert found["offset_trimmed_50_mv"] == pytest.approx(-0.3, abs=0.3)
    assert found["offset_raw_mv"] == pytest.approx(12.3, abs=0.3)


@pytest.mark.parametrize("slope, worst", [(1, 75), (-1, 25)])
def test_each_level_and_the_worst(tmp_path, slope, worst):
    # offset rises (or falls) by 20 mV for each 0.3 V of Vref, 4.9 mV at mid
    found = figures(tmp_path, f"0.0049 + {slope}*0.0667*(REF - 0.6) + 0.003*(CODE - 32)")
    raw = {25: 4.9 - slope * 20, 50: 4.9, 75: 4.9 + slope * 20}
    for level in LEVELS:
        assert found[f"offset_raw_{level}_mv"] == pytest.approx(raw[level], abs=0.3)
        code = 32 + int(-raw[level] // 3)
        assert found[f"trim_code_{level}"] == code
        trimmed = raw[level] + 3 * (code - 32)
        assert found[f"offset_trimmed_{level}_mv"] == pytest.approx(trimmed, abs=0.3)
    assert found["offset_raw_mv"] == pytest.approx(abs(raw[worst]), abs=0.3)
    trimmed = [abs(found[f"offset_trimmed_{level}_mv"]) for level in LEVELS]
    assert found["offset_trimmed_mv"] == pytest.approx(max(trimmed), abs=1e-6)


def test_search_runs_in_calibration_mode(tmp_path):
    # Vref on both inputs reads 5.3 mV high, so the search stops two codes
    # early and leaves 4.1 mV at the input
    found = figures(tmp_path, "0.0071 + 0.003*(CODE - 32)", shift="0.0053")
    assert found["trim_code_50"] == 31
    assert found["offset_trimmed_50_mv"] == pytest.approx(4.1, abs=0.3)
    assert found["offset_raw_50_mv"] == pytest.approx(7.1, abs=0.3)


def test_reversed_trim_is_flagged_and_left_at_32(tmp_path):
    # codes 0 and 63 both fail at every level
    found = figures(tmp_path, "0.0071 - 0.003*(CODE - 32)")
    for level in LEVELS:
        assert found[f"trim_code_{level}"] == 32
        assert found[f"offset_trimmed_{level}_mv"] == pytest.approx(7.1, abs=0.3)
    assert found["cal_flags"] == 6


def test_failed_margin_check_is_flagged(tmp_path):
    # bit 0 pulls the threshold 50 mV down, so code 31 passes the search but
    # code 35 still decides 1
    found = figures(tmp_path, "0.001 + 0.003*(CODE - 32) - 0.05*(v(trim0) > 0.6)")
    assert found["trim_code_50"] == 31
    assert found["offset_trimmed_50_mv"] == pytest.approx(-52, abs=0.3)
    assert found["cal_flags"] == 3


def test_trimmed_offset_beyond_the_narrow_bracket(tmp_path):
    found = figures(tmp_path, "0.0801 - 0.003*(CODE - 32)")
    assert found["trim_code_50"] == 32
    assert found["offset_trimmed_50_mv"] == pytest.approx(80.1, abs=0.3)
    assert found["offset_trimmed_mv"] == pytest.approx(80.1, abs=0.3)


def test_output_stuck_low_gives_no_offset(tmp_path):
    found = figures(tmp_path, "10")
    assert "offset_raw_mv" not in found
    assert "offset_trimmed_mv" not in found


def test_missing_flip_flop_output_gives_no_figure(tmp_path):
    text = stand_in_deck("0.0071 + 0.003*(CODE - 32)").replace("Bcapture capture", "Bcapture other")
    found, _ = run_figures(tmp_path, text, "slicer.sp")
    assert "offset_raw_mv" not in found
    assert "offset_trimmed_mv" not in found
