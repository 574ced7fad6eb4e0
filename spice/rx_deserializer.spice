* ---------------------------------------------------------------------------
* rx_deserializer.spice    1:4 deserializer of one slicer
* ---------------------------------------------------------------------------
* The slicer fires on the rising edge of clk, and its bit is taken into the
* shift register half a cycle later on clkb. A rising edge of clk4 copies the
* last four bits into the output register, which holds them for the whole
* 4 ns clk4 period. q0 is the earliest bit and q3 the bit taken at the last
* clkb rise before that clk4 edge. With rx_clock_buffer, clk4 rises after
* buffer clk rises 1, 5, 9 and so on from the gate opening, and the nibble
* loaded after rise k holds the decisions made at clk rises k-4 to k-1. The
* cell with swapped clocks holds the decisions made at the clkb rises between
* clk rises k-4 and k.
*
* Timing exception: the output register captures well before its clock edge
* (setup 70 to 140 ps, hold -30 to -60 ps over the corners on the clk4 edge).
* clk4 rises 290 to 560 ps after a buffer clk rise, which keeps that window
* about 100 ps or more clear of the shift changes of either clock order.
* Moving clk4 earlier brings the window onto the change of the register that
* shifts on clk, and later onto the one that shifts on clkb.
*
* clk is not used inside. It stays in the port list so that the two
* deserializers of a pin are one cell with its clocks swapped.

.subckt rx_deserializer d clk clkb clk4 q0 q1 q2 q3 vdd vss

* shift register on clkb
XSHIFT0 s0 clkb d  vdd vdd vss sg13g2_dfrbpq_1     $ kit flip-flop, captures the slicer bit
XSHIFT1 s1 clkb s0 vdd vdd vss sg13g2_dfrbpq_1     $ kit flip-flop
XSHIFT2 s2 clkb s1 vdd vdd vss sg13g2_dfrbpq_1     $ kit flip-flop
XSHIFT3 s3 clkb s2 vdd vdd vss sg13g2_dfrbpq_1     $ kit flip-flop, earliest bit

* output register on clk4
XOUT0   q0 clk4 s3 vdd vdd vss sg13g2_dfrbpq_1     $ kit flip-flop, earliest bit
XOUT1   q1 clk4 s2 vdd vdd vss sg13g2_dfrbpq_1     $ kit flip-flop
XOUT2   q2 clk4 s1 vdd vdd vss sg13g2_dfrbpq_1     $ kit flip-flop
XOUT3   q3 clk4 s0 vdd vdd vss sg13g2_dfrbpq_1     $ kit flip-flop, latest bit

.ends rx_deserializer
