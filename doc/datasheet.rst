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

This release holds the analog data path and the strobe path on
transistors. The training logic, the lane model, the slicer mismatch bench
and the drawn strobe receiver are not built yet, and the lane runs on codes
from a recorded sweep at the typical corner (section 6).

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
     - push-pull driver, unterminated
   * - pad_esd
     - pad vdd vss
     - diodevdd_2kv, diodevss_2kv and 98 fF of pad metal
   * - rx_strobe
     - inp inn park code0..code5 iref out vdd vss
     - strobe amplifier with park, 16-cell starved delay line
   * - rx_clock_buffer
     - in gate reset clk clkb clk4 vdd vss
     - strobe gate, clk and clkb, divide-by-four with reset
   * - rx_slicer
     - in ref clk cal trim0..trim5 out vdd vss
     - StrongARM with NMOS and PMOS pairs, trim, SR latch
   * - rx_vref
     - code0..code5 vref vdd vss
     - 113-unit rppd ladder, transmission-gate tree, 10 pF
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

4. Block figures
================

The figures below were printed by the block benches, run one bench at one
corner with ``signoff sim signoff/alnstrobe.toml BENCH --corner C`` on the
schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - typical
     - slow
     - fast
   * - driver pull-up / pull-down (ohm)
     - driver
     - 19.9 / 18.8
     - 28.5 / 28.0
     - 13.6 / 13.9
   * - far-pad 10-90% rise / fall into the channel (ps)
     - driver
     - 37 / 39
     - 56 / 59
     - 28 / 28
   * - same, both neighbours opposing (ps)
     - driver
     - 39 / 47
     - 63 / 73
     - 29 / 32
   * - last latch-mux clock to output (ps)
     - serializer
     - 91
     - 125
     - 66
   * - skew over the ten trees (ps)
     - serializer
     - 0.27
     - 0.34
     - 0.24
   * - serial order errors (of 32 bits)
     - serializer
     - 0
     - 0
     - 0
   * - clk to clkb skew at the slicers (ps)
     - rx_clocks
     - 0.5
     - 1.1
     - 4.8
   * - divider phase after the gate opens
     - rx_clocks
     - fixed
     - fixed
     - fixed
   * - deserializer nibble errors (of 48 bits)
     - rx_clocks
     - 0
     - 0
     - 0
   * - slicer, 20 mV resolved (ps)
     - slicer_resolve
     - 293
     - 416
     - 211
   * - slicer trim at code 0 / 63 (mV)
     - slicer_resolve
     - -127 / +96
     - -82 / +51
     - -123 / +122
   * - slicer trim step near code 32 (mV)
     - slicer_resolve
     - 3.3
     - 3.4
     - 2.7
   * - Vref at code 0 / 63 (% of supply)
     - vref
     - 22.12 / 77.88
     - 22.14 / 77.89
     - 22.12 / 77.88
   * - Vref output resistance (ohm)
     - vref
     - 659
     - 877
     - 470
   * - pad capacitance at half the supply (fF)
     - channel
     - 149.8
     - 152.6
     - 147.1

Raising the trim code raises the slicer's input-referred threshold. The
channel loses 2.00 dB at 1 GHz between 50 ohm ends at every corner, because
its model has no corner dependence.

5. Sign-off figures
===================

The specification's rows, as measured on the schematic by ``signoff run``,
are tabled in section 2 of the README, with the run that made them. At the
typical corner the lane compares 136 PRBS7 bits after the deserializers with
no error, with 274 ps of setup and 190 ps of hold margin at the slicer input,
an eye of 0.93 UI at Vref and 2.40 pJ per bit. At the slow corner the codes
from the typical sweep put the sampling edge on the data edge (13 errors of
128 bits), and at the fast corner they leave 41 ps of hold margin. Both wait
for trained codes.

6. Training codes
=================

Until the training logic and the model exist, the lane runs on codes written
in benches/lane_codes.toml: Vref at code 32, every slicer trim at code 32,
and delay code 35. The delay code comes from the delay_line bench's sweep at
the typical corner. Its path delay of 3779 ps puts the slicer clock 279 ps
after a data edge, 29 ps after the middle of the UI, because the strobe
leaves its pads within 5 ps of the data. The same codes are used at the slow
and fast corners, where trained codes would differ.

7. Verification
===============

The benches below run in CI at the three corners, from ``signoff run``,
because a specification row reads their figures. The block benches of
section 4 (serializer, driver, slicer_resolve and rx_clocks) hold no row, so
``signoff run`` does not run them. ``make blocks`` runs each of them at the
three corners with ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - lane
     - the whole transistor lane, PRBS7 through pads and channel, with the
       seven other pins as real loads, bits compared after the
       deserializers
   * - delay_line
     - the strobe path at each of the 64 codes, and the clock buffer loaded
       by 16 slicers and 16 deserializers at codes 0 and 63; ten mismatch
       samples at typical
   * - vref
     - Vref at each of the 64 codes loaded by 16 slicers, settling and
       kick-back; ten mismatch samples at typical
   * - channel
     - insertion loss and pad capacitance

The lane and the channel are the project's own models, and no compliance
with any standard is claimed. ngspice's devices are silent in transient, so
a lane run shows that its bits were carried, and proves no error rate.
