.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

======================
alnstrobe design notes
======================

Each note records one failure met while the first lane was built, its cause
and its fix. Figures are from the schematic at the typical corner unless a
note says otherwise.

1. Channel
==========

1.1 Line impedance far from 50 ohm at 1 GHz
-------------------------------------------

The first ladder let the skin branches raise the resistance as sqrt(f) from
300 MHz, with the DC resistance fitted down to 4.07 ohm/mm to keep 2.0 dB at
1 GHz. A causal sqrt(f) resistance brings an equal internal reactance, so
the line had 1.38 nH/mm and about 90 ohm at 1 GHz. An interposer line is
about 1 um thick, so the skin depth falls to half its thickness only near
5 GHz. The onset was moved to 5 GHz, and the DC resistance fitted to
7.81 ohm/mm, close to the first estimate of 7.5.

1.2 Step response against the inverse FFT
-----------------------------------------

The transient step from rest disagreed with the inverse FFT of S21 by 0.39%,
because the skin branches leave a tail of several nanoseconds and the FFT
gives the periodic steady state. The test now simulates two periods and
compares the second, which agrees within 0.2%.

1.3 Incomplete inductive coupling
---------------------------------

ngspice warned about an incomplete set of K couplings between the three data
lines. An explicit zero coupling is now written between the outer lines.

2. Transmitter
==============

2.1 Slow latch-mux
------------------

The first latch-mux took 112 ps from clock to output at typical, because its
stacked tri-state legs drove too much load. The legs were widened to
12/6 um and the output inverter doubled. Alone it gives 71 to 79 ps at slow,
but in the whole tree it is still 125 ps at slow against the 80 ps of the
plan, which is open.

2.2 Power-up state leaves the tree as data
------------------------------------------

The trees' power-up state came out of the pipeline as data and moved the
first edge that the serializer bench found by 2 ns. Benches and the lane now
send a word of zeros first.

2.3 A measurement loop that never ran
-------------------------------------

After linearize, ngspice drops the vectors of the earlier plot, and one
serializer run printed zero order errors from a loop that had not run. The
bench now counts matches and reports errors as bits less matches, so a loop
that does not run shows every bit as an error.

2.4 Negative edge times with opposing neighbours
------------------------------------------------

Crosstalk from opposing neighbours puts a dip ahead of the far-pad edge,
which gave negative 10 to 90% times. Each edge is now found at 50% first,
and its 10% point is searched only in the 200 ps before it.

3. Receiver
===========

3.1 Slicer kick-back through the calibration switch
---------------------------------------------------

The input pair's Miller current ran through the 2 um calibration switch on
the data side, while the reference side had only its decoupling. This put
80 mV of kick-back on one gate and gave wrong decisions at 50% Vref. The
switches were widened to 4 um, and the reference-side gates now pass through
an identical always-on switch with an always-off copy, so the kick-back is
common mode.

3.2 Slicer hysteresis
---------------------

A NAND SR latch loaded the two regeneration nodes differently by its held
state, so each decision leaned toward the previous one. Both nodes are now
buffered by inverters into a NOR SR latch.

3.3 Built-in slicer offset from the trim inverters
--------------------------------------------------

The data-side trim capacitors drew their channel charge through the trim
inverters while the reference-side copies sat on stiff rails, which gave
about 20 mV of offset. The reference-side copies are now driven through
matching inverters with fixed inputs, and the calibration crossover sits
between codes 31 and 32.

3.4 Trim step too coarse
------------------------

Switching both sides with two minimum units a step gave 5.9 mV a step and a
range past 128 mV. One side is now switched against a fixed copy, which
gives about 3.3 mV a step.

3.5 Slow regeneration at 25% Vref
---------------------------------

At low Vref the NMOS pair is nearly off and only the bleed devices carried
latch current. They were raised from 0.5 to 4 um. The slicer still resolves
20 mV in 293 ps at typical and 416 ps at slow, against the 250 ps of the
plan, which is open.

3.6 Vref transmission gates near mid-supply
-------------------------------------------

At ss, 125 C and 1.14 V, a 10/10 um transmission gate measured about
1.1 kohm near 0.65 V, where both devices are nearly off. The tree is now
tapered from 50 um at the ladder to 280 um at vref, about 550 ohm on the
worst path at slow.

3.7 Vref settling
-----------------

With a 0.76 mA ladder, Vref took 55 ns to settle after a full-scale code
change, because the nodes along the selected path hold about 8 pF and share
charge with vref at the change. The ladder current was raised to 1.15 mA,
which gives 59 ns against 64 ns.

3.8 Vref operating points
-------------------------

One operating point per code took about a second and needed gmin stepping,
because Newton did not converge through the code inverters into the wide
tree gates. The vref bench now runs DC sweeps that start each code from the
last solution, with KLU.

3.9 Receive clock skew
----------------------

The first rx_clock_buffer read 63 ps of clk to clkb skew. A PMOS to NMOS
ratio of 1.5 made every stage rise slowly, and the gate's pull-up and the
pass gate were unbalanced, so the duty cycle was off by about 60 ps. Every
stage now has a ratio of 2, with 4.25 um gate pull-ups, a 1/2 um pass gate
and keepers at 40%. The duty cycle moves about 3 ps per 0.25 um of gate
pull-up.

3.10 Deserializer hand-off race
-------------------------------

With two kit delay cells, clk4 rose about 610 ps after clk, which left only
118 ps from clk4 to the next shift-register change at typical. The delay
cells were removed, so clk4 rises about 390 ps after clk, between the shift
edges of both clock orders.

4. Lane and benches
===================

4.1 Lane run time
-----------------

The first lane run spent 122 s in its operating point (1,777 iterations)
and about 22 s per simulated nanosecond with a 10 ps step limit. Most of
the time is device evaluation of about 9,000 PSP transistors, nearly half
of them in the 16 deserializers. The lane now uses KLU, a 20 ps step limit
and a one-word strobe preamble.

4.2 Repeated time points
------------------------

Waveforms written by wrdata held repeated time points at event breakpoints,
which the waveform reader rejects. The lane linearizes the transient before
writing it.

4.3 Bench run times
-------------------

The serializer and rx_clocks benches first took about 30 minutes a corner,
because a 1 ps output step also capped the internal step. They now set a
larger step, and still take 14 to 17 CPU minutes a corner.

4.4 Delay-line bench stopped at the slow corner
-----------------------------------------------

The first sign-off run stopped the delay_line bench at the slow corner. Its
loaded deck ended at 7.0 ns, before the clk pulse of the timed edge fell at
about 7.3 ns, so the duty measurement found no falling edge and raised. The
loaded deck now runs to 8.5 ns, and the line deck keeps 7.0 ns.

4.5 Lane at the slow corner on typical codes
--------------------------------------------

With the delay code found at the typical corner, the slow lane's slicer
clock lands on the data edge (setup 3.6 ps, hold 2.6 ps) and 13 of 128 bits
are wrong. The strobe path is about 1.1 ns slower at slow while the data
path moves about 0.2 ns, so the sampling point moves by more than half a
UI. This is what training corrects, and the row stays open until the logic
and the model supply trained codes at each corner.

4.6 Step scatter at the fast corner
-----------------------------------

At the fast corner the steps of the delay line scatter from 8 to 27 ps
around a mean of 16 ps, and one step (code 53 to 54) exceeds the 25 ps
limit. The scatter is larger than the typical corner's 12 to 21 ps. Its cause
has not been separated between the switched loads and the timing resolution
of the per-code transients.
