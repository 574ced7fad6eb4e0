# ---------------------------------------------------------------------------
# test_strobe_span.py    strobe span deck on a stand-in delay
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest
from deck_figures import run_figures, with_stand_in

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "strobe_span.sp"

# Two matched lines of known delay stand in for rx_strobe, and code0 picks
# one, so delay0, delay63 and the span have exact answers.
STAND_IN = """
.param vdd=1.2 iref=50e-6
Riref    iref     0 1k
Ebuffer  buffered 0 inp 0 1
Tshort   buffered 0 short 0 z0=50 td={short}
Rshort   short    0 50
Tlong    buffered 0 long  0 z0=50 td={long}
Rlong    long     0 50
Bout     out      0 v = {select}
"""

PICK_BY_CODE = "v(code0) > 0.6 ? v(long) : v(short)"


def stand_in_deck(short="300p", long="1300p", select=PICK_BY_CODE):
    return with_stand_in(DECK, STAND_IN.format(short=short, long=long, select=select))


def figures(tmp_path, text):
    return run_figures(tmp_path, text, "span.sp")[0]


def test_known_delays(tmp_path):
    found = figures(tmp_path, stand_in_deck())
    assert found["delay0_ps"] == pytest.approx(300, abs=2)
    assert found["delay63_ps"] == pytest.approx(1300, abs=2)
    assert found["span_ps"] == pytest.approx(1000, abs=3)


def test_delay_longer_than_a_period_keeps_its_edge(tmp_path):
    found = figures(tmp_path, stand_in_deck(short="1700p", long="3400p"))
    assert found["delay0_ps"] == pytest.approx(1700, abs=2)
    assert found["delay63_ps"] == pytest.approx(3400, abs=2)
    assert found["span_ps"] == pytest.approx(1700, abs=3)


def test_last_pulse_still_in_the_line_gives_no_figure(tmp_path):
    found = figures(tmp_path, stand_in_deck(short="300p", long="7500p"))
    assert found["delay0_ps"] == pytest.approx(300, abs=2)
    assert "delay63_ps" not in found
    assert "span_ps" not in found


def test_swapped_codes_give_a_negative_span(tmp_path):
    select = "v(code0) > 0.6 ? v(short) : v(long)"
    found = figures(tmp_path, stand_in_deck(select=select))
    assert found["span_ps"] == pytest.approx(-1000, abs=3)


def test_output_that_never_rises_gives_no_figure(tmp_path):
    found = figures(tmp_path, stand_in_deck(select="0"))
    assert "span_ps" not in found
    assert "delay63_ps" not in found


def test_output_lost_at_code_63_gives_no_span(tmp_path):
    found = figures(tmp_path, stand_in_deck(select="v(code0) > 0.6 ? 0 : v(short)"))
    assert "span_ps" not in found


def test_pulse_lost_in_the_line_gives_no_figure(tmp_path):
    select = "v(code0) > 0.6 ? v(long) : ((time > 2.5n && time < 3.9n) ? 0 : v(short))"
    found = figures(tmp_path, stand_in_deck(select=select))
    assert "delay0_ps" not in found
    assert "span_ps" not in found
    assert found["delay63_ps"] == pytest.approx(1300, abs=2)
