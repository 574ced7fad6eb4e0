# ---------------------------------------------------------------------------
# prbs.py    PRBS7 patterns for victim and neighbours
# ---------------------------------------------------------------------------
"""PRBS7 generator, polynomial x^7 + x^6 + 1.

The register shifts toward its high end and each new bit enters at bit 0,
so the output stream obeys b[n] = b[n-6] xor b[n-7]. A seed is read as the
seven previous outputs, the latest in bit 0.
"""

import numpy as np

PERIOD = 127
VICTIM_SEED = 0x7F


def _check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise TypeError(f"PRBS7 seed must be an integer, got {seed!r}")
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    return int(seed)


def prbs7(seed, count):
    """Return `count` bits (uint8, 0 or 1) of PRBS7 from `seed`."""
    state = _check_seed(seed)
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")

    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


def prbs7_period(seed=VICTIM_SEED):
    """Return one whole period (127 bits) of PRBS7 from `seed`."""
    return prbs7(seed, PERIOD)


def state_after(seed, steps):
    """Return the register state after `steps` bits from `seed`."""
    state = _check_seed(seed)
    for _ in range(steps % PERIOD):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
    return state


def neighbour_seeds(seed=VICTIM_SEED, count=2):
    """Return seeds for the aggressor lines.

    Every nonzero seed gives the same sequence at another phase, so each
    neighbour is placed an equal fraction of the period away from the
    victim. Their patterns are then as far from the victim's as PRBS7 allows.
    """
    if not 1 <= count < PERIOD:
        raise ValueError(f"neighbour count must be 1 to 126, got {count}")
    return tuple(state_after(seed, (k + 1) * PERIOD // (count + 1))
                 for k in range(count))
