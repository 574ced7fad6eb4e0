# ---------------------------------------------------------------------------
# window_reference.py    passing delay window measured on the model alone
# ---------------------------------------------------------------------------
"""Steady-state PRBS7 errors per delay code on the model front end.

The strobe runs, every pin sends PRBS7, and the delay code steps by one a
word clock from 0 to 63 with a long hold at each code, so no word sampled
at one code is counted at another. Errors are counted with the same
self-synchronising check as the logic, over the rise and fall decisions
of each pin in time order.
"""

import numpy as np

from alnstrobe import model
from alnstrobe.prbs import prbs7

PINS = 8
SEEDS = (0x7F, 0x0C, 0x72, 0x6A, 0x0E, 0x5A, 0x46, 0x73)
STROBE = 0x55


def prbs_bytes(words):
    """PRBS7 of every pin as 8-bit transmit words, bit k = serial slot k."""
    columns = []
    for seed in SEEDS:
        bits = prbs7(seed, 8 * words).reshape(words, 8)
        columns.append(bits @ (1 << np.arange(8)))
    return np.stack(columns, axis=1)


def errors_per_code(params, seed, vref_code, trims, hold_words=24, count_words=16, **options):
    """PRBS7 error count at each of the 64 delay codes, in code order."""
    fe = model.FrontEnd(params, seed, **options)
    c4_per_code = 2 * hold_words
    data = prbs_bytes(2 * (8 + 64 * hold_words))
    call = 0

    def cycle(code, gate, reset, strobe):
        nonlocal call
        words = [int(v) for v in data[call % len(data)]] + [STROBE if strobe else 0]
        call += 1
        return fe.c4_cycle(words, code, vref_code, trims, False, False, gate, reset)

    # divider cleared, gate opened on the static low, then the strobe
    for _ in range(4):
        cycle(0, False, True, False)
    for _ in range(4):
        cycle(0, True, False, False)

    errors = []
    for code in range(64):
        streams = [[] for _ in range(PINS)]
        for k in range(c4_per_code):
            for event in cycle(code, True, False, True):
                if k >= c4_per_code - 2 * count_words - 4:
                    for pin in range(PINS):
                        for i in range(4):
                            streams[pin].append((event.rise[pin] >> i) & 1)
                            streams[pin].append((event.fall[pin] >> i) & 1)
        count = 0
        for pin in range(PINS):
            bits = np.array(streams[pin][-16 * count_words - 7:], dtype=np.int64)
            count += int(np.count_nonzero(bits[7:] ^ bits[1:-6] ^ bits[:-7]))
        errors.append(count)
    return errors, dict(fe.hazards)


def window_centre(passing, up=True):
    """Centre of the widest passing run with a failing code on each side.

    passing holds one boolean a code, in code order. A tie goes to the lower
    code, and the centre of an even run to its lower middle code. Returns
    (centre, width), or (None, 0) without such a run.
    """
    best = (None, 0)
    start = None
    bounded = False
    order = range(64) if up else range(63, -1, -1)
    previous_fail = False
    for code in order:
        if passing[code]:
            if start is None:
                start, bounded, length = code, previous_fail, 0
            length += 1
            previous_fail = False
        else:
            if start is not None and bounded:
                lower = start if up else start - length + 1
                centre = lower + (length - 1) // 2
                if length > best[1] or (length == best[1] and centre < best[0]):
                    best = (centre, length)
            start = None
            previous_fail = True
    return best


def windows(passing):
    """Every passing run with a failing code on each side, as (centre, width)
    in code order, the centre of an even run at its lower middle code."""
    if len(passing) != 64:
        raise ValueError(f"need one pass or fail for each of 64 codes, got {len(passing)}")
    found = []
    start = None
    previous_fail = False
    for code in range(64):
        if passing[code]:
            if start is None:
                start, bounded = code, previous_fail
            previous_fail = False
        else:
            if start is not None and bounded:
                length = code - start
                found.append((start + (length - 1) // 2, length))
            start = None
            previous_fail = True
    return found


def near_widest(passing, spread=1):
    """Centres of the bounded runs within `spread` codes of the widest one.

    Counting noise moves a window's edge by a code, so runs that close in
    width are equally right for a search to choose."""
    found = windows(passing)
    if not found:
        return []
    widest = max(width for _, width in found)
    return [centre for centre, width in found if width >= widest - spread]
