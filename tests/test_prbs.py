# ---------------------------------------------------------------------------
# test_prbs.py    PRBS7 generator checks
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from alnstrobe.prbs import (PERIOD, VICTIM_SEED, neighbour_seeds, prbs7,  # noqa: E402
                            prbs7_period, state_after)


def test_first_bits_from_all_ones():
    # b[n] = b[n-6] xor b[n-7] worked by hand from seven previous ones
    bits = prbs7(0x7F, 14)
    assert "".join(map(str, bits)) == "00000010000011"


def test_recurrence_of_x7_x6_1():
    bits = prbs7(0x35, 400).astype(int)
    n = np.arange(7, bits.size)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


def test_period_and_balance():
    bits = prbs7(VICTIM_SEED, 3 * PERIOD)
    assert PERIOD == 127
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert np.array_equal(bits[:PERIOD], prbs7_period())
    assert int(bits[:PERIOD].sum()) == 64

    # no shorter repeat
    for shift in range(1, PERIOD):
        assert not np.array_equal(bits[:PERIOD], bits[shift:shift + PERIOD])


def test_every_nonzero_window_once():
    bits = prbs7(VICTIM_SEED, PERIOD + 6)
    windows = {tuple(bits[k:k + 7]) for k in range(PERIOD)}
    assert len(windows) == PERIOD
    assert (0,) * 7 not in windows


def test_bad_seeds_raise():
    for seed in (0, 128, -1):
        with pytest.raises(ValueError):
            prbs7(seed, 10)
    with pytest.raises(TypeError):
        prbs7(1.5, 10)
    with pytest.raises(ValueError):
        prbs7(1, -1)


def test_state_after_continues_the_stream():
    later = state_after(VICTIM_SEED, 40)
    assert np.array_equal(prbs7(later, 50), prbs7(VICTIM_SEED, 90)[40:])


def test_neighbour_seeds_are_distant_phases():
    victim = prbs7_period(VICTIM_SEED).astype(int) * 2 - 1
    seeds = neighbour_seeds()
    assert len(seeds) == 2
    assert len({VICTIM_SEED, *seeds}) == 3
    assert seeds == (state_after(VICTIM_SEED, 42), state_after(VICTIM_SEED, 84))

    patterns = [prbs7_period(seed).astype(int) * 2 - 1 for seed in seeds]
    for pattern in patterns:
        # off-peak periodic correlation of an m-sequence is exactly -1
        assert int(victim @ pattern) == -1
    assert int(patterns[0] @ patterns[1]) == -1
