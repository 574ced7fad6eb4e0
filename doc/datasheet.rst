.. ---------------------------------------------------------------------------
.. datasheet.rst    alnstrobe byte slice datasheet
.. ---------------------------------------------------------------------------

=====================
alnstrobe byte slice
=====================

1. Description
==============

alnstrobe is one byte slice of a die-to-die link in IHP SG13G2 1.2 V CMOS.
Eight single-ended, unterminated data pins and a forwarded differential
strobe run at 2 Gb/s per pin over a 3 mm silicon-interposer line. Each pin
carries a 16-bit word at 125 MHz. The transmitter serializes eight bits per
250 MHz cycle through a tree of 2:1 latch-muxes, the last clocked at 1 GHz,
and drives the line from a push-pull inverter. The strobe transmitter is two
copies of the data path, sending 1010 and 0101, so its edges leave aligned
with the data edges.

The receiver amplifies the strobe, delays it in a current-starved delay line
under a 6-bit code, gates it and buffers it to complementary clocks. Two
StrongARM slicers per pin, one on each strobe edge, compare the pad with
Vref from a 64-tap ladder. A single divide-by-four of the delayed strobe
clocks all 16 deserializers. Training places the strobe delay in time and
Vref in amplitude for the whole byte.

This release holds the analog data path, the strobe path and the training
logic. The logic trains itself on a model whose parameters come from
transistor block runs at each corner, and the transistor lane runs on the
codes, trims and bit slip that training found. The strobe receiver is
drawn, and the lane runs on its extracted netlist. The logic is placed and
routed by the kit's stock flow.

2. Operating conditions
=======================

The slice is signed off at the three corners below. Passive devices follow
the process corner, and the bench's reference current follows its 10%
tolerance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Junction (C)
     - Reference current (uA)
   * - typical
     - tt
     - 1.20
     - 25
     - 50
   * - slow
     - ss
     - 1.14
     - 125
     - 45
   * - fast
     - ff
     - 1.26
     - -40
     - 55

The trained codes hold only while the receive supply stays within about 2%
of its value at training at typical, 1% at slow and 3% at fast, which is the
smaller of the setup and hold margins above the specification's 100 ps over
the delay change per % of supply (section 7). After a larger move the slice
must be trained again, because drift tracking is not built, and a sag from
1.2 V to 1.14 V after training at typical fails with every received word
shifted by one bit (a transistor lane run outside CI on the typical codes of
section 8 with every supply at 1.14 V, rx_strobe extracted).

2.1 Operating modes
-------------------

The slice has five modes, set by the logic. The table gives what runs in
each and what the receive side draws, from the idle_current bench and the
lane bench at typical in the clean-clone CI of f6cf49a (rx_strobe
extracted, every other block from its schematic).

.. list-table::
   :header-rows: 1

   * - Mode
     - Strobe and bias
     - Receive side
   * - calibration
     - strobe running, bias on
     - every slicer's inputs on Vref, trim search
   * - training
     - strobe running, bias on
     - PRBS7, delay and Vref search, word lock
   * - traffic
     - strobe running, bias on
     - 2.62 pJ per bit for the transmitter and receiver of a pin, with an eighth of the strobe path and shared blocks
   * - idle
     - strobe stopped with its true line low, gate closed, bias parked
     - 1.29 mA, 1.15 mA of it the Vref ladder
   * - off (reset)
     - strobe stopped
     - codes at their reset values

In idle the receive clocks are held by the keepers of rx_clock_buffer, clk
low and clkb high, so the eight clkb slicers stay in evaluation. Park turns
off the source of every slicer's PMOS pair as well as the strobe amplifier's
tails, so those slicers draw no static current (design notes, section 7.8).

3. Blocks
=========

Each leaf block is one SPICE subcircuit in spice/. The table gives the ports
in netlist order.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - tx_latch_mux
     - d0 d1 clk clkb q vdd vss
     - 2:1 latch-mux of the serializer tree
   * - tx_clock_buffer
     - c1 c2 c4 c1t c1c c2t c2c c4t c4c vdd vss
     - true and complement clocks for ten trees
   * - tx_predriver
     - in outp outn vdd vss
     - tapered inverters into the driver gates
   * - tx_driver
     - inp inn pad vdd vss
     - push-pull driver behind a 20 by 1.2 um rppd series resistor, 23 to
       33 ohm over the corners, line unterminated
   * - pad_esd
     - pad vdd vss
     - diodevdd_2kv, diodevss_2kv and 98 fF of pad metal
   * - rx_strobe
     - inp inn park code0..code5 iref out vdd vss
     - strobe amplifier with park, 16-cell starved delay line, 10 pF of
       cap_cmim on each bias line
   * - rx_clock_buffer
     - in gate reset clk clkb clk4 vdd vss
     - strobe gate, clk and clkb, divide-by-four with reset
   * - rx_slicer
     - in ref clk cal park trim0..trim5 out vdd vss
     - StrongARM with NMOS and PMOS pairs, PMOS pair off in park, trim,
       output set and cleared directly from the latch
   * - rx_vref
     - code0..code5 vref vdd vss
     - 113-unit rppd ladder, two-level selector of eight rows of eight
       taps, 20.7 pF
   * - rx_deserializer
     - d clk clkb clk4 q0 q1 q2 q3 vdd vss
     - 1:4 from kit flip-flops, q0 the earliest bit

3.1 Serial order
----------------

A word applied to d0 to d7 after a c4 rising edge leaves the pad in eight
500 ps slots, d0 first. Slot 0 starts 5.0 ns after that c4 edge plus the
path delay from the c1 edge to the pad, which gives 5.83 ns to the middle of
slot 0 at typical and 6.05 ns at slow (serializer bench).

3.2 Receive word
----------------

The nibble loaded into a deserializer at a clk4 rising edge holds the four
decisions of its slicer since the previous clk4 edge, q0 the earliest. The
deserializer with clk and clkb swapped holds the decisions on the clkb
edges, and its bits fall between those of the other in time.

3.3 Floorplan and wire loads
----------------------------

Until a block is drawn, its routes carry wire loads estimated from a byte
floorplan. Ten columns at a 30 um pitch hold d0 to d3, the strobe true and
complement, and d4 to d7, so the byte is 300 um wide. Slicers sit 100 um
from the pad centre and deserializers 20 um beyond them. rx_vref and the
receive clocks sit at the centre, with spines along the slicer row. The
lane's victim is d2, an interior pin between data pins d1 and d3, which are
its driven neighbours. Routes carry 0.2 fF/um and 0.103 ohm/sq on Metal2 to
Metal5, from the kit's technology LEF. The table gives the routes of the
receive levels.

.. list-table::
   :header-rows: 1

   * - Route
     - Layer, width
     - Length (um)
     - R (ohm)
     - C (fF)
     - Held in
   * - Vref spine, rx_vref to d0 and to d7
     - Metal3, 2 um
     - 135 each
     - 6.95
     - 27
     - lane
   * - Vref spine, rx_vref to the victim's tap at d2
     - Metal3, 2 um
     - 75 of the 135 to d0
     - 3.86
     - 15
     - lane
   * - Vref drop to a pin's two slicers
     - Metal2, 1 um
     - 10
     - 1.03
     - 2
     - lane, rx_pin_load
   * - pad to slicer inputs
     - Metal3, 1 um
     - 100
     - 10.3
     - 20
     - lane
   * - slicer output to deserializer
     - Metal2, 0.2 um
     - 20
     - 10.3
     - 4
     - lane
   * - clk or clkb run of a pin
     - Metal2, 0.2 um
     - 20
     - 10.3
     - 4
     - lane, rx_pin_load
   * - clk4 run of a pin
     - Metal2, 0.2 um
     - 40
     - 20.6
     - 8
     - lane, rx_pin_load
   * - cal drop of a pin
     - Metal2, 0.2 um
     - 10
     - 5.15
     - 2
     - lane, rx_pin_load

rx_strobe is drawn (section 3.5), and its extracted wiring takes the place
of estimates. The transmit clock routes are 300 um of 1 um Metal3 to each
tree. Routes inside an instance with m = 7 use plain resistors with the
temperature coefficient of the kit's Rparasitic (3.53e-3 /K), because
ngspice 45 does not pass m into a nested subcircuit and Rparasitic then
ignores it.

3.4 Load pins
-------------

The lane carries one data pin and the strobe in full. The seven other pins
are two instances with m = 7 made only of the transistors that a shared net
reaches. rx_pin_load (76 transistors) holds a pin's slicer clock devices,
the PMOS pair sources that park turns off, its Vref-side input pairs and
calibration switches, and the clock inputs of
its sixteen flip-flops, in their own bias and with lumped capacitors for the
devices left out. tx_tree_load.spice holds the 16 clock devices of each of
the seven latch-muxes of a serializer tree, as tx_tree_held (the first two
ranks, 96 transistors) and tx_tree_last (the last rank, 16). Against seven whole
receive pins at typical, the load pins move the clk delay by 0.01 ps, clk4
by 0.46 ps and the Vref kick-back ripple by 1%. Against seven whole trees,
the clock buffer's charge rises by 2.4% and the clock edges at a real tree
move by at most 3 ps. The strobe's two trees keep only their last rank
with its predriver, driver and pad, because their fixed words leave every
latch of the first two ranks holding: the held-rank load instance counts
them (m = 9 against m = 7 for the last ranks), and the bench drives each
last rank's even and odd inputs through kit buffers (design notes, sections
4.24 and 7.4). Vref stays at the trained code for the whole lane run, so
the bench writes rx_vref_at_code from rx_vref's own netlist with only its 32
switches on vref and on the selected row's bus, their gates on the rails
(design notes, section 10.6). The lane deck holds 1,820 transistors,
against 8,964 with whole cells. The delay_line bench holds the load pins to the whole
cells by the clk and clkb delay of the receive clock buffer alone, fed from
100 ohm with 40 ps edges, because the loads hang after the buffer and the
code does not reach them.

3.5 Layout of rx_strobe
-----------------------

rx_strobe is drawn by layout/rx_strobe.py, a KLayout script that places the
kit's nmos, pmos, cmim, ntap1 and ptap1 cells and draws its own wires. The
block is one stripe of 405.4 by 59.9 um (24,285 um2). From the left it holds
the bias, park inverter and strobe amplifier (22.6 um), the sixteen delay
cells at an 18.1 um pitch, the output buffer and the code drivers (73.3 um).
The ten cap_cmim squares lie in one row above the stripe, the five on iref
at the left and the five on vbp at the right, with their bottom plates on
vss and vdd. doc/plots/rx_strobe_layout.png shows the drawing.

The delay cell is drawn once and placed sixteen times. It is built of CMOS
columns, each p device above its n device on one vertical gate across a
1.2 um gap: the sources, the input inverter, a slot for the low-bit load,
the loads of bits 3 to 5, the squaring inverter, the bypass pair and the
driver. The line nets in, s, r and out follow each other along one Metal1
lane in the gap, so abutting cells join the line. The code lines ct0 to ct5
and vbp run on Metal2 in a band above the pmos row, cb0 to cb5 and iref in
a band below the nmos row, each straight along the whole line. A load cell
of one n and one p unit fills the slot of cells 1 to 14 and reaches the
code lines of its bit.

The block has zero DRC errors in the kit's KLayout deck and matches the
schematic in LVS (344 devices and 13 ports) in rx_strobe's own sign-off
configuration, whose row is the span of the block alone at every corner.
The capacitance-only extraction gives 1,861.8 fF of wiring, most of it on
the supplies and the 300 um static lines. The table gives the wiring of the
line's nodes in the extraction of commit 6506d8e.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - Largest neighbours (fF)
   * - s1, s8, s16 (starved node)
     - 3.86, 3.86, 3.53
     - vss 1.53, vdd 0.94
   * - r1, r8, r16 (squared node)
     - 1.46
     - vdd 0.62, vss 0.58
   * - n1, n8, n16 (cell output)
     - 1.55, 1.55, 1.07
     - vss 0.55, vdd 0.52
   * - amp, n0 (amplifier)
     - 2.90, 1.62
     - vss 0.84, vdd 0.71
   * - out
     - 1.29
     - vdd 0.68, vss 0.40

The extracted transistors lack the gate-extension charge that the
schematic's device model adds, so the extracted line is shorter than the
schematic by 250 to 460 ps, and its span is 10 to 13% smaller. The load
units are 0.34 um long so that the extracted span holds at fast (design
notes, section 8.2). The table gives the strobe-path delay from the
receive pads to clk at five codes, from the delay_line bench of commit
6506d8e at each corner without mismatch, on the extracted block and on the
schematic alone (option --schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Code 0 (ps)
     - Code 16 (ps)
     - Code 32 (ps)
     - Code 48 (ps)
     - Code 63 (ps)
     - Span (ps)
     - Largest step (ps)
   * - typical
     - extracted
     - 2921.8
     - 3223.2
     - 3527.4
     - 3824.3
     - 4099.6
     - 1177.8
     - 20.0
   * - typical
     - schematic
     - 3191.6
     - 3541.0
     - 3885.9
     - 4224.9
     - 4533.3
     - 1341.7
     - 23.5
   * - slow
     - extracted
     - 4026.5
     - 4387.1
     - 4739.8
     - 5085.4
     - 5394.0
     - 1367.4
     - 23.3
   * - slow
     - schematic
     - 4331.3
     - 4740.4
     - 5140.6
     - 5522.8
     - 5854.0
     - 1522.7
     - 27.2
   * - fast
     - extracted
     - 2193.6
     - 2468.4
     - 2742.1
     - 3002.0
     - 3263.0
     - 1069.4
     - 20.1
   * - fast
     - schematic
     - 2444.4
     - 2762.9
     - 3071.0
     - 3391.8
     - 3676.5
     - 1232.1
     - 23.4

The sign-off simulates the extracted block. The schematic alone now
carries no wire loads, and its largest step at slow (27.2 ps) is over the
25 ps limit, so a run with --schematic is a check of the circuit and not of
the block as drawn.

4. Logic
========

The logic is SystemVerilog in rtl/, one module a file, on the 125 MHz word
clock at full width. It holds the transmit 16:8 stage, the receive 8:16
stage with bit slip and a four-entry FIFO from the receive divider's clk4,
a PRBS7 generator and checker for each pin, the register block, slicer
offset calibration, the joint delay and Vref search, word lock, and the
sequencer with its time-outs and idle control. Verilator lints it with
-Wall, and Yosys reads it with read_slang (``make lint``).

4.1 Ports
---------

The top module is alnstrobe_logic. The table gives its ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk_word
     - in
     - 1
     - 125 MHz word clock
   * - clk_c4
     - in
     - 1
     - 250 MHz transmit clock, rising with clk_word
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - reg_address, reg_write_data, reg_write
     - in
     - 4, 16, 1
     - register port on clk_word
   * - reg_read_data
     - out
     - 16
     - register read data
   * - tx_data
     - in
     - 8 x 16
     - traffic word, pin p in bits 16p+15 to 16p, bit 0 sent first
   * - tx_ready
     - out
     - 1
     - tx_data is taken at the next edge
   * - rx_data, rx_valid
     - out
     - 8 x 16, 1
     - delivered traffic words
   * - rx_clk4
     - in
     - 1
     - clk4 from the receive divide-by-four
   * - rx_rise, rx_fall
     - in
     - 8 x 4
     - deserializer nibbles, q0 in bit 0
   * - tx_lanes
     - out
     - 9 x 8
     - 8-bit words on clk_c4, bit k in slot k, lane 8 the strobe true line
   * - delay_code, vref_code
     - out
     - 6, 6
     - strobe delay and Vref codes
   * - trim
     - out
     - 16 x 6
     - slicer trims, 2p for the rise slicer of pin p and 2p+1 for the fall slicer
   * - cal, park, gate, divider_reset
     - out
     - 1 each
     - slicer calibration switch, strobe bias park, strobe gate, divider reset

4.2 Registers
-------------

The register block sits on the word clock. Writes to CODES, LOCK and TRIM
take effect only while no phase is running.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
   * - 0x0
     - CONTROL
     - [0] start (pulse), [1] idle, [4:2] phases enabled (calibration, search, lock), reset value 111
   * - 0x1
     - STATUS (read only)
     - [3:0] status, [8:4] state
   * - 0x2
     - CODES
     - [5:0] delay code, [13:8] Vref code
   * - 0x3
     - LOCK
     - [3:0] slip, [8:4] word latency
   * - 0x4
     - WAKE
     - [7:0] bias wake time in word clocks, reset value 8
   * - 0x5
     - FLAGS (read only)
     - calibration flag of each slicer
   * - 0x6
     - ERRORS (read only)
     - [7:0] errors of the last measurement, [15:8] measurement count
   * - 0x8 to 0xF
     - TRIM, pin = address - 8
     - [5:0] rise slicer trim, [13:8] fall slicer trim

4.3 Sequencer
-------------

A start is taken from off, idle (through wake), traffic or halt. Each
training phase has a time-out in word clocks, and a time-out or a failed
check ends training with a status code. The tables give the states and the
status codes.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Time-out (word clocks)
   * - 0
     - off
     -
   * - 1
     - wake
     - 300, for wake, open and preamble together
   * - 2
     - open
     - 300
   * - 3
     - preamble
     - 300
   * - 4
     - cal
     - 256
   * - 5
     - search
     - 24,576
   * - 6
     - recal
     - 256
   * - 7
     - final
     - 2,048
   * - 8
     - lock
     - 512
   * - 9
     - traffic
     -
   * - 10
     - postamble
     -
   * - 11
     - stop
     -
   * - 12
     - idle
     -
   * - 13
     - halt
     -

.. list-table::
   :header-rows: 1

   * - Code
     - Status
   * - 0
     - trained
   * - 1
     - busy
   * - 2
     - untrained
   * - 3
     - cal_polarity
   * - 4
     - cal_margin
   * - 5
     - no_window
   * - 6
     - no_lock
   * - 7
     - timeout_wake
   * - 8
     - timeout_cal
   * - 9
     - timeout_search
   * - 10
     - timeout_lock

4.4 Training
------------

Calibration loads the middle Vref code and runs a binary search on each
slicer's trim with a majority of 16 decisions a step. Codes 0 and 63 must
decide 1 and 0 before the search, and the codes four below and four above
the final code must do the same after it, or the slicer is flagged and
calibration stops. The search sweeps the 64 delay codes at the coarse Vref
codes 4, 11 and on to 60, one code per word clock. After every code change
it drops the four words in flight and counts errors over 16 words. The
delay code is the centre of the widest passing window with a failing code
on each side, ties going to the lower code. A window at another Vref code
must be wider by at least two codes to win, and within one code the Vref
nearer code 32 wins, because the window is 25 to 27 codes wide over most
of the Vref range and an early coarse point otherwise won by one code.
Vref is refined within three codes of the best coarse point, and the logic
waits 12 words after a Vref change (eight to settle, four in flight). All
slicers are calibrated again at the chosen Vref, and the delay sweep is
repeated there.

Word lock sends zero words and restarts PRBS7 from a fixed seed at a word
boundary. The receive stage accepts the seed word only at a word latency of
2 to 7, and otherwise moves the slip and restarts the transmitter. The
latency in bits from the first strobe rising edge after the gate opens is
16 (READ_DELAY + 1 - word latency) - slip - 2f + 10, with READ_DELAY = 4
and f the clk rise after which clk4 first rises.

On idle entry the transmitter sends four postamble words and stops the
strobe at a word boundary with the true line low. The gate closes three
words after the stop, the FIFO read pointer freezes after the last traffic
word, and the bias is parked. On exit the bias is released, the gate opens
on the static low after the WAKE time, and the strobe restarts with a
four-word preamble. Preamble and postamble words are dropped.

4.5 Physical design
-------------------

The logic is placed and routed by the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform ihp-sg13g2) from flow/config.mk and
flow/constraint.sdc, run by flow/flow.py. The flow repairs and times the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners
together, under a derate of 0.95 early and 1.05 late. The SDC constrains
the word clock (clk_word, 8 ns), the transmit clock (clk_c4, 4 ns) and the
receive clk4 from the strobe (rx_clk4, 4 ns). The FIFO's entries are the
only asynchronous crossing, into the word clock, bounded by one word period
with no hold check. The integrator must drive rst_n from a register on the
word clock, because its input budget is 0.8 ns (design notes, section 9.1).
The table gives the routed block's figures from the flow's own timing with
its extracted parasitics, in the flow bench of the CI run named in section 2
of the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells after routing (after synthesis)
     - 11,024 (9,807)
   * - Cell area, core, die
     - 192,114 um2, 0.420 mm2 (46%), 0.470 mm2
   * - Setup and hold slack at slow (ns)
     - 0.399, 0.217
   * - Setup and hold slack at fast (ns)
     - 1.961, 0.061
   * - Routing and antenna violations
     - 0
   * - Run time
     - about 37 CPU minutes, 10 to 12 minutes on eight threads

doc/plots/logic_layout.png shows the routed block of that run.

5. Model
========

The model in python/alnstrobe/ takes its parameters from transistor block
runs at the bench's corner (model_blocks.py) and gives the RTL its slicer
decisions word by word under cocotb (model.py), the statistical eye and the
bathtub (stat_eye.py).

5.1 Equations
-------------

Serial bit j = 8n + k of a pin leaves the transmit pad at 4n ns plus the
transmit latency plus kT, with T = 500 ps. The slicer input of pin p is the
superposition of pulse responses,

    v_p(t) = v_0 + sum_j [ d_p[j] h(t - (j + e)T) + d_p-1[j] a(t - (j + e)T) + d_p+1[j] b(t - (j + e)T) ]

where h is the victim's pulse response and a and b those of the lower and
upper neighbours, all measured from the transmit pin through the line and
the pads to the slicer input, e is an added data latency in bits, and pins
0 and 7 have one neighbour. Slicer i = 2p + s (s = 0 rise, 1 fall) decides

    q = [ v_p(t_s + J) - Vref[c] - Vos[i] - g[i] Vtrim[code_i] + N > 0 ]

where t_s is the clk or clkb rise of the strobe path at the delay code, J
is random jitter of 2 ps rms plus a dual-Dirac term of 20 ps peak to peak, N
is 1 mV rms of noise, Vos is the slicer offset and g the trim sign. In
calibration v_p equals Vref. A strobe rising edge leaving its pad at t_pad
gives a clk rise at t_pad minus the transmit latency plus the measured
strobe time at the code in force when the edge left. clk4 rises a measured
delay after clk rises f, f + 4, f + 8 and so on after the divider reset, and
the nibble copied after clk rise k holds the decisions of rises k - 4 to
k - 1. The shift registers change a measured clock-to-output time after
their edge. The output register takes them as they stand at the end of its
capture window, the measured hold time after the clk4 rise (a negative hold
ends it before the rise), and a copy is flagged when a change falls inside
the window. The divider counts at the clk rise itself. The divider run
measures that window on a replay of the real clk4 rise, by bisection on a 10
ps grid, so its edges are known to 10 ps.

The statistical eye treats the cursors other than the main one as
independent equiprobable bits. The distribution of their sum is the
convolution of two-point distributions, and the error rate at a sampling
instant is

    BER_v(t) = 1/2 sum_x p_X(x) [ Phi((V_th - h(t) - x)/sigma) + Q((V_th - x)/sigma) ]

averaged over the dual-Dirac positions and the Gaussian random jitter. The
eye width at 1e-12 is the span around the best instant in which the rate
stays at or below 1e-12.

5.2 Assumptions
---------------

Every rate from the model is an estimate under these assumptions.

.. list-table::
   :header-rows: 1

   * - Item
     - Assumed
   * - noise at the slicer
     - 1 mV rms, Gaussian, independent for each decision
   * - random jitter
     - 2 ps rms for each pin and sampling instant
   * - deterministic jitter
     - 20 ps peak to peak, dual-Dirac
   * - slicer offset
     - the transistor slicer's own offset plus a fixed-seed draw of 32.1 mV rms, the raw offset spread at half the supply from the 30-sample slicer bench, independent of the Vref code
   * - superposition
     - pulse responses add linearly
   * - Vref settling, slicer resolution
     - immediate
   * - bias wake
     - an edge within the measured wake time after a park release is lost or kept at random


6. Block figures
================

The table gives the block benches' figures on the schematic with estimated
wire loads. The rows of slicer_resolve, serializer, rx_clocks, idle_current,
vref and channel come from the clean-clone CI of commit f6cf49a. The driver,
serial_order and vref_settle benches hold no row, so they were run with
``signoff sim signoff/alnstrobe.toml BENCH --corner C`` at each corner on
commit e1595d7, whose circuits are those of f6cf49a.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - typical
     - slow
     - fast
   * - driver pull-up / pull-down (ohm)
     - driver
     - 27.7 / 25.3
     - 33.0 / 30.0
     - 23.4 / 22.6
   * - far-pad 10-90% rise / fall into the channel (ps)
     - driver
     - 49.6 / 50.6
     - 71.2 / 72.1
     - 39.2 / 39.2
   * - same, both neighbours opposing (ps)
     - driver
     - 53.4 / 65.7
     - 85.3 / 91.5
     - 42.9 / 49.0
   * - driver energy with its pad and line (fJ/bit)
     - driver
     - 1640
     - 1457
     - 1845
   * - last latch-mux clock to output (ps)
     - serial_order
     - 91.6
     - 125.5
     - 66.5
   * - transmit clock buffer energy (fJ/bit)
     - serial_order
     - 450
     - 396
     - 512
   * - serial order errors
     - serial_order
     - 0
     - 0
     - 0
   * - skew over the ten trees (ps)
     - serializer
     - 0.012
     - 0.014
     - 0.010
   * - clk to clkb skew at the slicers (ps)
     - rx_clocks
     - 0.55
     - 0.95
     - 5.41
   * - divider phase after the gate opens
     - rx_clocks
     - fixed
     - fixed
     - fixed
   * - slicer, 20 mV resolved (ps)
     - slicer_resolve
     - 231.5
     - 325.4
     - 163.4
   * - slicer trim at code 0 / 63 (mV)
     - slicer_resolve
     - -196.6 / +187.6
     - -159.4 / +148.6
     - -204.6 / +205.9
   * - slicer trim step near code 32 (mV)
     - slicer_resolve
     - 6.53
     - 5.44
     - 6.59
   * - slicer input capacitance (fF)
     - slicer_resolve
     - 26.8
     - 24.1
     - 29.3
   * - slicer energy per decision (fJ)
     - slicer_resolve
     - 351
     - 246
     - 537
   * - receive side in idle (mA)
     - idle_current
     - 1.29
     - 
     - 
   * - Vref at code 0 / 63 (% of supply)
     - vref
     - 22.12 / 77.88
     - 22.13 / 77.88
     - 22.12 / 77.88
   * - Vref output resistance, worst code (ohm)
     - vref
     - 351
     - 413
     - 295
   * - Vref settling within 3 mV after a full-scale step (ns)
     - vref_settle
     - 39.3
     - 45.9
     - 33.8
   * - Vref kick-back ripple (mV)
     - vref_settle
     - 1.67
     - 1.34
     - 2.15
   * - pad capacitance at half the supply (fF)
     - channel
     - 149.8
     - 152.6
     - 147.1

Raising the trim code raises the slicer's input-referred threshold. The
channel loses 2.00 dB at 1 GHz between 50 ohm ends at every corner, because
its model has no corner dependence. The receive side's idle current is
1.15 mA at slow and 1.45 mA at fast in an earlier run, before the slicer's
drain precharge was widened (design notes, section 7.8).

7. Sign-off figures
===================

The specification's rows, as measured by ``signoff run`` in the clean-clone
CI of commit f6cf49a, are tabled in section 2 of the README. rx_strobe is
simulated from its extracted layout and every other block from its
schematic. On the codes that training found at each corner, the transistor
lane compared 127, 129 and 133 bits (at least 8 zero bits and one PRBS7
period) after the deserializers at typical, slow and fast with no error.
The lane runs on a 5.5 ps time step, which holds its strobe within 1.33,
1.03 and 1.61 ps of a 2.5 ps run at the trained code. Its victim is d2, and
its neighbours d1 and d3 leave their near pads within 2.6, 4.1 and 1.9 ps of
the victim's edges. Setup and hold margins at the slicer input were 216.8
and 226.6 ps at typical, 198.0 and 242.0 ps at slow and 209.0 and 255.1 ps
at fast, and the eye at Vref was 0.91, 0.89 and 0.94 UI (extracted). The
model's deterministic eye agreed with the transistors within 6.6, 8.1 and
6.0%, and its strobe time at the trained code within 6.7, 3.0 and 4.0 ps.
Energy was 2.62 pJ per bit at typical, 2.19 at slow and 3.08 at fast. The
receive pad peaked at 1.32 and -0.19 V at typical and at 1.46 and -0.27 V
at fast, within the 1.65 V and -0.39 V of the project's rows.

The strobe delay spans 1178, 1367 and 1069 ps, a slow to fast ratio of
1.28, after a fixed delay of 2.92 ns at typical (design notes, section
10.9). Its largest step plus the composition error is 20.0, 23.3 and
20.1 ps (composition errors of 0.64, 0.28 and 1.58 ps), and the line is
monotonic at every corner and in the ten mismatch samples at typical. A 1%
rise of the receive supply shortens the path by 56.5, 87.2 and 34.2 ps at
the worst of codes 0, 32 and 63, and a 1% rise of the reference current by
11.1, 9.1 and 12.5 ps, against 8.3 ps per % each (design notes, sections
7.6 and 10.12). The clkb - clk error from a half period is 2.4, -4.4 and
-6.2 ps nominally and reaches 34.9 ps over the ten mismatch samples (sigma
21.3 ps), against 20 and 7 ps (design notes, section 7.7). All of these
come from the extracted block. rx_strobe alone spans 1178.1, 1365.9 and
1069.7 ps in its own configuration, against the 1000 ps that it must reach
(section 3.5).

The slicer bench's 30 mismatch samples at typical (schematic) kept every
trimmed offset within 11.75 mV against 12, with a raw offset spread of
32.1 mV rms and no calibration flag. The model draws its slicer offsets
from that spread, and its budgets read a trim reach of 7.36, 6.01 and 7.45
sigma at typical, slow and fast against 6, and a largest crosstalk swing of
139.6, 112.9 and 154.8 mV against the 150 mV of the plan (design notes,
section 10.13).

The plots in doc/plots/ come from the same run with the extracted
rx_strobe. lane_eye_typical.png, lane_eye_slow.png and lane_eye_fast.png
show the eye at the victim's slicer input at each corner, and
delay_line_typical.png, delay_line_slow.png and delay_line_fast.png the
strobe-path delay and its step at every code. bathtub.png is the model's
bathtub at each corner, an estimate with the noise and jitter of section
5.2. channel_loss.png shows the line's insertion loss, and
rx_strobe_layout.png and logic_layout.png the drawn strobe receiver and the
routed logic.

8. Training
===========

The logic trains itself on the model at each corner. The table gives the
codes that training found in the lane bench of that CI run, where the
lane's victim pin carries the transistor slicer's own offset. Trims of the
other slicers follow the model's drawn offsets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay code
     - Vref code
     - Latency (bits)
     - Victim trims (rise, fall)
     - Wake (word clocks)
   * - typical
     - 44
     - 32
     - 7
     - 30, 30
     - 15
   * - slow
     - 32
     - 32
     - 9
     - 30, 30
     - 14
   * - fast
     - 32
     - 32
     - 5
     - 30, 30
     - 15

At typical the span holds two passing windows of one width, one UI apart,
and training chose the upper one (design notes, section 7.13). The codes
hold only near the supply at which training ran (section 2).

A training takes about 22,900 to 23,100 word clocks. doc/plots/training_typical.png
shows the delay and Vref codes and the errors counted against the word
clock at the typical corner, from the model bench of that run.

9. Verification
===============

The benches below run in CI from ``signoff run``, because a specification
or project row reads their figures. The driver bench, the long serializer
and deserializer runs (serial_order, rx_nibbles), the Vref step with its
kick-back ripple (vref_settle) and the idle run hold no row, so ``signoff
run`` does not run them. ``make blocks`` runs the block benches at the
three corners, ``make idle`` the idle run at slow, and ``make crossed`` the
block benches at the crossed corners. Every bench runs each simulation
that it measures, so the lane and model benches both run the block decks
at their corner, and delay_line runs its own strobe decks.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - model
     - the model's block runs at the corner (the bias wake first, timed
       edge by edge against a copy never parked, then pulse responses with
       the neighbours on the victim's launch, strobe time per code, Vref per
       code, slicer offset and trim, and divider), training of the RTL on
       the model under cocotb, idle exit with the line's warm-up drift, the
       statistical eye, the neighbours' phase sweep and the budgets; the
       bench stops after the bias wake when it exceeds 64 ns
   * - lane
     - the model bench's steps, then the whole transistor lane on the
       trained codes, trims and slip, PRBS7 through pads and channel with
       the seven other pins as load pins, bits compared after the
       deserializers at the latency that word lock recorded, and the
       strobe path at the trained code on the lane's time step and on
       2.5 ps
   * - delay_line
     - the strobe path's delay at every code, composed from static runs
       timed on the third strobe pulse and shifted to a warmed run, with
       the lane's loads added from runs of the receive clock buffer alone,
       which also hold whole cells against load pins; static runs at codes
       0, 32 and 63 with the supply and the reference current 1% higher;
       ten mismatch samples at typical, each from five static runs and a
       cell fit
   * - slicer
     - 30 fixed-seed mismatch samples at typical, each with the logic's
       trim search (polarity check at codes 0 and 63, binary search with
       one settling and one counted decision for each majority of 16, end
       checks four codes away) at 25, 50 and 75% Vref, the raw offset
       bisected at code 32 and the trimmed offset at the final code
   * - slicer_resolve
     - 20 mV decisions at 25, 50 and 75% Vref, captured by the
       deserializer's flip-flop on a clkb half a period after clk
   * - serializer
     - the ten trees' clocks and the skew between them at the last rank
   * - rx_clocks
     - clk and clkb at the slicers with their skew, the divider's phase
       after the gate opens, and clk held while the gate is closed
   * - idle_current
     - the receive side with the strobe stopped, the gate closed and the
       bias parked, at typical
   * - vref
     - Vref and its output resistance at each of the 64 codes, loaded by the
       16 slicers as eight load pins; ten mismatch samples at typical
   * - channel
     - insertion loss and pad capacitance
   * - logic
     - the cocotb bench of the RTL on the model (training at each corner's
       parameters, calibration failures, slips, idle cycles, code steps,
       window centre, 100 calibrations with noise) and the Icarus reset test

The lane and the channel are the project's own models, and no compliance
with any standard is claimed. ngspice's devices are silent in transient, so
a lane run shows that its bits were carried, and proves no error rate.
