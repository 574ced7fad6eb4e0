* ---------------------------------------------------------------------------
* tx_serializer.spice    8:1 latch-mux tree of one transmit pin
* ---------------------------------------------------------------------------
* The first rank runs on c4 inverted, so it captures a word at the c4 falling
* edge, about 1.85 ns after the 16:8 stage launched it on the c4 rising edge.
* The words then meet no hold race against the clock buffer's delay.
*
* Serial order. Word n is launched after the c4 rising edge at t = 4n ns, and
* its bits leave the pad in eight 500 ps slots. Slot k starts at
* t = 4n + 5 ns + 0.5k ns plus the path delay from the c1 edge to the pad.
*
*   slot   0    1    2    3    4    5    6    7
*   input  d0   d1   d2   d3   d4   d5   d6   d7
*   start  5.0  5.5  6.0  6.5  7.0  7.5  8.0  8.5   ns after the c4 edge
*
* The latency from the c4 rising edge to the middle of slot 0 at the pad is
* 5.25 ns plus that path delay (the serializer testbench prints it).

.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 c1t c1c c2t c2c c4t c4c q vdd vss

* ---------------------------------------------------------------------------
* Clock route
* ---------------------------------------------------------------------------
* Each tree sits behind 300 um of 1 um Metal3 from the clock buffer. Estimate
* per net: 0.088 ohm/sq gives 26.4 ohm, and 0.2 fF/um gives 60 fF, split as
* a pi at the two ends.

XR1t c1t c1tl Rparasitic R=26.4  $ 300 um route, Metal3 1 um wide
XR1c c1c c1cl Rparasitic R=26.4  $ 300 um route, Metal3 1 um wide
XR2t c2t c2tl Rparasitic R=26.4  $ 300 um route, Metal3 1 um wide
XR2c c2c c2cl Rparasitic R=26.4  $ 300 um route, Metal3 1 um wide
XR4t c4t c4tl Rparasitic R=26.4  $ 300 um route, Metal3 1 um wide
XR4c c4c c4cl Rparasitic R=26.4  $ 300 um route, Metal3 1 um wide
C1tn c1t  vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C1tf c1tl vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C1cn c1c  vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C1cf c1cl vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C2tn c2t  vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C2tf c2tl vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C2cn c2c  vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C2cf c2cl vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C4tn c4t  vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C4tf c4tl vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C4cn c4c  vss 30f  $ wire load, half of 300 um at 0.2 fF/um
C4cf c4cl vss 30f  $ wire load, half of 300 um at 0.2 fF/um

* ---------------------------------------------------------------------------
* Tree
* ---------------------------------------------------------------------------

* first rank, c4 inverted, 500 Mb/s out
Xm04 d0 d4 c4cl c4tl s04 vdd vss tx_latch_mux
Xm15 d1 d5 c4cl c4tl s15 vdd vss tx_latch_mux
Xm26 d2 d6 c4cl c4tl s26 vdd vss tx_latch_mux
Xm37 d3 d7 c4cl c4tl s37 vdd vss tx_latch_mux

* second rank, c2, 1 Gb/s out
Xeven s04 s26 c2tl c2cl even vdd vss tx_latch_mux
Xodd  s15 s37 c2tl c2cl odd  vdd vss tx_latch_mux

* last rank, c1, 2 Gb/s out
Xlast even odd c1tl c1cl q vdd vss tx_latch_mux

.ends tx_serializer
