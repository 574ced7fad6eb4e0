# ---------------------------------------------------------------------------
# test_slicer_bench_bracket.py    trimmed threshold at the narrow bracket's edge
# ---------------------------------------------------------------------------

import pytest
from test_slicer_bench import figures


# A reversed trim leaves the code at 32, so the trimmed threshold is the raw
# one, placed just inside and just outside the +/-16 mV bracket.
@pytest.mark.parametrize("offset_mv", [-15.1, 15.4, -16.9, 17.3])
def test_trimmed_threshold_near_the_bracket_edge(tmp_path, offset_mv):
    found = figures(tmp_path, f"{offset_mv / 1e3} - 0.003*(CODE - 32)")
    assert found["trim_code_50"] == 32
    assert found["offset_trimmed_50_mv"] == pytest.approx(offset_mv, abs=0.3)
    assert found["offset_trimmed_mv"] == pytest.approx(abs(offset_mv), abs=0.3)
