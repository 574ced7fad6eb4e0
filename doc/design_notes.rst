.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

======================
alnstrobe design notes
======================

Each note records one failure met while the slice was built, its cause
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

3.11 clk4 moved the wrong way
-----------------------------

The model flagged 18,304 clk4 copies at slow in the training case, from an
assumed 100 ps shift-register clock-to-output and a 40 ps window centred on
the clk4 edge. The first mend drove clk4 from the counter's Q_N through three
inverters with a stronger counter flop, which put clk4 469 ps after clk at
slow and 247 ps at fast. The kit flip-flop captures well before its clock
edge, though (its window measured 171 to 116 ps before a 60 ps bench edge at
slow), so the earlier clk4 came within 71 ps (slow) and 47 ps (fast) of the
shift change on clk. The divider run now measures the shift register's
clock-to-output (231, 164 and 120 ps at slow, typical and fast) and the
output register's capture window, and the model judges the hand-off against
that window.

3.12 Capture window on the bench edge
-------------------------------------

A weak first stage in front of an output stage of buf_8 size looked centred
against the window measured with a 60 ps bench clock edge. On the slower
real clk4 edge the window moved 40 to 80 ps later and left 26 ps to the clkb
change at slow, code 63. The window is now measured on a replay of the
measured clk4 rise, and clk4 has a steep output stage (8/16 um) after a weak
first stage (1/1.5 um) that sets the delay. The window then lies 141 to
61 ps before the clk4 crossing at slow and 71 to 31 ps before it at fast.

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

At the fast corner the steps of the delay line scattered from 10.6 to
27.8 ps around a mean of 16 ps. At a fixed load count one cell's delay moved
with the loads of the other cells (5.3 to 9.3 ps a unit in cell 14). Every
edge kicks vbp and iref through the gate-drain capacitance of the current
sources and the amplifier tails, and a kick moves the delay of whichever
cells are ramping at that moment. The bias lines held only about 2 pF of
gates. Each line now carries 10 pF of cap_cmim, one square at the bias block
and one at each tap. Cell delays at a fixed count then agree within 0.5 ps,
and the composed steps at fast lie between 15.2 and 18.2 ps. With 3 pF a
line the cell delays still scattered by 1 to 2 ps, 1 pF on each code line
did nothing, and a bias with eight times the diode current settled within
24 ns at fast but drifted 3 ps over 22 ns at slow.

4.7 Whole-cell loads cost most of the lane
------------------------------------------

The first lane spent 103 ms of device evaluation an iteration, against
23 ms with the seven other pins' whole cells removed. The seven pins are now
one rx_pin_load and one tx_tree_load instance, each with m = 7, made of the
transistors that a shared net reaches. The deck fell from 8,964 to 2,612
transistors and to about 37 ms an iteration, and the lane at typical gave
the same errors, margins and energy within 0.1 ps and 1%. Time points per
nanosecond did not change, so the lane still takes about 30 CPU minutes a
corner. A study of reltol, trtol, abstol, vntol, the maximum step and gear
integration found no setting that saves more than 6% of the iterations
without moving a clk edge by more than 2 ps.

4.8 m on an instance with kit cells inside
------------------------------------------

ngspice 45 passes an instance's m to every line inside it as m={m}. A nested
subcircuit without parameters, such as a kit standard cell, then stops the
run with a parameter mismatch, and the kit's Rparasitic ignores it, so a
1 kohm resistor in an m = 7 instance drew one copy's current. The load
levels therefore hold no kit cells, and their routes are plain resistors
with Rparasitic's temperature coefficient. One PSP device with four fingers
also drew 13% less gate charge than four single devices, so the load pins
keep separate devices.

4.9 One-transient strobe sweep
------------------------------

Stepping the delay code through one transient with the strobe running took
about 670 ns of simulated time at 6 to 7 CPU s/ns with the lane's loads, 70
to 96 CPU minutes a run, and the lane bench timed out inside it. The sweep
now composes every code from the cell delays of 16 static runs (codes 0, 7,
8, 15 and so on to 63, which put every cell at every load count it can
take), shifted to a warmed run at code 32 with the lane's loads. It takes
about 5 CPU minutes for the model and 12 for a nominal delay_line run, of
which 6 are the whole-cell comparison.

4.10 Composition error at the fast corner
-----------------------------------------

A cell's delay also depends on the loads of the cells before it, and the
shift between a static start and the running strobe depends on the code
(5.9 ps at code 19 and 41 ps at code 32 at fast). Codes 31 and 32, composed
from the other 15 codes, differ from their own runs by 1.4 ps at typical,
1.5 ps at slow and 6.7 ps at fast. The delay_line bench therefore adds the
composition error to the largest step and counts the line as monotonic only
where its smallest step exceeds that error. At fast this leaves the step
and monotonicity undecided, and the one-transient sweep found a real step of
27.8 ps there (code 33 to 34), with odd-to-even steps from 10.6 to 27.8 ps. With
the bias decoupling of note 4.6 the composition error is 0.43, 0.69 and
0.69 ps at typical, slow and fast, and 0.63 to 3.59 ps over the ten
mismatch samples at typical, because one load count in a cell is made of
different units at different codes. Nine static codes now cover every cell
at every count, and codes 19 and 32 are the checks.

4.11 Strobe start transient
---------------------------

Starting the strobe dips vbp by 11 mV, and the bias recovers with a time
constant of about 5 ns, so the delay drifts by about 32 ps over 25 ns at
typical and the first pulses after a restart are 44 to 48 ps early at slow.
The old delay_line bench timed the second edge after the start. The anchor
run now warms the strobe for 24 ns, and the four-word preamble covers the
restart after idle. The idle run at slow first failed its wake time because
the last pulses before the stop are up to 23 ps late, and it now leaves out
the last eight pulses. With
10 pF on each bias line the start still moves the delay by about 9 ps at
fast, and the bias recovers with a time constant of about 25 ns, so the
delay still drifts 0.23 ps/ns after 24 ns of warming and the wake time at
fast grew from 21.7 to 25.7 ns.

4.12 First pulse after a rest
-----------------------------

The static runs timed the first pulse after the operating point. At slow
and code 63 that pulse was 67 ps late on its rise and 96 ps early on its
fall against the running strobe, because every cell remembers how long its
input was low. The composed sweep therefore showed 129 ps of clkb skew and
a 37.9% duty cycle at slow, and the model parameters of that run put clkb
365 to 517 ps after clk over the codes, which fed the clk4 flags of note
3.11. The runs now time the third pulse, which lies within 2 ps of the
running line, and the slow skew reads 13.4 ps with a 52.1% duty cycle.

4.13 Time step of the strobe path
---------------------------------

The code-32 delay reads 3131.0, 3131.9, 3135.6 and 3146.7 ps with a maximum
step of 2.5, 5, 10 and 20 ps. The strobe runs use 10 ps, so their delays are
about 5 ps (0.15%) long and the steps are not affected. A lane deck with a
20 ps limit puts its strobe about 11 ps later than the model does. Note 7.1
gives the setting that replaced it for the runs whose absolute timing
matters.

4.14 Model hand-off order at clk4
---------------------------------

The model first moved the deserializers' shift registers at their clock
edges, so a clk4 copy that came after a clkb edge took the new bit. At slow,
clk4 follows clk by 558 ps and clkb by 517 ps, so every rise nibble slid by
one decision, no delay code passed and training ended with no window. In
the flip-flops the outputs change a clock-to-output time after the edge, so
the copy still takes the old bit. The model now applies each shift 100 ps
after its edge and flags a copy within 40 ps of a change. Both times are
assumed for the kit flip-flop. Training at slow then finds delay code 28.

4.15 Model error-rate arithmetic
--------------------------------

A 12,000-element dot product took 28 ms instead of 10 us because BLAS
threads competed with the ngspice runs for the cores. The statistical eye
now sums its products without BLAS, and the Makefile sets
OPENBLAS_NUM_THREADS to 1. Q values below 1e-200 are set to zero.

4.16 Block runs of the model
----------------------------

The transmit trees' operating point held ones, so the pads sat high until
the first word arrived, and the victim's tree now starts from zero by .ic.
The slicer threshold search at the fast corner ended at the end of its
12 mV bracket at codes 15, 24 and 31, because the trim curve departs from a
parabola through codes 0, 32 and 63 by more near the bit-5 carry. The
bracket is now 48 mV with two more halvings.

4.17 Behavioural sources ramp past their last corner
----------------------------------------------------

The lane's neighbours and stand-in stages now come from behavioural sources
with pwl(time, ...), because those set no breakpoints. ngspice continues
the last segment of such a pwl without bound, so in the first trial the
strobe stand-in's input ramped to kilovolts and the strobe stopped at 18 ns.
Every behavioural source now ends in a flat segment 1 us long, and a test
runs ngspice on one to check that it holds.

4.18 Lane run ended before the last nibble
------------------------------------------

A stop margin of 0.25 ns after the last clk rise ended the run before the
last nibble was sampled, because clk4 follows clk by 0.4 ns at typical and
up to 0.56 ns at slow. The traffic plan now adds the latest clk4 lag of any
corner, and a test with a 560 ps lag fails on the old margin.

4.19 Strobe warm-up with seven zero bits
----------------------------------------

With seven zero bits ahead of PRBS7 the first data edge came 4 ns after the
first strobe edge. With the bias of the first lane the clk phase drifted
about 50 ps over the first 15 ns of strobe (-20 to +28 ps), so that edge set
the setup margin at 191 ps against 212 ps for the next one. The lane keeps
16 zero bits. Seven would save 8 ns of traffic at typical and fast once the
warm-up is budgeted, and note 4.6's decoupling has since made the start
slower and smaller.

4.20 Where the lane's time points come from
-------------------------------------------

Device evaluation is about 90% of the lane's transient time. Parking the
receiver left the time points unchanged, while the interposer alone, driven
by ideal sources, took 95% of the lane's time points, and its number of pi
sections barely mattered. Sources without breakpoints and ten shared
stand-in buffers instead of 24 cut the iterations of the first 32 ns by
11%, with pad edges within 0.34 ps and clk edges within 2.8 ps. Behavioural
bench clocks saved another 10% but moved clk edges by up to 3.3 ps and were
not kept.

4.21 Block runs of the model, second pass
-----------------------------------------

The divider run's copy window first swept 31 offsets on 62 flip-flops in
one deck, which took the divider step to 1.9 to 2.4 CPU minutes. A
bisection on the same 10 ps grid in six small decks brought it to about
1.2. The window edges moved by up to one grid step, because the replayed
clk4 crossing sat about 2 ps later under 62 flip-flops. The pulse run now
builds each strobe pin from its last-rank latch-mux with rail-tied inputs,
which keeps the transmit latency within 0.08 ps. Holding those pins quiet
until 4.7 ns instead moved the fast transmit latency by 0.15 ps and the
victim pulse by up to 14 mV on an edge, and was dropped. A 50 ps step limit
in the 36 ns wake run left the strobe delay scattered by more than the 2 ps
settling tolerance, so the 20 ps limit stays. One rx_slicer instance with
m = 16 on the Vref run is refused by ngspice 45 (note 4.8), and the sixteen
slicers move Vref by up to 255 uV at DC, so all sixteen stay.

4.22 Vref bench cost
--------------------

The vref bench took about 4.7 CPU minutes a run, 61 in a CI run of 13
runs, where the plan allows 0.5. Its two DC sweeps over the code took
1.25 minutes and the 72 ns Vref step with 16 clocked slicers the rest,
though no row reads the step's settling time or ripple. The step now sits
in its own block bench, vref_settle, which ``make blocks`` runs, and both
decks include one fixture of rx_vref and its 16 slicers.

4.23 Slicers in the Vref DC sweeps
----------------------------------

The vref bench's two DC sweeps still took 1.25 CPU minutes a run, nearly
all of it in the 16 whole slicers of the shared fixture, about 17 ms an
iteration against 4 ms for rx_vref alone. At DC a slicer loads Vref only
through the leakage of its Vref-side devices, and rx_pin_load holds those
devices with the cell's sizes and junctions. With eight load pins (m = 8)
in place of the sixteen slicers, the sweeps at typical read the same levels
to the 1 uV that wrdata prints, in 25 CPU seconds instead of 101; without
any load they read levels up to 0.7 uV off. The slicers now sit in a file
of their own that only vref_settle includes, whose step needs their
kick-back. The sweeps also solve to a relative tolerance of 1e-6, because at
the default one a 10 mV step moved by up to 0.07% of the supply (note 6.2).
Thirteen runs (three corners and ten samples) took 5.6 CPU minutes
together in ``signoff sim`` with five at a time.

The model's Vref run, which the model and lane benches make at every
corner, now takes the same eight load pins in place of its 16 whole
slicers, whose data inputs sat at 60% of the supply. Its levels moved by at
most 0.65 uV at typical (a whole model bench run) and 31 uV at slow (the
Vref run alone), against steps of about 10.6 mV, and the run took 10 CPU
seconds at slow instead of 47.

4.24 Strobe transmitter in the lane
-----------------------------------

The strobe's transmit words are fixed, so the six latch-muxes of the first
two ranks of each strobe tree only hold, and their 480 transistors were
about a fifth of the lane's device evaluation. The lane now keeps the last
rank of each strobe tree with its predriver, driver and pad (tx_last_rank,
a level that the model's pulse run now shares instead of its own lines), and
drives each last rank's even and odd inputs from the bench, 0.75 ns after
the c1 rise before the one that sends them. The tree load is split into its
held ranks (tx_tree_held) and its last rank (tx_tree_last), so that one
held-rank instance with m = 9 loads c2 and c4 for the seven other trees and
both strobe trees, and one last-rank instance with m = 7 loads c1. The lane
deck fell from 2,556 to 2,068 transistors. In 12 ns runs of the lane deck
at slow and fast, with the held ranks still a second tree-load instance
(m = 2), the strobe pad edges of the first words lay within 0.5 ps (slow)
and 1.7 ps (fast) of the whole trees, and the runs took 17% and 11% less
CPU time. The operating point of the victim's tree changed with it at fast:
its pad now starts low instead of high, before any word is sent.

4.25 Bias wake past its allowance
----------------------------------

The model's wake run timed the bias wake after a park release within its
own 36 ns, and raised an error where it found too few edges or a delay
still moving at its end. A release too weak for the wake budget therefore
stopped the model bench with an error instead of failing a row, and a
planted fault must fail a row. The wake run now takes a second run to 80 ns
when the first cannot time the wake, and where that cannot either, it gives
the time to its end (78 ns) as a lower bound. It runs first among the block
runs, and when the wake exceeds the plan's allowance of eight word clocks
(64 ns), the model and lane benches print the wake and stop, because
training and the lane would only spend CPU time on a slice that misses its
wake budget, and the rows that read the figures they no longer print get
none. The project row bias_wake holds the wake within 64 ns at every
corner. Its fault, strobe_bias_parked, wires the park pull-down of the
amplifier output to the n bias line: park then discharges iref and its 10
pF, and on release only the 50 uA reference recharges them. In a 150 ns
wake run at fast the first output edge after the release came 99 ns late,
and in the fault's runs (signoff run, three corners, one at a time) the row
read at least 78 ns at every corner, after 2.1 to 2.6 CPU minutes a corner.

Taking the healthy wake run at fast to 150 ns showed that the 36 ns run's
reference, the mean of its last four edges, is still drifting: the delay
starts 5.5 ps short of its settled value and is within 2 ps after about 38
to 50 ns, where the 36 ns run reads 25.7 ns. The row and the WAKE register
use the shorter figure; the gap is listed in signoff/pending
(wake_reference).

5. Logic
========

5.1 Vref chosen off the centre
------------------------------

With the widest window alone, ties to the lower code, training on the
hand-made model chose Vref code 11, because the window is 25 to 27 codes
wide over most of the Vref range and an early coarse point won by one code.
A window at another Vref code must now be wider by two codes to win, and
within one code the Vref nearer code 32 wins.

5.2 Reset net used two ways
---------------------------

The divider reset served as the asynchronous reset of the clk4 flip-flops
and as a synchronous clear of the read pointer, which Verilator flags. The
sequencer now drives a separate read_clear flip-flop with the same timing.

5.3 Simulator limits
--------------------

Icarus 13 rejects a variable index into a multi-dimensional packed array
followed by another select, and array-valued parameters, so the pins are
generate blocks with constant selects and the seeds are flat vectors. The
first RTL took 115 CPU seconds a training in Icarus, mostly in loop-based
PRBS functions and a variable shift. PRBS7 is now formed six bits at a time
as vectors and the slip is an indexed part-select, which brought a training
and idle exit to about 54 CPU seconds.

5.4 Latency sign
----------------

The first latency formula added the nibble offset instead of subtracting
it, and gave -9 bits where the model's ground truth was 7. The bench
compares the logic's latency with the model's in every training case.

6. Crossed corners
==================

6.1 Slicer at slow process and cold
-----------------------------------

At ss, 1.14 V and -40 C the slicer_resolve bench reads 8 wrong decisions of
24. Decisions of 1 on 20 mV at 25 and 50% Vref land 527 to 538 ps after
clk, past the clkb capture at 500 ps, while decisions of 0 take 369 to
417 ps. Regeneration is slow because both input pairs have little overdrive
near mid-supply when cold, and a rising output passes two NOR stages where
a falling one passes one. The output stage of note 7.9 brought the rising
decisions to about 465 to 470 ps there, but all 12 decisions of 1 still miss
the flip-flop, and 8 of 24 decisions are wrong. The untrimmed offset at
trim code 32 is about +9 mV at this corner against about -19 mV at typical
and slow, so the 20 mV decisions of 1 carry only a few millivolts of
overdrive.

6.2 Vref tree at slow process and cold
--------------------------------------

At ss, 1.14 V and -40 C the Vref output resistance is 2.93 kohm at
mid-supply, where the transmission gates run near threshold, and a step
from code 0 to 32 is still 12 mV off at 66 ns. Widening the tree adds
junction capacitance that note 3.7 already finds limiting, so a mend likely
needs fewer gates in series. The vref bench settles only to code 63 and
cannot see this case. Its DC sweeps at the default reltol read steps of
0.82 to 0.95% there; they now solve to a reltol of 1e-6 (note 4.23) and
read 0.885%.

7. Review repairs of the trained lane
=====================================

7.1 Time step of the absolute strobe runs
-----------------------------------------

With a 20 ps step limit the code-32 delay sat 13 to 18 ps late against a
2.5 ps run, and 4 to 5 ps late with 10 ps. The error builds up over the 16
starved cells (about 0.2 ps a cell at 10 ps), where the ramps are slow and
the step limit, not the truncation-error control, sets the step. Tighter
trtol, chgtol or reltol, or gear, cost more time points for less accuracy
than a plain limit. A 5.5 ps limit keeps the delay within 1.63 ps of the
2.5 ps run at codes 0, 32 and 63 at every corner (1.3 ps at 5 ps, 2.03 ps
at 6 ps, worst at fast code 0), and the lane, the warmed anchor and the wake
runs share it. On a lane deck cut to 25 ns a 5 ps limit took 1.44 times the
iterations of 20 ps, and the lane is then bound by the limit at nearly
every point, so 5.5 ps saves about 8%.

7.2 Bias wake against a copy that is never parked
-------------------------------------------------

The wake run judged settling against the mean of its own last edges while
the delay line was still warming up, so it measured the line's warm-up and
not the amplifier's wake. Two copies of the strobe path now run in one
transient on one 1 GHz strobe, one parked until the release and one never
parked, so the warm-up cancels edge by edge. The wake reads 5.6 ns at
typical, 10.9 ns at slow and 5.7 ns at fast in the model_blocks runs. After
a rest the first strobe edge is 4 to 21 ps late and the line then runs 2 to
5 ps early until it settles. The model applies that curve, taken from the
strobe sweep's warmed anchor, as a time-varying strobe delay after idle
exit. The pair costs about three times the old half-rate run.

7.3 Neighbours on the victim's launch
-------------------------------------

The neighbours started at a fixed 5.7 ns with 100 ps ramps, so at typical
and fast they switched 190 and 340 ps from the victim and the crossing saw
no crosstalk. The victim's launch also depends on the edge. The last rank
sends even and odd slots from two latches, and an edge comes later when
that latch's input has just changed, by -8 to +34.5 ps at slow. The
neighbours now take the victim's launch for each kind of edge (direction,
slot parity, changed or held input) from the same corner's pulse run. A
30 ohm source into the line and its pad steps to only about 0.7 of the
supply and waits about 50 ps for the reflection, so it cannot make the
driver's near-pad edge at typical and fast (5.4 and 23.1 ps slower), and
the neighbours there keep the shortest ramp. With aligned neighbours the
largest crosstalk swing reads 151, 117 and 157 mV at typical, slow and
fast against the plan's 150 mV.

7.4 Strobe start state with buffered inputs
-------------------------------------------

With kit buffers on the strobe last ranks' inputs, the operating point left
their odd latches low at slow. Both strobe pads then rose together near
1.5 ns, the amplifier output stayed high, and the gate opened on it, which
gave an extra clk rise and put word lock two bits off. Both last ranks now
start idle (true line low, complement high) from .ic on their latches, and
their inputs hold that state until the strobe word.

7.5 Victim pin and the correlation's contrast
---------------------------------------------

The victim was moved to d1, an interior pin, but with eight zero bits ahead
of PRBS7 its seed leaves a start shifted along the stream that matches 134
of 136 compared bits, under the 2% contrast that the correlation cross-check
requires, so the lane bench would have failed at typical. The victim is d2,
also interior between data pins, whose seed keeps a contrast of at least
3.5% at every latency from 0 to 31 bits. d6 mirrors d1 but leaves some
latencies three edges of one kind on a near pad, one fewer than the offset
measurement needs.

7.6 Strobe delay falls with the supply
--------------------------------------

Static runs with the receive supply 1% higher give -57 ps at typical, -85
to -90 ps at slow and -35 ps at fast, at every code. At typical the delay
line gives -48 ps of it, the output stage and clock buffer -4.8 ps and the
amplifier -2.1 ps. Each cell's delay comes mostly from its squaring inverter
switching on a slow ramp, and the ramp is only partly set by the source
current, because the reference-current sensitivity is only -6 to -14 ps
per %. A starving current that tracks the supply would make the delay fall
faster. A fix needs a positive supply term, either a starving current that
falls with the supply or a line supply that does not follow vdd, and
neither is a resize. Resized squaring inverters and bypass (-53 to
-60 ps/%), wider series switches with larger squaring and driving inverters
(-44 ps/%) and doubled current and load units (-35 to -40 ps/%) were tried,
and each of the last two broke the line at a corner (note 7.7).

7.7 Matching set by the series switches
---------------------------------------

With mismatch on one device class at a time, the series switches of the
starved inverters give 9.0 to 14.3 ps of sigma on clkb - clk, the driving
inverters and bypass 8.2 to 9.3 ps, the squaring inverters 4.9 to 9.6 ps
and the sources 3.8 to 5.8 ps, so enlarging the sources and the squaring
inverters alone cannot reach 7 ps. Wider switches load the ps and ns nodes,
which share charge with s at each edge. After a rest the first pulse then
shrinks by about 430 ps over the 16 cells at slow code 63 and is lost, and
the larger kicks into the bias lines stretch the anchor's warm-up past its
0.5 ps per pulse limit. A matching fix through the switches must keep those
nodes small.

7.8 Idle current of parked slicers
----------------------------------

With the strobe stopped, clkb rests high and the eight clkb slicers stay in
evaluation. The PMOS pair's source transistor had its gate on vss, so the
pair drove its drains against the clocked bleeds, and the receive side drew
3.30 mA in idle at typical, 2.0 mA of it in the slicers. The source
transistor's gate now follows park, one net to all sixteen slicers and the
load pins, and the receive side draws 1.29 mA at typical (1.15 mA at slow,
1.45 mA at fast), most of it the Vref ladder's 1.15 mA.

7.9 Two-gate set path in the slicer output
------------------------------------------

A rising decision went from the latch-node inverter through two NOR gates,
the second rising through series PMOS, about 60 ps behind the falling path
at slow. out is now set by one PMOS from an inverter with a low threshold
and cleared by one NMOS from the reset buffer, with a weak keeper, and the
latch nodes still see only their two inverters. The 20 mV resolve time fell
from 293 to 237 ps at typical and from 416 to 337 ps at slow, with no missed
deserializer capture at typical, slow or fast. Doubling the cross-coupled
devices was tried first. It left the drains incompletely precharged at
slow, so after a 1 the next decision leaned towards 0 and decisions
alternated over about 10 mV of input, which the alternating pattern of the
resolve bench reads as a faster resolve. The latch keeps its size.

7.10 Fewer zero bits ahead of PRBS7
-----------------------------------

The lane compared 16 to 31 zero bits ahead of PRBS7, each costing 0.5 ns of
lane time. It now compares at least 8, more than the longest zero run of
PRBS7 (6), so a latency one period off still fails. It compares exactly
one PRBS7 period and samples each nibble 0.6 ns after its clk4 rise. The
first PRBS7 edges then arrive 4 to 5 ns into the strobe warm-up at typical
and fast, which cost 1.1 and 2.1 ps of setup margin. Simulated time fell
13% at typical, 8% at fast and 1% at slow.

7.11 Leaner deserializer flip-flop and the clk4 hand-off
--------------------------------------------------------

A 16-transistor transmission-gate flip-flop on clk and clkb would remove
about 252 lane transistors and about 12% of the lane's CPU time. Its
clock-to-output is 106 to 130 ps at slow against the kit cell's 206 to
217 ps, and its capture window ends about 60 ps later, which puts the window
about 45 ps past the clkb-side shift change at slow. clk4 would have to move
about 190 ps earlier at slow, which brings fast to about 100 ps from the
clk-side change, so a leaner flip-flop needs clk4 re-timed with it. It was
not adopted.

7.12 Model's strobe sweep from four static runs
-----------------------------------------------

The lane and model benches each compose the strobe delay of every code from
static runs, six times in a sign-off. They now use the cell fit of the
delay_line bench's mismatch samples, four static runs at codes 0, 15, 47
and 63 about the warmed anchor at code 32, in place of ten. Against the full
table the fit moves a code by at most 0.57 ps at typical and 2.4 ps at fast,
a small part of a step.

7.13 Two windows of one width at typical
----------------------------------------

The strobe delay spans more than 2 UI at typical, so the model shows two
bounded passing windows one UI apart. In the regenerated parameters both
are 25 codes wide (centres 19 and 46), and the logic's own sweeps, counting
with noise, found the upper one a code wider and chose 46. The bench's
centre check took the lower window by the tie rule and failed three cases
on a choice that is equally right. The check now takes the centre of the
reference window nearest the chosen code among those within one code of
the widest, so it still catches a centre that is off within its window
(the in-flight words of review R5) or a narrower window chosen.

8. Drawn strobe receiver
========================

8.1 Line nodes on channel tracks
--------------------------------

The first drawing of rx_strobe placed every device in one stripe, a pmos
row and an nmos row about a channel of 22 Metal2 tracks, and gave every
net of a delay cell its own track between static code tracks at a 0.5 um
pitch. The extraction then put 24 fF on each starved node s, 15 fF on each
squared node r and 8 fF on each cell output, against the 1.6 and 2.4 fF
estimated for s and n before layout. The code-0 delay of rx_strobe alone
doubled at fast (2208 to 4462 ps), the span fell to 928 ps, and at typical
code 63 and at slow the starved ramps no longer finished within the half
period, so the line lost strobe pulses. The cell is now drawn in CMOS
columns, each p device above its n device on one vertical gate across a
1.2 um gap. The line nets in, s, r and out follow each other along one
Metal1 lane in that gap, and the static code and bias lines run in bands
outside the rows. The extraction gives s 3.5 to 3.9 fF, r 1.5 fF and n 1.1
to 1.6 fF, with under 0.11 fF between any two of them.

8.2 Gate charge of the drawn load units
---------------------------------------

The extracted transistors carry pre_layout=0, so the device model leaves
out the gate-extension and overlap charge that it adds to a schematic
device. That took about 15% off the switched load units. With the first
drawing's wiring removed the extracted line spanned 907 ps at fast, and the
schematic with pre_layout=0 on every device 902 ps, against the 1000 ps
that the line must span at fast. The wiring sits on the fixed part of each
s node and does not restore the span. The load units are now 0.34 um long
in place of 0.3 um. The extracted rx_strobe alone spans 1069.7, 1178.1 and
1365.9 ps at fast, typical and slow (strobe_span bench), a slow to fast
ratio of 1.28, and the largest step of the whole strobe path at slow is
23.3 ps against 25 (delay_line bench, extracted).

8.3 Parallel fingers in the extracted netlist
---------------------------------------------

Magic extracts every finger as its own transistor, so the extracted
rx_strobe holds 796 transistors against the schematic's 344 instances, and
device evaluation sets the cost of every run. scripts/merge_fingers.py
merges the fingers that share their gate, bulk, model, width and length and
the same pair of source and drain nets into one device with m equal to
their count, and keeps every capacitor. The merged netlist holds 334
transistors. On the first drawing it gave the same span at fast as Magic's
own netlist (932.2 ps), in 22 CPU seconds against 69. signoff simulates the merged netlist through the
block's extracted key, which it checks against the schematic by LVS.

8.4 Faults in the drawn block
-----------------------------

Once rx_strobe is drawn, the benches simulate its extraction, and a slip
planted in the schematic alone either breaks LVS or never reaches a bench.
The strobe_bias_parked fault therefore wires the park pull-down to iref in
the schematic and in the layout script alike, and rebuilds the extraction
before the model bench runs. The layout fault code_strap_short stops the
Metal1 strap from each code inverter to its buffer's gate 0.5 um short,
which rx_strobe's own configuration catches by LVS (six ct lines without a
driver) and by DRC (contacts left without Metal1).

9. Logic flow
=============

9.1 Reset release into the c4 registers
---------------------------------------

In the first trial of the stock flow, rst_n had 30% of the word period as
its input budget. Its release reaches the c4 registers of the transmit
serializer one c4 period after the word edge, across about 1,500 reset
pins, and recovery at the slow corner missed by about 0.31 ns after the
post-CTS repair, which went round for about 170 iterations. rst_n now has
a tenth of the word period (0.8 ns), so it must come from a register on the
word clock. This is still the worst setup path at slow, rst_n to a
serializer register's RESET_B with about 0.40 ns of slack.

9.2 Pin access and detailed routing
-----------------------------------

Without cell padding, pin access took about 211 CPU seconds in global
routing and 218 in detailed routing, and a one-thread trial still had
1,461 violations after the third detailed-routing iteration, 29 CPU minutes
in. One free site beside every cell in detailed placement cut pin access to
about 20 CPU seconds each time, and detailed routing converged in five
iterations (3,353, 1,191, 1,019, 8 and 0 violations). The whole flow then
took about 37 CPU minutes and 10 to 12 minutes on eight threads, against
the 76 CPU minutes that the plan's trial of the stock flow measured with the
same tracks and no padding (plan, section 5). The cells still fill 46% of
the core.

9.3 Area-mapped synthesis
-------------------------

With ABC_AREA the synthesised netlist held 12,259 cells, against 9,807 with
the flow's default mapping, so the default mapping is kept.

10. Sign-off completion
=======================

10.1 Measurement faults in the block decks
------------------------------------------

Known-answer runs of the block decks' own measurement lines on stand-in
circuits found three faults. The driver deck took the magnitude of the
forced-pad current, so a copy pulling the wrong way still printed a
plausible output resistance. The figure is now signed, and a wrong-way copy
reads negative. The vref_settle deck printed a settling time of -2 ns for a
Vref that never left its 3 mV band, and now prints none. In the
slicer_resolve deck a failed measurement kept its old value, so with no clk
edge it printed zero decision and capture errors, which passes the
slicer_capture row. Every edge time is now cleared before it is measured, a
cycle without a clk edge counts as a decision and a capture error, and no
figure is printed from an edge or a search that was never found. The real
benches print the same figures as before at typical.

10.2 Shared block runs
----------------------

The lane and model benches ran the same 19 block decks at each corner, 8.4
CPU minutes a corner each, and delay_line ran three of the model's strobe
decks again. A deck's results depend only on its text, the files that it
reads and the simulator, so the benches now keep each run under a hash of
exactly those, in the sign-off run's own folder, and a bench that writes
the same deck waits for the first one's files and takes them. Comment
lines and the folders of the included files do not enter the hash, because
each bench gets its own copy of the same cell netlist. The folder is emptied
with the run, so nothing carries from one sign-off run to the next, and a
bench run alone still runs every deck. delay_line lists the model's cells,
so that its cell netlist matches the model's. A second model run at typical
after a first took 0.5 CPU minutes and printed the same figures. The store
was later removed (section 11.1).

10.3 Slicer offset spread
-------------------------

The first run of the 30-sample slicer bench measured a raw offset sigma of
46 mV at 25 and 50% Vref, three times the 15 mV that the model had assumed,
and one sample lay beyond the trim's reach. The common-mode bleeds (1.5 mA
each at typical, against 75 uA a side in the PMOS pair at 25% Vref) left a
gain of only about 0.3 ahead of the latch, so the offset moved 4.0 to 4.7 mV
for each mV of bleed threshold and about 3 mV for each mV of latch NMOS
threshold. A weaker bleed cannot be used, because near 25% Vref it is also
the latch's only path to ground (2 by 0.5 um bleeds gave 15 mV sigma and a
448 ps resolve at slow). The PMOS pair's tail is now 8 um, the bleeds
0.2 um and the latch NMOS 0.16 um long, which lowers the two sensitivities
to 2.1 to 3.15 and 1.8 to 2.3 mV per mV and speeds the resolve (232.9 ps at
typical and 329.5 ps at slow, from 237 and 337). Raw sigma fell to 31 mV.
An 8 um PMOS pair halved the spread again, but its gate kickback, taken
unequally by the data source and the Vref network, added an offset in data
mode that calibration cannot see (both gates on Vref), so the pair stays at
4 um. The trim bank on drain_ref now carries the complement of the drain_in
bank, which centres the trim's reach. With inv_1 drivers on the 16 and 32
unit capacitors, code 29 decided below code 33 in 2 of 30 samples at 75%
Vref, and calibration's check four codes below failed, so those two bits
have inv_4 drivers. They also widen the step near code 32 from 4.5 to
6.25 mV, which brought the worst trimmed offset to 12.25 mV against 12 in
two samples, with the bench's Vref share at 625 fF of the old 10 pF. What
remained was the data-mode kickback, about +6 mV at 50% Vref. With the
share at 1.29 pF of the 20.7 pF that rx_vref now carries (section 10.6),
the worst trimmed offset over the 30 samples is 11.25 mV. The slicer draws
352 fJ a decision at typical, against 224 before.

The bench keeps one settling decision ahead of every counted one. Single
decisions at 75% Vref moved the codes found by 2 and 3 and the raw
thresholds by up to 2 mV, so a memory of the previous decision remains, and
the bench costs about 40 CPU seconds a sample.

10.4 Receive pad overshoot and the driver's series termination
---------------------------------------------------------------

The open far end rang the receive pad to 1.71 V and -0.54 V at fast behind
the 13.6 ohm driver, past the 1.65 V gate rating of the slicer's input pair
and calibration switches (SG13G2 process specification, sections 2.1 and
2.2). The driver's output devices are now 1.5 times wider behind a 20 by
1.2 um rppd series resistor, 23 to 33 ohm in all over the corners, which
moves less over the corners than the devices do. The pad now peaks at
1.46 V and -0.27 V at fast. A first resistor of 23 ohm (34 to 37 ohm at
slow) stretched the slowest far-pad fall of the slow lane to 131 ps, where
both neighbours rise against the victim, because a wave arriving at the
open end from so close to the line's 49 ohm barely overshoots its final
level. At 19 ohm the slowest edges at slow are 90 ps rising and 114 ps
falling, inside the 120 ps that the timing budget allows. Energy per bit at
typical rose from 2.37 to 2.52 pJ, most of it in the wider output devices
on the same predriver.

10.5 Duty cycle of the receive clocks
-------------------------------------

With a 1 GHz strobe, clkb led clk by 11.6 ps at ff, 1.14 V, 125 C (rx_clocks
bench), against the plan's 8 ps. The strobe gate's series NMOS fall was
slower than its PMOS rise by 7.5 ps there, and the pass-gate and inverter
split after it added 2.35 ps. At typical the split cancels the gate, but the
two drift the same way over the corners. A restoring gate, a copy of the
strobe gate at 1.4 times its width with its gate input tied high, was placed
after it, so that each stack fall is followed by a pull-up rise. With a
7 um pull-up the skew read 0.2 to 1.6 ps at typical, slow, fast, ff at
1.14 V and 125 C and ss cold, and 4.2 and 6.5 ps at sf and fs (schematic),
and the clocks arrived 14 to 30 ps later. In the whole sign-off run with
this gate and the transmit changes of section 10.7, the lane's strobe rise
at slow came 16.0 ps from the model's, against 15, so both were withdrawn
(README, section 2). Narrowing the strobe gate's pull-up alone (3.9 um)
brought the hot corner to 7.0 ps but put ss cold and fs at 9.9 and 9.6 ps,
and a 6 um restoring pull-up left slow at 9.15 ps.

10.6 Vref output resistance, ripple and settling
------------------------------------------------

At ss, 1.14 V, -40 C both devices of a transmission gate are near threshold
around 0.62 V, and the six gates in series of the tap tree gave 2.93 kohm.
The selector is now two levels: a column switch puts one tap of each row of
eight on the row's bus, and a row switch puts the bus on vref. The column
PMOS wells sit on their row's middle tap, never more than four steps from
either terminal, so only the row switches carry body effect. With 70 um
column and 280 um row gates the largest output resistance is 715 ohm there
(vref bench at the crossed corner, schematic). The 16 clocked slicers dipped
Vref by about 3 mV each cycle on 10 pF, and that ripple alone held the
settling figure at 69 ns, although the step itself was over in about 30 ns.
The decoupling is now 20.7 pF of cap_cmim, which gives 2.1 mV of ripple at
typical and 2.6 mV at fast, and settling in 39 to 49 ns (vref_settle bench).
NAND3 decoders left stack nodes floating in DC, and lone NMOS or PMOS
switches on the outer rows sent most points of the code sweep into gmin
stepping at four times the CPU time, so the decoders are pass-gate AND
stages whose every node is driven, and every switch is a full transmission
gate. The block holds 316 transistors against 288.

In the lane, Vref stays at the trained code, so the bench reduces rx_vref
to its 32 switches on vref and on the selected row's bus, with their gates
on the rails and the far side of each open row switch on the tap that its
bus passes (alnstrobe.vref_path). The reduced block gives the whole block's
DC level within 10 uV and its output impedance within 3% at 1 kHz and
1 GHz (tests/test_vref_path.py), and within about 8% near 100 MHz, where
the removed column switches' junctions load the ladder taps. The lane loses
284 transistors.

10.7 Transmit latch-mux and clock energy
----------------------------------------

The last latch-mux takes 125 ps from the clock to its output at slow,
because the clock edge passes the stacked legs and then the output
inverter. Legs modelled as uncontacted stacks gained only 2 ps, which rules
out charge sharing. With the inversion moved ahead of the legs, into an
inverter that settles in the half period before the clock edge, the legs
drove the predriver input directly, and the serial_order bench read 67.1 ps
at slow and 72.9 ps at ss, 1.14 V, -40 C (schematic). The first two ranks
of each tree carry the last rank's 12/6 um legs, so c4 and c2 carry as much
clock gate as c1. A latch-mux with 2/1 um legs for those ranks and c2 and c4
stages of half the size brought the clock buffer from 397 to 323.5 fJ/bit
at slow and to 365.5 at typical, against 300. The estimated 300 um routes of
ten trees on six clock nets take about 189 fJ/bit of it at typical by
arithmetic. In the whole sign-off run with these changes and the restoring
gate of section 10.5, the lane's neighbour edges at slow came 5.35 ps from
the victim's, against 5, so they were withdrawn (README, section 2).

10.8 Energy of the pad driver
-----------------------------

Widening the output devices 1.5 times behind one series rppd raised energy
per bit from 2.37 to 2.52 pJ at typical, against the plan's 2.5. A split of
the driver bench's supply showed little crowbar current (the pull-up gate
is at 0.76 V when the pad starts to fall), so the cost was the charge on
the larger output gates, about 1.7 fJ per bit for each um of gate with a
1010 pattern. A pull-up of 198 um behind its own 0.7 um rppd, with the
predriver stage on its gate scaled down, brought the lane to 2.41 pJ at
typical, but the whole sign-off run then read a slowest far-pad fall of
120.2 ps at slow, against the 120 ps that the timing budget allows, so it
was withdrawn and the driver keeps one 20 by 1.2 um rppd for both devices.
A 180/80 um pair behind one resistor read 36.1 ohm at slow, and a 180 um
pull-up behind 0.42 um left 18.9 ohm at fast, an estimated 1.58 V pad peak.

10.9 Fixed delay of the strobe path
-----------------------------------

At code 0 the schematic's strobe path takes 3.17 ns at typical in a light
static run: 120 ps in the amplifier and its squaring, 2.72 ns in the sixteen
cells, 76 ps in the output stage and 254 ps in the clock buffer. A cell
takes about 170 ps, and about 111 ps of it remains with every load unit
removed. The other 59 ps is the charge that the MOS gate units hold while
switched off. Larger squaring and driving inverters made the line about
50 ps slower, and twice the starving current with load units twice as wide
made it 228 ps slower. Load units of cap_cmim behind an NMOS switch cut the
off-state share to about 17 ps a cell and the path to 2.51 ns at typical,
but their capacitance does not follow the corner as the MOS gates do, so the
span fell to 891.9 ps at fast and the slow to fast ratio rose to 1.93. Eight
cells with twice the units lost a pulse at typical code 47 with MOS gate
units. With capacitor units the eight-cell path was 1.62 ns at typical and
1.22 ns at fast, but the span at fast fell to 879.3 ps and the first pulse
after a rest died at slow code 32. After the 450 ps of the other stages the
plan's 1.3 ns leaves room for at most seven of these cells, so it needs a
different fine-delay structure (delay_line bench and stage decks on the
schematic, attempt records strobe_fixed 1 to 3).

10.10 Window of the clk4 hand-off
---------------------------------

With one clk4 for both deserializers of a pin, the output register must
copy between the shift change on clk and the shift change on clkb, so the
window centre lies half the clk high time plus the shift register's
clock-to-output after clk. The half period does not scale with the
process, while every stage of the clk4 driver does, and the short clk high
time at slow code 63 moves the clkb-side limit 135 ps earlier. A working
deck outside the benches, on the rx_clocks loads (schematic), put the early
and late margins at
144.2 and 311.5 ps at typical, 184.4 and 238.5 ps at slow and 102.3 and
349.9 ps at fast, and 184.0 and 103.4 ps at slow with a 365 ps clk high
time. An rppd RC in the clk4 driver moved clk4 54 to 65 ps later at every
corner and halved the fast error, but left 48.4 ps of late margin at slow
with the short high time, so it was withdrawn. A second clock, clk4b,
retimed on clkb for the deserializers that shift on clk, gives each output
register a whole period between its own shift changes. A flip-flop on clkb
missed count1 at slow and the fall nibbles slipped, because it samples
count1 only the clk high time less the counter's clock-to-output after it
moves. With a kit latch open while clkb is high and both clocks driven from
Q_N, the worst margins were 305.8, 224.9 and 358.2 ps at typical, slow and
fast and 162.0 ps with the short high time, and a split copy of rx_nibbles
read no nibble error at slow. clk4b is not built into rx_clock_buffer, the
lane, the load pins or the model.

10.11 Bias line impedance and the strobe warm-up
------------------------------------------------

When the strobe starts, the 32 starved-cell sources give up gate charge,
which moves the p bias line about 1.8 mV down and the n line about 1.1 mV
up at fast, so the line runs about 13 ps early. The recovery is set by each
line's 10 pF against its diode, one unit on the n line and two on the p
line, with time constants of about 41 ns at fast and 49 ns at typical. At
24 ns the delay is still 7.3 and 5.7 ps short of its settled value. Eight
diode units on each line bring the time constant to 6.2 and 8.8 ns and the
shortfall at 24 ns to 0.26 and 0.62 ps, while the amplitude stays the same.
The extra units must be switched off in park, because eight units always on
raise the idle draw by about 0.67 mA, and rail switches that degenerate a
feeder and a diode of each line alike keep the lines within 1 mV between
park and run. The separate n line reaches the reference through two
mirrors, and the supply sensitivity rose by about 3 ps per % at fast and 4
at typical. A 4 pF bridge between the lines cut the amplitude by about 40%
but doubled the time constant. A code step settles within 0.1 ps 1 to 3 ns
after the change in every version, inside the 3 ns slot of the strobe
sweep. These figures come from a start-up deck outside the benches and from
the delay_line bench, both on the schematic at typical and fast. The
switched diodes are not in the drawn block, and the planted fault
strobe_bias_parked would need its patch moved from iref to the new n line.

10.12 Line bias apart from the reference current
------------------------------------------------

Every starving source mirrors the reference current, so a 1% rise of it
shortens the delay by 5.9 ps at code 0 and 12.5 ps at code 63 at typical on
the schematic, against 8.3. A bias inside rx_strobe that the reference
current does not set removes that dependence, but the line then takes the
supply and corner behaviour of that bias. A beta multiplier gave 0.31 ps
per % and kept its current within 4% over the corners, but its current
rises 0.84% per % of supply, which put the supply figure at -68.1 against
-57.7 ps per %. A gate-source voltage across an rppd gave 0.19 ps per %,
but its current falls to 0.81 of typical at slow, below the 0.9 that the
slow corner's reference gives, and the first pulse after a rest left the
line 184 ps wide at code 63 and was lost. With half of each source on the
reference and half on the gate-source reference the line reads 5.96, 5.15
and 7.02 ps per % at typical, slow and fast, and -59.2 ps per % of supply at
typical, with a largest step of 27.1 ps at slow (27.2 ps on the unchanged
schematic). The slow current must stay at or above the mirror's, and no
bench measures yet how an internal bias drifts with temperature after
training. All figures come from the delay_line bench on the schematic with
no mismatch samples. The split bias is not drawn yet, so the sign-off
figures of the extracted block are unchanged.

10.13 Far-end crosstalk of the data lines
-----------------------------------------

The largest crosstalk swing at the slicer input is the far-end spike of
each neighbour's edge, about 77 mV at fast on the plan's line, and the
budget adds both neighbours because their edges leave the near pads within
a picosecond of each other. The capacitive and inductive couplings partly
cancel at the open far end. Removing the inductive coupling alone gave
157.8 mV and removing the mutual capacitance alone 219.9 mV, so only a
change that lowers both helps, and the source edge matters little. A
predriver whose turn-on devices were degenerated by 50 ohm slowed the
neighbours' ramp at fast from 46.7 to 72.3 ps but the swing only from 154.5
to 149.8 mV, while the far-pad rise at slow grew from 71.2 to 93.9 ps. Data
lines at 1.25 times the pitch (21.9 fF/mm and a coupling factor of 0.191,
scaled from the plan's fit by a 2D field estimate of an assumed
cross-section) read 100.6 mV at fast on the lane bench and 73.9 mV at slow
from the model's pulse decks, and a grounded shield between the lines
15.6 mV at fast from the pulse decks. Both change the interposer routing
that the plan sets, so neither is adopted here, and the lane has run on the
wider pitch at fast only.

10.14 Slicer trim reach at slow
-------------------------------

The trim capacitors load their drain during the precharge as well as during
evaluation. At slow, with 0.5 um drain precharge devices, the drain carrying
code 63's bank was about 60 mV below the supply at the clk edge (50% Vref),
against a few mV on the other drain. That drain then reached the latch
threshold early and took back part of the trim, so the threshold slope
above code 32 was about half the slope below it, and the slicer_resolve
bench read a trim of -128.6 and +81.4 mV at slow. Doubling the bank made the
reach smaller, because a heavier drain falls further short. With 1 um
precharge devices both drains are within a few mV of the supply at the clk
edge, and the trim reads -196.6 / +187.6, -159.4 / +148.6 and -204.6 /
+205.9 mV at typical, slow and fast, with steps near code 32 of 6.53, 5.44
and 6.59 mV. The short precharge had also left each drain with a residue of
the previous decision, which the alternating data of the slicer_resolve
bench turned into a head start at the latch. Without it a 20 mV decision at
50% Vref and slow took 338 ps in place of 310 ps, and three missed the
flip-flop. Cross-coupled pull-ups of 0.5 um in place of 1 um let the NMOS
side pull the falling latch node down sooner, and the 20 mV resolve time is
231.5, 325.4 and 163.4 ps at typical, slow and fast with no decision or
capture error. A PMOS capacitor bank made the reach symmetric but smaller,
because it gives about half the threshold a code at slow. With the full
precharge the 30-sample slicer bench at typical keeps every trimmed offset
within 11.75 mV, at a raw sigma of 32.1 mV at 50% of the supply, which the
model now draws its offsets from. The load pins carry the same precharge
devices. All figures come from the schematic.

11. Run time and slicer calibration
===================================

11.1 Block runs shared between benches
--------------------------------------

The store of section 10.2 let one bench take another's ngspice results
within a sign-off run. That broke the rule that benches share no results,
and it made a bench's printed CPU depend on the order in which the benches
ran (the lane printed 8.1 CPU minutes at typical in one CI and 27.1 in
another). The store is removed, and every bench runs each deck that it
measures. On one 8-core AMD EPYC (family 23, model 1) the clean-clone CI
of commit 3968a86, with the store, took 273.2 CPU minutes, and that of
27d7059, without it, took 313.1, with every figure of the spec table the
same. The model bench now takes 10.3 to 11.7 CPU minutes a corner, of
which the block runs are about 7.5, so the block runs must be made cheaper
before the budget can be met.
