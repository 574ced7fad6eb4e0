# ---------------------------------------------------------------------------
# test_model.py    lane model front end against known answers
# ---------------------------------------------------------------------------
import json
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import model  # noqa: E402
from alnstrobe.model import FrontEnd, FrontEndError  # noqa: E402
from alnstrobe.model_params import ModelParams  # noqa: E402
from test_lane_measure import apply_patch  # noqa: E402

PS = 1e-12
NS = 1e-9
CODE = 35
STROBE = 0x55
MID = [32] * 16


# ---------------------------------------------------------------------------
# Parameter cases
# ---------------------------------------------------------------------------

def handmade_dict():
    return json.loads((CASES / "model_params_handmade.json").read_text())


def one_tap(victim=1.0, neighbour_a=0.0, neighbour_b=0.0, polarity=1):
    """Rectangular pulses exactly one UI long at the receive pad.

    Each bit then reaches the slicer alone, so every decision is its own
    bit (or a neighbour's) and the stream comes back bit for bit.
    """
    data = handmade_dict()
    pulse = data["pulse"]
    t = pulse["t0_s"] + pulse["dt_s"] * np.arange(len(pulse["victim_v"]))
    edge = data["tx_latency_s"] + 30 * PS
    inside = (t >= edge - 1 * PS) & (t < edge + data["ui_s"] - 1 * PS)
    pulse["victim_v"] = list(victim * inside)
    pulse["neighbour_a_v"] = list(neighbour_a * inside)
    pulse["neighbour_b_v"] = list(neighbour_b * inside)
    data["slicer"]["polarity"] = polarity
    return ModelParams.from_dict(data)


def divider_case(**divider_ps):
    """The hand-made set with divider figures given in ps."""
    data = handmade_dict()
    data["divider"].update({name: value * PS for name, value in divider_ps.items()})
    return ModelParams.from_dict(data)


def races(**divider_ps):
    fe = FrontEnd(divider_case(**divider_ps), seed=1)
    run = Run(fe, random_words(40))
    run.start()
    run.cycles(10)
    return fe.hazards["clk4_race"] > 0


def random_words(count, seed=7):
    return np.random.default_rng(seed).integers(0, 256, (count, 8))


def serial_bits(words):
    """Transmitted bits as [pin, serial index], slot k of word n at 8n + k."""
    return ((words[:, :, None] >> np.arange(8)) & 1).transpose(1, 0, 2).reshape(8, -1)


# ---------------------------------------------------------------------------
# Driving the front end
# ---------------------------------------------------------------------------

class Run:
    """Calls c4_cycle once per word and keeps each event with its call."""

    def __init__(self, front_end, words):
        self.fe = front_end
        self.words = words
        self.events = []

    def cycles(self, count, strobe=STROBE, code=CODE, vref=32, trims=MID, cal=False,
               park=False, gate=True, reset=False):
        for _ in range(count):
            n = self.fe.word
            tx = [int(w) for w in self.words[n]] + [strobe]
            for event in self.fe.c4_cycle(tx, code, vref, trims, cal, park, gate, reset):
                self.events.append((n, event))

    def start(self, code=CODE, **options):
        """Reset, open the gate on a static strobe, and return the first strobe word."""
        self.cycles(2, strobe=0, gate=False, reset=True, code=code, **options)
        self.cycles(1, strobe=0, gate=False, code=code, **options)
        self.cycles(1, strobe=0, code=code, **options)
        return self.fe.word

    def after(self, word):
        return [event for n, event in self.events if n >= word]


def stream(events):
    """Receive bits per pin from nibbles, rise bit before fall bit."""
    bits = np.zeros((8, 8 * len(events)), dtype=int)
    for i, event in enumerate(events):
        for pin in range(8):
            for q in range(4):
                bits[pin, 8 * i + 2 * q] = (event.rise[pin] >> q) & 1
                bits[pin, 8 * i + 2 * q + 1] = (event.fall[pin] >> q) & 1
    return bits


def word_phase(fe, event, code=CODE):
    """clk4 time as a count of words after the slot-0 strobe clk rise."""
    params = fe.params
    return (event.time_s - params.divider.clk4_delay_s - params.strobe.rise_sample_s[code]) / (4 * NS)


def check_stream(fe, events, words, first_word, code=CODE):
    """The nibbles after the first carry 8P + m + j, P the first strobe word."""
    received = stream(events[1:])
    sent = serial_bits(words)
    start = 8 * first_word + fe.latency_bits(code)
    count = min(received.shape[1], sent.shape[1] - start)
    assert count >= 64
    errors = int(np.sum(received[:, :count] != sent[:, start:start + count]))
    assert errors == 0, f"{errors} errors in {8 * count} bits"


# ---------------------------------------------------------------------------
# Data path
# ---------------------------------------------------------------------------

def check_pattern(module, extra=0, code=CODE, seed=3):
    words = random_words(300)
    fe = module.FrontEnd(one_tap(), seed=seed, extra_latency_bits=extra)
    assert abs(fe.sampling_phase_ui(code)) < 0.4
    run = Run(fe, words)
    first = run.start(code=code)
    run.cycles(200, code=code)
    assert fe.first_edge_after_gate == (first, 0)
    check_stream(fe, run.after(first), words, first, code)


def test_latency_known_answer():
    fe = FrontEnd(one_tap(), seed=1)
    # clk rise at 5580 - 5 + 30 + 3779.5 ps, bit centre at 5580 + 30 + 245 ps
    assert fe.latency_bits(CODE) == 7
    assert fe.sampling_phase_ui(CODE) == pytest.approx((9384.5 - 5855) / 500 - 7, abs=1e-3)
    assert FrontEnd(one_tap(), seed=1, extra_latency_bits=3).latency_bits(CODE) == 4


@pytest.mark.parametrize("extra, code", [(0, CODE), (3, CODE), (0, 0), (1, 63), (0, 10)])
def test_pattern_returns_bit_for_bit(extra, code):
    check_pattern(model, extra, code)


def test_alternating_data_separates_rise_and_fall():
    # m = 7 is odd, so the rise slicers take the odd slots of 0x55, which are 0
    words = np.full((200, 8), 0x55)
    fe = FrontEnd(one_tap(), seed=2)
    run = Run(fe, words)
    first = run.start()
    run.cycles(100)
    for event in run.after(first)[1:]:
        assert event.rise == (0,) * 8
        assert event.fall == (15,) * 8


def received_and_sent(fe, cycles=100):
    """Receive bits after the first nibble, and the sent bits they should carry."""
    words = random_words(cycles + 100)
    run = Run(fe, words)
    first = run.start()
    run.cycles(cycles)
    received = stream(run.after(first)[1:])
    start = 8 * first + fe.latency_bits(CODE)
    return received, serial_bits(words)[:, start:start + received.shape[1]]


@pytest.mark.parametrize("lower, upper, quiet_pin, source", [(1.0, 0.0, 0, -1), (0.0, 1.0, 7, 1)])
def test_neighbour_reaches_the_adjacent_pin_only(lower, upper, quiet_pin, source):
    fe = FrontEnd(one_tap(victim=0.002, neighbour_a=lower, neighbour_b=upper), seed=4)
    received, sent = received_and_sent(fe)
    assert not received[quiet_pin].any()
    for pin in set(range(8)) - {quiet_pin}:
        assert np.array_equal(received[pin], sent[pin + source])


def test_negative_polarity_inverts_decisions():
    received, sent = received_and_sent(FrontEnd(one_tap(polarity=-1), seed=5))
    assert np.array_equal(received, 1 - sent)


def test_vref_above_the_swing_reads_zeros():
    words = random_words(100)
    fe = FrontEnd(one_tap(victim=0.5), seed=6)
    run = Run(fe, words)
    first = run.start(vref=63)
    run.cycles(40, vref=63)
    assert all(event.rise == (0,) * 8 and event.fall == (0,) * 8 for event in run.after(first)[1:])


def test_handmade_channel_carries_prbs_at_the_recorded_code():
    words = random_words(200)
    fe = FrontEnd(ModelParams.from_dict(handmade_dict()), seed=8,
                  slicer_offsets_v=np.zeros(16))
    run = Run(fe, words)
    first = run.start()
    run.cycles(120)
    check_stream(fe, run.after(first), words, first)


@pytest.mark.parametrize("delay_ps", [390, 550])
def test_copy_before_the_shift_change_keeps_the_stream(delay_ps):
    # 550 ps lies after the clkb edge but before the rise register changes
    words = random_words(200)
    fe = FrontEnd(divider_case(clk4_delay_s=delay_ps), seed=8, slicer_offsets_v=np.zeros(16))
    run = Run(fe, words)
    first = run.start()
    run.cycles(120)
    check_stream(fe, run.after(first), words, first)
    assert fe.hazards["clk4_race"] == 0


def late_copy_stream(shift_ps):
    words = random_words(200)
    fe = FrontEnd(divider_case(clk4_delay_s=600, shift_delay_s=shift_ps), seed=8,
                  slicer_offsets_v=np.zeros(16))
    run = Run(fe, words)
    first = run.start()
    run.cycles(120)
    received = stream(run.after(first)[1:])
    sent = serial_bits(words)[:, 8 * first + fe.latency_bits(CODE):]
    count = min(received.shape[1], sent.shape[1] - 2)
    assert count >= 64
    return fe, received[:, :count], sent[:, :count + 2]


def test_copy_follows_the_measured_shift_delay():
    # clk4 600 ps after clk, the rise register changing 650.5 ps or 530.5 ps after it
    fe, received, sent = late_copy_stream(150)
    assert np.array_equal(received, sent[:, :-2])
    assert fe.hazards["clk4_race"] == 0

    fe, received, sent = late_copy_stream(30)
    assert np.array_equal(received[:, 1::2], sent[:, 1:-2:2])
    assert np.array_equal(received[:, 0::2], sent[:, 2::2])
    assert fe.hazards["clk4_race"] == 0


@pytest.mark.parametrize("shift_ps, delay_ps, flagged", [(200, 390, False), (200, 600, False),
                                                       (200, 220, True), (200, 680, True),
                                                       (100, 600, True), (100, 220, False)])
def test_race_window_moves_with_the_shift_delay(shift_ps, delay_ps, flagged):
    assert races(clk4_delay_s=delay_ps, shift_delay_s=shift_ps) == flagged


# With shift changes 230 ps after clk and 730.5 ps after clk (clkb order), a
# window 170 ps to 115 ps before the copy flags copies 345 to 400 ps and 845.5
# to 900.5 ps after clk. The same window mirrored after the copy flags
# copies 60 to 115 ps and 560.5 to 615.5 ps after clk.
@pytest.mark.parametrize("setup_ps, hold_ps, delay_ps, flagged", [
    (170, -115, 558, False), (170, -115, 700, False), (170, -115, 380, True),
    (170, -115, 870, True), (170, -115, 250, False),
    (-115, 170, 558, False), (-115, 170, 100, True), (-115, 170, 600, True),
    (-115, 170, 380, False)])
def test_capture_window_before_and_after_the_copy(setup_ps, hold_ps, delay_ps, flagged):
    assert races(clk4_delay_s=delay_ps, shift_delay_s=230, copy_setup_s=setup_ps,
                 copy_hold_s=hold_ps) == flagged


def copied(**divider_ps):
    """Nibble stream and race count of 20 words with the given divider."""
    fe = FrontEnd(divider_case(**divider_ps), seed=1)
    run = Run(fe, random_words(40))
    run.start()
    run.cycles(20)
    return stream([event for _, event in run.events]), fe.hazards["clk4_race"]


def test_shift_change_after_the_window_keeps_the_old_bit():
    # Shift changes 100 ps after clk and after clkb (600 ps after clk). The
    # window ends 50 ps before the copy, so copies 580 and 620 ps after clk
    # both close their window before the change at 600 ps and keep the old bit.
    early, early_races = copied(clk4_delay_s=580, shift_delay_s=100, copy_setup_s=100,
                                copy_hold_s=-50)
    late, late_races = copied(clk4_delay_s=620, shift_delay_s=100, copy_setup_s=100,
                              copy_hold_s=-50)
    assert early_races == late_races == 0
    assert early.shape == late.shape and np.array_equal(early, late)
    # past the change plus setup the copy takes the new bit
    later, later_races = copied(clk4_delay_s=800, shift_delay_s=100, copy_setup_s=100,
                                copy_hold_s=-50)
    assert later_races == 0 and not np.array_equal(early, later)


def test_copy_ahead_of_its_own_shift_keeps_the_old_bit():
    # With the shift 200 ps after clk, copies 100 and 150 ps after clk close
    # their window before it, and a copy 300 ps after clk takes the new bit.
    first, first_races = copied(clk4_delay_s=100, shift_delay_s=200, copy_setup_s=50,
                                copy_hold_s=20)
    second, second_races = copied(clk4_delay_s=150, shift_delay_s=200, copy_setup_s=50,
                                  copy_hold_s=20)
    third, third_races = copied(clk4_delay_s=300, shift_delay_s=200, copy_setup_s=50,
                                copy_hold_s=20)
    assert first_races == second_races == third_races == 0
    assert np.array_equal(first, second) and not np.array_equal(first, third)


def test_window_ending_before_the_clk_rise_fails():
    with pytest.raises(FrontEndError):
        FrontEnd(divider_case(clk4_delay_s=100, copy_setup_s=200, copy_hold_s=-120), seed=1)


# ---------------------------------------------------------------------------
# Gate, park and divider
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delay_ps, flagged", [(390, False), (450, False), (550, False), (300, False),
                                             (600, True), (100, True)])
def test_clk4_close_to_a_shift_change_is_flagged(delay_ps, flagged):
    assert races(clk4_delay_s=delay_ps) == flagged


def test_closed_gate_passes_no_clk4():
    words = random_words(100)
    fe = FrontEnd(one_tap(), seed=1)
    run = Run(fe, words)
    run.cycles(60, gate=False)
    assert run.events == []
    run.cycles(10, gate=False, park=True)
    assert run.events == []
    run.cycles(10, park=True)
    assert run.events == []
    # four rising edges a word, less those still in flight
    assert 4 * 57 <= fe.hazards["gated_edge"] <= 4 * 60
    assert 4 * 18 <= fe.hazards["parked_edge"] <= 4 * 20


def test_reset_divider_rises_after_first_clk():
    fe = FrontEnd(one_tap(), seed=1)
    run = Run(fe, random_words(100))
    first = run.start()
    run.cycles(20)
    events = run.after(first)
    assert word_phase(fe, events[0]) == pytest.approx(first, abs=1e-6)
    phases = [word_phase(fe, event) for event in events]
    assert np.allclose(phases, np.round(phases), atol=1e-6)
    assert np.allclose(np.diff([event.time_s for event in events]), 4 * NS)


@pytest.mark.parametrize("state, rises", [(0, 1), (1, 4), (2, 3), (3, 2)])
def test_divider_start_without_reset(state, rises):
    fe = FrontEnd(one_tap(), seed=1, divider_start=state)
    run = Run(fe, random_words(60))
    run.cycles(2, strobe=0, gate=False)
    run.cycles(1, strobe=0)
    first = fe.word
    run.cycles(10)
    events = run.after(first)
    assert word_phase(fe, events[0]) == pytest.approx(first + (rises - 1) / 4, abs=1e-6)


def idle(run, stop_words=3, park_words=4, settle_words=10):
    """Stop the strobe at a word boundary, close the gate, park and wake."""
    run.cycles(4)
    run.cycles(stop_words, strobe=0)
    run.cycles(1, strobe=0, gate=False)
    run.cycles(park_words, strobe=0, gate=False, park=True)
    run.cycles(settle_words, strobe=0, gate=False)
    run.cycles(1, strobe=0)
    return run.fe.word


def test_whole_words_keep_divider_phase():
    words = random_words(400)
    fe = FrontEnd(one_tap(), seed=9)
    run = Run(fe, words)
    first = run.start()
    run.cycles(40)
    for park_words in (2, 5):
        restart = idle(run, park_words=park_words)
        run.cycles(60)
        events = run.after(restart)
        phases = [word_phase(fe, event) for event in events]
        assert np.allclose(phases, np.round(phases), atol=1e-6)
        assert fe.first_edge_after_gate == (restart, 0)
        check_stream(fe, events, words, restart)
    assert not any(fe.hazards.values())
    assert first < restart


def test_partial_word_of_strobe_moves_divider_phase():
    words = random_words(300)
    fe = FrontEnd(one_tap(), seed=9)
    run = Run(fe, words)
    run.start()
    run.cycles(20)
    # two rising edges (slots 0 and 2) and then a static low
    run.cycles(1, strobe=0x05)
    restart = idle(run)
    run.cycles(40)
    phases = [word_phase(fe, event) for event in run.after(restart)]
    assert np.allclose(np.mod(phases, 1), 0.5, atol=1e-6)
    assert not any(fe.hazards.values())


@pytest.mark.parametrize("stop_words, cut", [(3, False), (1, True)])
def test_gate_closed_too_soon_after_the_stop_cuts_edges(stop_words, cut):
    # at code 63 the last strobe edge reaches clk about 8.9 ns after the stop
    fe = FrontEnd(one_tap(), seed=16)
    run = Run(fe, random_words(200))
    run.start(code=63)
    run.cycles(20, code=63)
    run.cycles(stop_words, strobe=0, code=63)
    run.cycles(10, strobe=0, gate=False, code=63)
    restart = fe.word
    run.cycles(1, strobe=0, code=63)
    run.cycles(30, code=63)
    phases = [word_phase(fe, event, code=63) for event in run.after(restart)]
    assert (fe.hazards["gated_edge"] > 0) == cut
    assert np.allclose(phases, np.round(phases), atol=1e-6) != cut


def test_edges_inside_wake_time_are_flagged():
    fe = FrontEnd(one_tap(), seed=10)
    run = Run(fe, random_words(200))
    run.start()
    run.cycles(10)
    run.cycles(3, park=True)
    run.cycles(20)
    # 40 ns of wake after release holds about 40 strobe periods of two edges
    assert 60 <= fe.hazards["wake"] <= 90


def test_gate_closed_on_high_strobe_is_flagged():
    # at code 56 the delayed strobe is high across every c4 boundary
    fe = FrontEnd(one_tap(), seed=11)
    assert (fe.params.strobe.rise_sample_s[56] % NS) / NS == pytest.approx(0.757, abs=0.01)
    run = Run(fe, random_words(100))
    run.start(code=56)
    run.cycles(10, code=56)
    assert fe.hazards["gate_cut"] == 0
    run.cycles(1, code=56, gate=False)
    run.cycles(1, code=56)
    assert fe.hazards["gate_cut"] == 2


def test_code_walk_is_clean_and_jump_is_flagged():
    fe = FrontEnd(one_tap(), seed=12)
    run = Run(fe, random_words(300))
    run.start(code=0)
    for code in range(64):
        run.cycles(2, code=code)
    assert fe.hazards["reordered"] == 0 and fe.hazards["narrow_pulse"] == 0
    run.cycles(4, code=0)
    assert fe.hazards["reordered"] > 0


# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

def calibration_votes(fe, trim_code, vref=32, cycles=6):
    run = Run(fe, random_words(40 + fe.word + cycles))
    run.cycles(cycles, trims=[trim_code] * 16, cal=True, vref=vref)
    ones = np.zeros(16)
    for _, event in run.events[1:]:
        for pin in range(8):
            ones[2 * pin] += bin(event.rise[pin]).count("1")
            ones[2 * pin + 1] += bin(event.fall[pin]).count("1")
    return ones / (4 * (len(run.events) - 1))


def test_calibration_follows_offset_plus_trim():
    params = one_tap()
    offsets = np.linspace(-0.06, 0.05, 16)
    signs = np.ones(16)
    signs[[3, 12]] = -1
    fe = FrontEnd(params, seed=13, slicer_offsets_v=offsets, trim_sign=signs)
    Run(fe, random_words(10)).start()
    for code in (0, 10, 25, 32, 40, 52, 63):
        residual = offsets + signs * params.slicer.trim_v[code]
        share = calibration_votes(fe, code)
        clear = np.abs(residual) > 5e-3
        assert clear.sum() >= 10
        assert np.array_equal(share[clear] > 0.5, residual[clear] < 0)
        assert np.all((share[clear] == 0) | (share[clear] == 1))


def test_calibration_ends_have_the_stated_polarity():
    params = one_tap()
    signs = np.ones(16)
    signs[5] = -1
    fe = FrontEnd(params, seed=14, slicer_offsets_v=np.zeros(16), trim_sign=signs)
    Run(fe, random_words(10)).start()
    low, high = calibration_votes(fe, 0), calibration_votes(fe, 63)
    healthy = np.arange(16) != 5
    assert np.all(low[healthy] == 1) and np.all(high[healthy] == 0)
    assert low[5] == 0 and high[5] == 1


def test_calibration_noise_spreads_decisions_near_balance():
    params = one_tap()
    fe = FrontEnd(params, seed=15, slicer_offsets_v=np.zeros(16), noise_v_rms=1e-3)
    Run(fe, random_words(10)).start()
    share = calibration_votes(fe, 32, cycles=60)
    assert 0.35 < share.mean() < 0.65
    fe = FrontEnd(params, seed=15, slicer_offsets_v=np.full(16, 1e-3), noise_v_rms=1e-3)
    Run(fe, random_words(10)).start()
    # Q(1) = 0.159 of decisions read 1 at 1 mV over 1 mV of noise
    assert calibration_votes(fe, 32, cycles=60).mean() == pytest.approx(0.159, abs=0.04)


# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

def test_bad_arguments_raise():
    params = one_tap()
    fe = FrontEnd(params, seed=1)
    good = ([0] * 9, 35, 32, MID, False, False, True, False)
    with pytest.raises(FrontEndError, match="9 words"):
        fe.c4_cycle([0] * 8, *good[1:])
    with pytest.raises(FrontEndError, match="codes must be 0 to 63"):
        fe.c4_cycle(good[0], 64, *good[2:])
    with pytest.raises(FrontEndError, match="16 codes"):
        fe.c4_cycle(*good[:3], [32] * 15, *good[4:])
    with pytest.raises(FrontEndError, match="trim codes"):
        fe.c4_cycle(*good[:3], [32] * 15 + [64], *good[4:])
    with pytest.raises(FrontEndError, match="slicer_offsets_v"):
        FrontEnd(params, seed=1, slicer_offsets_v=[0.0] * 15)
    with pytest.raises(FrontEndError, match="trim_sign"):
        FrontEnd(params, seed=1, trim_sign=[1] * 15 + [0])
    with pytest.raises(FrontEndError, match="divider_start"):
        FrontEnd(params, seed=1, divider_start=4)
    with pytest.raises(FrontEndError, match="extra_latency_bits"):
        FrontEnd(params, seed=1, extra_latency_bits=-1)


def test_same_seed_same_events():
    def events(seed):
        fe = FrontEnd(ModelParams.from_dict(handmade_dict()), seed=seed)
        run = Run(fe, random_words(80))
        run.start()
        run.cycles(30)
        return run.events
    assert events(21) == events(21)
    assert events(21) != events(22)


# ---------------------------------------------------------------------------
# Planted bugs
# ---------------------------------------------------------------------------
# Each patch is applied to a copy of model.py, and the known-answer check
# above must then fail.

PLANTED = {
    "swap": """\
Deliberate test bug, applied by this file to a copy only.
It hands the fall deserializer's nibble out as the rise nibble and the
rise deserializer's as the fall nibble.

--- a/python/alnstrobe/model.py
+++ b/python/alnstrobe/model.py
@@ -1,2 +1,2 @@
-                events.append(RxNibble(float(time), self._nibbles(self.shift[0]),
-                                       self._nibbles(self.shift[1])))
+                events.append(RxNibble(float(time), self._nibbles(self.shift[1]),
+                                       self._nibbles(self.shift[0])))
""",
    "divider": """\
Deliberate test bug, applied by this file to a copy only.
It raises clk4 one clk rise later than the divider's stated count.

--- a/python/alnstrobe/model.py
+++ b/python/alnstrobe/model.py
@@ -1,1 +1,1 @@
-                    if self.divider_state == first:
+                    if self.divider_state == (first + 1) % 4:
""",
}


def load_mutant(file_name, patch, label):
    """A module of the package with a planted bug, loaded inside the real package."""
    source = (ROOT / "python" / "alnstrobe" / file_name).read_text()
    patched = apply_patch(source, patch)
    assert patched != source
    module = types.ModuleType("alnstrobe.mutant_" + file_name.removesuffix(".py"))
    module.__package__ = "alnstrobe"
    exec(compile(patched, f"mutant {label}", "exec"), module.__dict__)
    return module


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_bug_is_caught(name):
    module = load_mutant("model.py", PLANTED[name], name)
    with pytest.raises(AssertionError, match="errors in"):
        check_pattern(module)
