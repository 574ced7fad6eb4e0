# ---------------------------------------------------------------------------
# model.py    lane model, slicer outputs word by word
# ---------------------------------------------------------------------------
"""Behaviour of the eight data pins and the strobe, one c4 period a call.

The slicer input of pin p is the superposition

    v_p(t) = baseline + sum_j [ d_p[j] h(t - (j+e)T) + d_p-1[j] a(t - (j+e)T)
                                + d_p+1[j] b(t - (j+e)T) ]

over the serial bits j = 8n + k of every word n, with T the unit interval,
e the extra data latency in bits, h the victim pulse response and a and b
those of the lower and upper neighbour. The slicer of pin p on clock edge
kind s (0 rise, 1 fall) decides

    q = [ polarity (v_p(t_s + J) - V_ref - V_os[2p+s] - g[2p+s] V_trim[c]) + N > 0 ]

with J the sampling jitter (Gaussian of rms RJ plus +-DJ/2 at random) and
N the input-referred noise. In calibration v_p is V_ref.

A strobe edge that leaves its pad at t_pad reaches the slicer clocks at
t_pad - tx_latency + rise_sample[code] (clk rise) or t_pad - tx_latency -
T + fall_sample[code] (clkb rise), at the code in force when it leaves, plus
the line's warm-up drift at t_pad less the first edge after the strobe was
still for STROBE_REST_S.
An edge passes only while the bias is awake and the gate is open at that
instant. The divide-by-four counts the clk rises that pass, and clk4 rises
clk4_delay after its clk rise. Each rise deserializer shifts on clkb and
each fall deserializer on clk, its outputs changing shift_delay after the
edge, and clk4 copies both into the nibbles.
"""

import bisect
import collections
import heapq
import math
from typing import NamedTuple

import numpy as np

from .model_params import CODES

PINS          = 8
SLICERS       = 2 * PINS
BITS_PER_WORD = 8

# Slicer offset spread, cited from the slicer bench's 30 fixed-seed mismatch
# samples at typical (signoff sim signoff/alnstrobe.toml slicer --corner
# typical --samples 30, commit 3ce7ce7): the standard deviation of the raw
# offset at code 32 was 26.8 mV at 25% of the supply, 32.1 mV at 50% and
# 24.9 mV at 75%. The largest is used.
OFFSET_SIGMA_V = 32.1e-3

# The strobe line warms up again after the strobe has been still this long.
# In use it stops only for idle, which lasts much longer.
STROBE_REST_S = 8e-9

# Kit flip-flop minimum clock pulse at slow, used to flag divider hazards
MIN_HIGH_S = 176e-12
MIN_LOW_S  = 214e-12

BYTE_BITS = (np.arange(256)[:, None] >> np.arange(8)) & 1

# Deserializer state is packed four bits a pin, pin p in bits 4p to 4p+3
LANE_LOW3 = sum(7 << (4 * pin) for pin in range(PINS))


class RxNibble(NamedTuple):
    time_s: float
    rise: tuple
    fall: tuple


class FrontEndError(ValueError):
    """A call that the front end cannot carry out."""


# ---------------------------------------------------------------------------
# Pulse response at the slicer
# ---------------------------------------------------------------------------

class PulseTable:
    """Victim and neighbour pulses on a fine grid, looked up at any time."""

    FINE_S = 0.1e-12

    def __init__(self, pulse, ui_s):
        self.dt = pulse.dt_s
        self.t0 = pulse.t0_s
        self.ui = ui_s
        self.baseline = pulse.baseline_v
        self.victim = pulse.victim_v
        count = pulse.victim_v.size
        self.span_bits = int(math.ceil((count - 1) * self.dt / ui_s)) + 1
        self.taps = np.arange(self.span_bits)

        # Nearest-point lookup on a 0.1 ps grid replaces interpolation, to
        # keep a call cheap. The error is below 3 mV on a 40 ps edge.
        self.steps_per_ui = int(round(ui_s / self.FINE_S))
        self.fine = ui_s / self.steps_per_ui
        grid = self.fine * np.arange(self.span_bits * self.steps_per_ui)
        source = self.dt * np.arange(count)
        self.table = np.stack([np.interp(grid, source, values, left=0.0, right=0.0)
                               for values in (pulse.victim_v, pulse.neighbour_a_v,
                                              pulse.neighbour_b_v)])
        self.tap_offsets = self.taps * self.steps_per_ui
        self.kind_offsets = np.arange(3) * self.table.shape[1]
        self.flat = self.table.ravel()

    def cursors(self, t, offset_bits=0):
        """Bit indices j and the three pulse values of bit j at times t.

        Returns (j, values), with j of shape t.shape + (span,) and values
        of shape (3,) + j.shape.
        """
        position = np.rint((np.asarray(t, dtype=float) - self.t0) / self.fine).astype(np.int64) \
            - offset_bits * self.steps_per_ui
        newest = position // self.steps_per_ui
        within = position - newest * self.steps_per_ui
        j = newest[..., None] - self.taps
        kinds = self.kind_offsets.reshape((3,) + (1,) * j.ndim)
        values = self.flat[(within[..., None] + self.tap_offsets) + kinds]
        return j, values

    def bit_centre_s(self):
        """Frame time of the centre of slot 0 at the slicer input.

        The centre is midway between the two half-peak crossings of the
        victim pulse around its peak.
        """
        victim = self.victim
        peak = int(np.argmax(victim))
        half = victim[peak] / 2
        if not victim[peak] > 0:
            raise FrontEndError("victim pulse has no positive peak")
        before = np.nonzero(victim[:peak] < half)[0]
        after = np.nonzero(victim[peak:] < half)[0]
        if before.size == 0 or after.size == 0:
            raise FrontEndError("victim pulse does not fall below half its peak on both sides")
        i = before[-1]
        left = i + (half - victim[i]) / (victim[i + 1] - victim[i])
        k = peak + after[0]
        right = k - 1 + (victim[k - 1] - half) / (victim[k - 1] - victim[k])
        return self.t0 + self.dt * (left + right) / 2


# ---------------------------------------------------------------------------
# Front end
# ---------------------------------------------------------------------------

class FrontEnd:
    """Transmit pins, channel, strobe path, slicers, divider and deserializers.

    divider_start is the divide-by-four's state at power-up, counted in clk
    rises since it was last cleared (0 to 3). From the cleared state, clk4
    rises after clk rises f, f + 4, f + 8 and so on, f being
    first_clk4_after_rise.

    hazards counts what the transistors would not pass cleanly:

        gate_cut        the gate moved while the delayed strobe was high
        wake            a strobe edge inside the wake time after park release
        narrow_pulse    clk high or low for less than the kit flip-flop minimum
        reordered       a delay-code jump let one strobe edge overtake another
        clk4_race       a shift register change inside the capture window of a clk4 rise
        gated_edge      a strobe rising edge that found the gate closed
        parked_edge     a strobe rising edge that found the bias parked

    first_edge_after_gate is the (word, slot) of the strobe edge that made
    the first clk rise after the gate last opened.
    """

    RING_BITS = 1024
    BLOCK = 1 << 16

    def __init__(self, params, seed, noise_v_rms=1e-3, rj_s_rms=2e-12, dj_s_pp=20e-12,
                 slicer_offsets_v=None, trim_sign=None, extra_latency_bits=0,
                 divider_start=None, offset_sigma_v=OFFSET_SIGMA_V):
        self.params = params
        self.ui = params.ui_s
        self.period = BITS_PER_WORD * params.ui_s
        self.noise = float(noise_v_rms)
        self.rj = float(rj_s_rms)
        self.dj = float(dj_s_pp)
        for name, value in (("noise_v_rms", self.noise), ("rj_s_rms", self.rj), ("dj_s_pp", self.dj)):
            if not (math.isfinite(value) and value >= 0):
                raise FrontEndError(f"{name} must be finite and not negative, got {value}")
        if isinstance(extra_latency_bits, bool) or int(extra_latency_bits) != extra_latency_bits \
                or extra_latency_bits < 0:
            raise FrontEndError(f"extra_latency_bits must be a whole number >= 0, got {extra_latency_bits}")
        self.extra_bits = int(extra_latency_bits)
        self.rng = np.random.default_rng(seed)

        # per-slicer offsets and trim sense
        drawn = params.slicer.offset_v + offset_sigma_v * self.rng.standard_normal(SLICERS)
        self.offsets_v = drawn if slicer_offsets_v is None else self._per_slicer(slicer_offsets_v, "slicer_offsets_v")
        if trim_sign is None:
            self.trim_sign = np.ones(SLICERS)
        else:
            self.trim_sign = self._per_slicer(trim_sign, "trim_sign")
            if not np.all(np.abs(self.trim_sign) == 1):
                raise FrontEndError("trim_sign values must be +1 or -1")

        # power-up state of divider, slicer latches and shift registers
        drawn_state = int(self.rng.integers(4))
        if divider_start is None:
            self.divider_state = drawn_state
        elif divider_start in (0, 1, 2, 3):
            self.divider_state = int(divider_start)
        else:
            raise FrontEndError(f"divider_start must be 0 to 3 or None, got {divider_start}")
        divider = params.divider
        if divider.clk4_delay_s + divider.copy_hold_s <= 0:
            raise FrontEndError(f"clk4 delay {divider.clk4_delay_s * 1e12:.0f} ps and copy hold "
                                f"{divider.copy_hold_s * 1e12:.0f} ps end the capture window "
                                f"before its clk rise")
        self.lanes = np.array([1 << (4 * pin) for pin in range(PINS)], dtype=np.int64)
        self.latched = [int(self.rng.integers(0, 2, PINS) @ self.lanes) for _ in range(2)]
        self.shift = [int(self.rng.integers(0, 16, PINS) @ self.lanes) for _ in range(2)]
        self.normal_block = np.empty(0)
        self.normal_next = 0
        self.sign_block = np.empty(0)
        self.sign_next = 0

        # transmitted bits by serial index, with empty rows for absent neighbours
        self.pulses = PulseTable(params.pulse, self.ui)
        if self.pulses.span_bits + 64 > self.RING_BITS:
            raise FrontEndError(f"pulse spans {self.pulses.span_bits} bits, too long for the history")
        self.history = np.zeros((PINS + 2, self.RING_BITS))
        self.history_flat = self.history.reshape(-1)
        rows = np.arange(PINS)[:, None, None] + np.array([1, 0, 2])[:, None, None, None]
        self.row_offsets = rows * self.RING_BITS
        self.last_bit = -1

        # strobe and clocks
        self.word = 0
        self.strobe_bit = 0
        self.departures = []
        self.last_departure_s = -math.inf
        self.strobe_start_s = -math.inf
        self.arrivals = []
        self.deferred = []
        self.strobe_in = 0
        self.clock = 0
        self.gate = False
        self.park = False
        self.release_s = -math.inf
        self.clock_time = -math.inf
        self.strobe_source = None
        self.hazards = {"gate_cut": 0, "wake": 0, "narrow_pulse": 0, "reordered": 0, "clk4_race": 0,
                        "gated_edge": 0, "parked_edge": 0}
        self.shift_times = collections.deque([-math.inf], maxlen=4)
        self.copy_time = -math.inf
        self.first_edge_after_gate = None

        # fixed parts of the slicer threshold
        self.vref_v = params.vref_v
        self.trim_v = params.slicer.trim_v
        self.polarity = params.slicer.polarity
        self.centre_s = self.pulses.bit_centre_s()

    @staticmethod
    def _per_slicer(values, name):
        array = np.asarray(values, dtype=float)
        if array.shape != (SLICERS,) or not np.all(np.isfinite(array)):
            raise FrontEndError(f"{name} must be {SLICERS} finite values")
        return array

    # -----------------------------------------------------------------------
    # Ground truth for the bench
    # -----------------------------------------------------------------------

    def latency_bits(self, delay_code):
        """Latency m: receive bit j carries transmitted serial bit 8P + m + j.

        Receive bit 0 is the rise slicer's decision at the first clk rise
        after the gate opens, and P the word whose slot 0 carries the strobe
        edge that makes it.
        """
        return int(round((self.params.strobe.rise_sample_s[delay_code] - self.centre_s) / self.ui)) \
            - self.extra_bits

    def sampling_phase_ui(self, delay_code, slicer="rise"):
        """Sampling instant after the centre of its bit, in UI (-0.5 to 0.5)."""
        strobe = self.params.strobe
        times = strobe.rise_sample_s if slicer == "rise" else strobe.fall_sample_s
        position = (times[delay_code] - self.centre_s) / self.ui - self.extra_bits
        return float(position - round(position))

    @property
    def time_s(self):
        return self.word * self.period

    # -----------------------------------------------------------------------
    # One c4 period
    # -----------------------------------------------------------------------

    def c4_cycle(self, tx_words, delay_code, vref_code, trims, cal, park, gate, divider_reset):
        """Launch one word on every pin and return the clk4 rises of this period."""
        if len(tx_words) != PINS + 1:
            raise FrontEndError(f"tx_words must hold {PINS + 1} words, got {len(tx_words)}")
        if min(tx_words) < 0 or max(tx_words) > 255:
            raise FrontEndError(f"tx_words must be 8-bit, got {list(tx_words)}")
        if not (0 <= delay_code < CODES and 0 <= vref_code < CODES):
            raise FrontEndError(f"codes must be 0 to 63, got delay {delay_code} and vref {vref_code}")
        if len(trims) != SLICERS:
            raise FrontEndError(f"trims must hold {SLICERS} codes, got {len(trims)}")
        trims = np.asarray(trims, dtype=np.int64)
        if trims.min() < 0 or trims.max() >= CODES:
            raise FrontEndError("trim codes must be 0 to 63")

        start = self.word * self.period
        stop = start + self.period
        self._launch(tx_words, start)
        self._depart(delay_code, stop)

        actions = self._clock_actions(start, stop, bool(park), bool(gate))
        decisions = self._decide(actions, vref_code, trims, bool(cal))
        events = self._deserialize(actions, decisions, stop, bool(divider_reset))

        self.word += 1
        return events

    # transmit
    def _launch(self, tx_words, start):
        first = self.word * BITS_PER_WORD
        column = first % self.RING_BITS
        self.history[1:PINS + 1, column:column + BITS_PER_WORD] = BYTE_BITS[list(tx_words[:PINS])]
        ahead = (column + BITS_PER_WORD) % self.RING_BITS
        self.history[:, ahead:ahead + BITS_PER_WORD] = 0
        self.last_bit = first + BITS_PER_WORD - 1

        word = int(tx_words[PINS])
        leave = start + self.params.tx_latency_s
        for k in range(BITS_PER_WORD):
            bit = (word >> k) & 1
            if bit != self.strobe_bit:
                time = leave + k * self.ui
                if time - self.last_departure_s >= STROBE_REST_S:
                    self.strobe_start_s = time
                self.last_departure_s = time
                drift = self.params.strobe_drift.at(time - self.strobe_start_s)
                self.departures.append((time, bit, self.word, k, drift))
                self.strobe_bit = bit

    # strobe path at the code in force when each edge leaves its pad
    def _depart(self, delay_code, stop):
        strobe = self.params.strobe
        rise_path = strobe.rise_sample_s[delay_code] - self.params.tx_latency_s
        fall_path = strobe.fall_sample_s[delay_code] - self.params.tx_latency_s - self.ui
        while self.departures and self.departures[0][0] < stop:
            leave, bit, word, slot, drift = self.departures.pop(0)
            arrival = (leave + drift + (rise_path if bit else fall_path), bit, word, slot)
            if self.arrivals and arrival < self.arrivals[-1]:
                self.hazards["reordered"] += 1
                bisect.insort(self.arrivals, arrival)
            else:
                self.arrivals.append(arrival)

    # park, gate and wake acting on the strobe edges of this period
    def _clock_actions(self, start, stop, park, gate):
        actions = []
        if self.park and not park:
            self.release_s = start
        self.park = park

        if gate != self.gate:
            self.gate = gate
            if gate:
                self.first_edge_after_gate = None
            if self.strobe_in:
                self.hazards["gate_cut"] += 1
                self._set_clock(start, gate, actions, self.strobe_source)

        while self.arrivals and self.arrivals[0][0] < stop:
            time, bit, word, slot = self.arrivals.pop(0)
            if park:
                self.hazards["parked_edge"] += bit
                continue
            # An edge inside the wake time is lost or kept at random,
            # because the bias is still settling.
            if time < self.release_s + self.params.wake_s:
                self.hazards["wake"] += 1
                if self._draw(1)[0] < 0:
                    continue
            self.strobe_in = bit
            self.strobe_source = (word, slot)
            if self.gate:
                self._set_clock(time, bit, actions, (word, slot))
            else:
                self.hazards["gated_edge"] += bit
        return actions

    def _set_clock(self, time, level, actions, source):
        level = int(level)
        if level == self.clock:
            return
        shortest = MIN_LOW_S if level else MIN_HIGH_S
        if time - self.clock_time < shortest:
            self.hazards["narrow_pulse"] += 1
        self.clock_time = time
        self.clock = level
        actions.append((time, level))
        if level and self.first_edge_after_gate is None:
            self.first_edge_after_gate = source

    # slicer decisions at every clock action of this period
    def _decide(self, actions, vref_code, trims, cal):
        if not actions:
            return []
        times = np.array([time for time, _ in actions])
        kinds = np.array([1 - level for _, level in actions])
        vref = self.vref_v[vref_code]
        threshold = (vref + self.offsets_v + self.trim_sign * self.trim_v[trims]).reshape(PINS, 2)[:, kinds]

        count = PINS * times.size
        noise = self._draw(count).reshape(PINS, -1)
        if cal:
            v_in = vref
        else:
            jitter = self.rj * self._draw(count) + self.dj / 2 * self._draw_sign(count)
            v_in = self._slicer_input(times + jitter.reshape(PINS, -1))
        margin = self.polarity * (v_in - threshold) + self.noise * noise
        return (self.lanes @ (margin > 0)).tolist()

    def _slicer_input(self, sample):
        j, values = self.pulses.cursors(sample, self.extra_bits)
        bits = self.history_flat[self.row_offsets + (j & (self.RING_BITS - 1))]
        return self.pulses.baseline + np.einsum("kpsl,kpsl->ps", bits, values)

    # Random numbers come from blocks drawn ahead, because a draw per call
    # costs more than the rest of the call.
    def _draw(self, count):
        if self.normal_next + count > self.normal_block.size:
            self.normal_block = self.rng.standard_normal(self.BLOCK)
            self.normal_next = 0
        values = self.normal_block[self.normal_next:self.normal_next + count]
        self.normal_next += count
        return values

    def _draw_sign(self, count):
        if self.sign_next + count > self.sign_block.size:
            self.sign_block = 2.0 * self.rng.integers(0, 2, self.BLOCK) - 1.0
            self.sign_next = 0
        values = self.sign_block[self.sign_next:self.sign_next + count]
        self.sign_next += count
        return values

    # deserializers and divide by four, in time order with the clk4 copies
    def _deserialize(self, actions, decisions, stop, divider_reset):
        if divider_reset:
            self.divider_state = 0
        first = self.params.divider.first_clk4_after_rise % 4
        delay = self.params.divider.clk4_delay_s
        shift_delay = self.params.divider.shift_delay_s
        setup = self.params.divider.copy_setup_s
        hold = self.params.divider.copy_hold_s

        # The output register takes the shift register as it stands at the
        # end of its capture window, copy_hold_s after the clk4 rise, and a
        # shift change inside the window is a race. The divider counts at
        # the clk rise itself, so a copy never waits for its own clk's shift.
        # (order time, kind, sequence, edge time, clk rise, decision);
        # kind 0 shifts a deserializer, 1 copies it, 2 counts the divider
        steps = [(time + shift_delay, 0, index, time, rise, decisions[index])
                 for index, (time, rise) in enumerate(actions)]
        steps += [(time, 2, index, time, True, None)
                  for index, (time, rise) in enumerate(actions) if rise]
        steps += self.deferred
        self.deferred = []
        heapq.heapify(steps)
        sequence = len(actions)

        events = []
        while steps:
            step = heapq.heappop(steps)
            key, kind, _, time, rise, decision = step
            if key >= stop:
                self.deferred.append(step)
                continue
            if kind == 2:
                if not divider_reset:
                    self.divider_state = (self.divider_state + 1) % 4
                    if self.divider_state == first:
                        heapq.heappush(steps, (time + delay + hold, 1, sequence, time + delay,
                                               False, None))
                        sequence += 1
                continue
            if kind == 1:
                if any(-setup < change - time < hold for change in self.shift_times):
                    self.hazards["clk4_race"] += 1
                self.copy_time = time
                events.append(RxNibble(float(time), self._nibbles(self.shift[0]),
                                       self._nibbles(self.shift[1])))
                continue
            if -setup < key - self.copy_time < hold:
                self.hazards["clk4_race"] += 1
            self.shift_times.append(key)
            if rise:
                # clk rise: fall deserializer shifts, rise slicers decide
                self.shift[1] = ((self.shift[1] >> 1) & LANE_LOW3) | (self.latched[1] << 3)
                self.latched[0] = decision
            else:
                # clkb rise: rise deserializer shifts, fall slicers decide
                self.shift[0] = ((self.shift[0] >> 1) & LANE_LOW3) | (self.latched[0] << 3)
                self.latched[1] = decision
        return events

    @staticmethod
    def _nibbles(register):
        return tuple((register >> (4 * pin)) & 15 for pin in range(PINS))
