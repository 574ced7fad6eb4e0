# ---------------------------------------------------------------------------
# test_lane_zeros.py    lane plan: zero words and the PRBS7 period
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from alnstrobe import prbs  # noqa: E402
from alnstrobe.lane_measure import LaneMeasureError  # noqa: E402

SEED = lane.pin_seeds()[lane.VICTIM_PIN]
RISE_SAMPLE = 9.4e-9


def planned(latency):
    traffic = lane.plan_traffic(latency, RISE_SAMPLE)
    first = 8 * traffic.strobe_word + latency
    count = 8 * traffic.nibbles
    # long enough that a start one period later still fits in the stream
    sent = lane.victim_serial(SEED, traffic.zero_bits, first + count + 2 * prbs.PERIOD)
    return traffic, first, count, sent


@pytest.mark.parametrize("latency", range(0, 32))
def test_every_latency_compares_enough_zeros_and_prbs(latency):
    traffic, first, count, _ = planned(latency)
    zeros = traffic.zero_bits - first
    assert lane.MIN_ZERO_BITS <= zeros < lane.MIN_ZERO_BITS + 16
    assert count - zeros >= prbs.PERIOD


@pytest.mark.parametrize("latency", range(0, 32))
def test_a_latency_one_period_late_meets_errors(latency):
    traffic, first, count, sent = planned(latency)
    received = sent[first:first + count]
    _, _, errors = lane.count_errors(received, sent, first + prbs.PERIOD, traffic.zero_bits)
    assert errors >= 1


def test_the_fewest_zeros_still_refuse_a_period_off():
    # latency 7 compares 9 zeros, the fewest of the corners' latencies
    traffic, first, count, sent = planned(7)
    assert traffic.zero_bits - first == 9
    received = sent[first:first + count]
    with pytest.raises(LaneMeasureError, match=f"word lock at {first + prbs.PERIOD}"):
        lane.compare_at_latency(received, sent, first + prbs.PERIOD, traffic.zero_bits)
    assert lane.compare_at_latency(received, sent, first, traffic.zero_bits).errors == 0


def test_without_zero_words_a_period_off_is_missed():
    # the check above rests on the zeros: PRBS7 alone repeats after a period
    bits = prbs.prbs7(SEED, 400)
    received = bits[15:15 + 136]
    assert np.array_equal(received, bits[15 + prbs.PERIOD:15 + prbs.PERIOD + 136])
