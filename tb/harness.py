# ---------------------------------------------------------------------------
# harness.py    closed loop of the logic around the model front end
# ---------------------------------------------------------------------------

import math

import numpy as np
from cocotb.triggers import RisingEdge, Timer
import cocotb

PINS    = 8
SLICERS = 16
WORD_S  = 8e-9
C4_PS   = 4000
WORD_PS = 8000

# Register addresses and fields
CONTROL = 0x0
STATUS  = 0x1
CODES   = 0x2
LOCK    = 0x3
WAKE    = 0x4
FLAGS   = 0x5
ERRORS  = 0x6
TRIM    = 0x8

START         = 1 << 0
IDLE          = 1 << 1
SELECT_CAL    = 1 << 2
SELECT_SEARCH = 1 << 3
SELECT_LOCK   = 1 << 4
SELECT_ALL    = SELECT_CAL | SELECT_SEARCH | SELECT_LOCK

# Sequencer states and status codes
STATES = ["off", "wake", "open", "preamble", "cal", "search", "recal", "final", "lock",
          "traffic", "postamble", "stop", "idle", "halt"]
STATUS_NAMES = {0: "trained", 1: "busy", 2: "untrained", 3: "cal_polarity", 4: "cal_margin",
                5: "no_window", 6: "no_lock", 7: "timeout_wake", 8: "timeout_cal",
                9: "timeout_search", 10: "timeout_lock"}
S_TRAFFIC = STATES.index("traffic")
S_IDLE    = STATES.index("idle")
S_HALT    = STATES.index("halt")


def unpack(value, count, width):
    mask = (1 << width) - 1
    return [(value >> (width * k)) & mask for k in range(count)]


def pack(values, width):
    total = 0
    for k, value in enumerate(values):
        total |= int(value) << (width * k)
    return total


class Harness:
    """Drives the logic's clocks, nibbles, registers and traffic.

    front_end is an alnstrobe.model.FrontEnd. The c4 loop hands it the
    transmit lanes and codes at every c4 edge and plays back the clk4 rises
    it returns, with their nibbles set up just before each rise.
    """

    def __init__(self, dut, front_end, traffic_seed=7):
        self.dut = dut
        self.logic = dut.dut
        self.front_end = front_end
        self.word_clock = 0
        self.rng = np.random.default_rng(traffic_seed)

        self.pending = []
        self.read_value = None
        self.ready = False
        self.next_word = self._random_word()
        self.sent = []
        self.received = []
        self.trace = []
        self.trace_on = False
        self.largest_step = 0
        self.last_delay = None
        self.c4_calls = 0
        self.events = 0
        self.running = False
        self.reset_words = 0
        self.next_front_end = None
        self.trims_dirty = True
        self.sequencer_state = 0
        self.last_vref = 32
        self.word_vref = 32
        self.matches = []
        self.state_log = []

    # -----------------------------------------------------------------------
    # Start and reset
    # -----------------------------------------------------------------------

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.reg_write.value = 0
        dut.tx_data.value = 0
        dut.play.value = 0
        self.running = True
        self.reset_words = 4
        cocotb.start_soon(self._loop())
        while self.reset_words or self.word_clock < 2:
            await RisingEdge(dut.clk_word)

    async def restart(self, front_end, traffic_seed=None):
        """Reset the logic and carry on with another front end from time 0.

        The logic is held in reset for three word clocks on the old front
        end first, so that the new one never sees the old strobe.
        """
        self.dut.rst_n.value = 0
        await self.words(3)
        self.next_front_end = front_end
        if traffic_seed is not None:
            self.rng = np.random.default_rng(traffic_seed)
        while self.next_front_end is not None or self.reset_words:
            await RisingEdge(self.dut.clk_word)
        await RisingEdge(self.dut.clk_word)

    def stop(self):
        self.running = False

    # -----------------------------------------------------------------------
    # One loop on c4
    # -----------------------------------------------------------------------
    # The loop wakes 1 ps after each c4 edge, when the edge's own updates
    # have landed, reads the outputs and writes the inputs. One timer a c4
    # period is the cheapest trigger. The front end's time 0 is a c4 edge
    # that is also a word clock edge.

    async def _loop(self):
        dut = self.dut
        toggle = 0
        trims = [32] * SLICERS
        await RisingEdge(dut.clk_c4)
        await Timer(1, unit="ps")
        while self.running:
            view = int(dut.c4_view.value)
            word_edge = (view >> 88) & 1
            if word_edge and self.next_front_end is not None:
                self.front_end = self.next_front_end
                self.next_front_end = None
                self.c4_calls = 0
                self.reset_words = 4
                self.last_delay = None
                self.largest_step = 0
                self.trims_dirty = True
                dut.rst_n.value = 0
            if self.c4_calls == 0 and not word_edge:
                await Timer(C4_PS, unit="ps")
                continue

            lanes = unpack(view & ((1 << 72) - 1), PINS + 1, 8)
            delay = (view >> 72) & 63
            vref = (view >> 78) & 63
            cal, park, gate, divider_reset = ((view >> bit) & 1 for bit in (84, 85, 86, 87))
            if cal or self.trims_dirty:
                trims = unpack(int(dut.trim.value), SLICERS, 6)
                self.trims_dirty = bool(cal)
            events = self.front_end.c4_cycle(lanes, delay, vref, trims, bool(cal), bool(park),
                                             bool(gate), bool(divider_reset))
            # Code steps count while strobe edges can reach the divider
            if self.last_delay is not None and gate:
                self.largest_step = max(self.largest_step, abs(delay - self.last_delay))
            self.last_delay = delay
            self.last_vref = vref

            start_s = self.c4_calls * C4_PS * 1e-12
            self.c4_calls += 1
            toggle ^= 1
            play = toggle | (len(events) << 1)
            if len(events) > 2:
                raise RuntimeError("more than two clk4 rises in one c4 period")
            for k, event in enumerate(events):
                at_ps = min(max(int(round((event.time_s - start_s) * 1e12)) - 1, 0), C4_PS - 2)
                play |= at_ps << (3 + 16 * k)
                play |= pack(event.rise, 4) << (35 + 64 * k)
                play |= pack(event.fall, 4) << (67 + 64 * k)
            dut.play.value = play
            self.events += len(events)

            if word_edge:
                self._word(int(dut.word_view.value))
            await Timer(C4_PS, unit="ps")

    def _word(self, view):
        """Bookkeeping at a word clock edge, and the inputs for the next one."""
        dut = self.dut
        self.word_clock += 1
        if self.ready:
            self.sent.append((self.word_clock, self.next_word))
            self.next_word = self._random_word()
        rx_data = view & ((1 << 128) - 1)
        read_data = (view >> 128) & 0xFFFF
        self.ready = bool((view >> 144) & 1)
        rx_valid = (view >> 145) & 1
        state = (view >> 146) & 31
        if state != self.sequencer_state:
            self.state_log.append((self.word_clock, state))
        self.sequencer_state = state
        errors = (view >> 151) & 255
        measured = (view >> 168) & 1
        if (view >> 167) & 1:
            self.matches.append((self.word_clock, self.lock_slip()))
        if rx_valid:
            self.received.append((self.word_clock, unpack(rx_data, PINS, 16)))
        if self.read_value is not None and self.read_value[0] == "wait":
            self.read_value = ("done", read_data)

        # The measurement flag rises with the code still in place, while a
        # new Vref may already be out, so Vref is taken from the last edge.
        if self.trace_on and measured:
            self.trace.append([self.word_clock, self.sequencer_state, self.last_delay,
                               self.word_vref, errors])
        self.word_vref = self.last_vref

        if self.reset_words:
            self.reset_words -= 1
            if not self.reset_words:
                dut.rst_n.value = 1
        dut.tx_data.value = pack(self.next_word, 16)
        dut.reg_write.value = 0
        if self.pending:
            entry = self.pending.pop(0)
            kind, address, data = entry[:3]
            entry[3] = self.word_clock + 1
            dut.reg_address.value = address
            if kind == "write":
                dut.reg_write_data.value = data
                dut.reg_write.value = 1
                if address >= TRIM:
                    self.trims_dirty = True
            else:
                self.read_value = ("wait", None)

    def _random_word(self):
        return [int(v) for v in self.rng.integers(0, 1 << 16, PINS)]

    async def write(self, address, data):
        """Write a register; returns the word clock whose edge samples it."""
        entry = ["write", address, data, None]
        self.pending.append(entry)
        while entry[3] is None or self.word_clock < entry[3]:
            await RisingEdge(self.dut.clk_word)
        return entry[3]

    async def read(self, address):
        self.pending.append(["read", address, 0, None])
        while self.read_value is None or self.read_value[0] != "done":
            await RisingEdge(self.dut.clk_word)
        value = self.read_value[1]
        self.read_value = None
        return value

    async def words(self, count):
        await Timer(count * WORD_PS, unit="ps")

    def state(self):
        return self.sequencer_state

    def lock_slip(self):
        return int(self.logic.lock.slip.value)

    async def wait_states(self, states, limit, step=1):
        """Wait until the sequencer reaches one of states; False on the limit.

        The state is looked at every step word clocks, and the word clock
        at which it was reached is in state_log.
        """
        for _ in range(0, limit, step):
            if self.sequencer_state in states:
                return True
            await Timer(step * WORD_PS, unit="ps")
        return self.sequencer_state in states

    # -----------------------------------------------------------------------
    # Operations
    # -----------------------------------------------------------------------

    async def program_wake(self):
        words = max(1, math.ceil(self.front_end.params.wake_s / WORD_S))
        await self.write(WAKE, words)
        return words

    async def train(self, select=SELECT_ALL, limit=40000):
        """Start a training run; returns (finished, length in word clocks)."""
        self.trace = []
        self.trace_on = True
        begun = await self.write(CONTROL, START | select)
        self.sequencer_state = -1
        finished = await self.wait_states((S_TRAFFIC, S_HALT), limit, step=16)
        self.trace_on = False
        ended = [clock for clock, state in self.state_log
                 if clock >= begun and state in (S_TRAFFIC, S_HALT)]
        return finished, (ended[0] if ended else self.word_clock) - begun

    async def result(self):
        status = (await self.read(STATUS)) & 0xF
        lock = await self.read(LOCK)
        return {
            "status": status,
            "status_name": STATUS_NAMES.get(status, "unknown"),
            "delay_code": int(self.dut.delay_code.value),
            "vref_code": int(self.dut.vref_code.value),
            "trims": unpack(int(self.dut.trim.value), SLICERS, 6),
            "slip": lock & 0xF,
            "word_latency": (lock >> 4) & 0x1F,
            "flags": await self.read(FLAGS),
        }

    async def enter_idle(self, limit=200):
        await self.write(CONTROL, IDLE)
        return await self.wait_states((S_IDLE,), limit)

    async def leave_idle(self):
        """Request idle exit; returns the word clock of the request."""
        return await self.write(CONTROL, 0)

    def delivered_check(self, after=0, settle=16):
        """Compare words received with words sent since word clock `after`.

        Words sent within `settle` word clocks of now may still be in flight
        and are left out. Received words are lined up on the first word
        sent, which is unique because traffic words are random. Returns
        (compared, wrong, missing).
        """
        sent = [word for clock, word in self.sent if after < clock <= self.word_clock - settle]
        received = [word for clock, word in self.received if clock > after]
        if not sent:
            return 0, 0, 0
        if sent[0] not in received:
            return 0, len(sent), len(sent)
        start = received.index(sent[0])
        got = received[start:start + len(sent)]
        wrong = sum(1 for a, b in zip(sent, got) if a != b)
        return len(got), wrong, len(sent) - len(got)

    def was_delivered(self, word, after=0):
        return any(got == word for clock, got in self.received if clock > after)

    def wake_words(self, request_clock, window=32):
        """Word clocks from the exit request to error-free delivery.

        Every word sent after the request is compared with the word received
        in the same place. The figure is the first delivery after which the
        received words match the sent words through the window; None when
        there is no such delivery.
        """
        sent = [word for clock, word in self.sent if clock > request_clock]
        received = [(clock, word) for clock, word in self.received if clock > request_clock]
        if not received or len(received) > len(sent):
            return None
        good_from = None
        for k, (clock, word) in enumerate(received):
            if word != sent[k]:
                good_from = None
            elif good_from is None:
                good_from = clock
        if good_from is None or len(received) < window:
            return None
        return good_from - request_clock
