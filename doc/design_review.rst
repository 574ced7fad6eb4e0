.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and the tests that cover them
.. ---------------------------------------------------------------------------

=======================
alnstrobe design review
=======================

1. Findings
===========

The plan was reviewed before any circuit was designed, by reviewers who
had only the specification and the plan. They worked concrete cases by
reading and arithmetic. R1 to R11 come from that review. R12 to R14 come
from a second reading of the plan, in which nothing was simulated. R15 to
R21 and R27 come from a reading of the first lane as built, with its
netlists, waveforms and figures, and R22 to R26 from a reading of the plan
as changed after it. R28 to R35 come from a reading of the trained lane as
built, and R36 to R40 from a reading of the plan as changed for them. R41
to R45 were found while rx_strobe was drawn and its extraction simulated,
from the extracted netlists and the runs named in them. R46 to R53 were
found while the last parts were built: the slicer's mismatch bench, the pad
ratings, the block rows and the CPU budget, from the block benches, the
known-answer tests of their decks and the runs named in them, and R54 to
R56 while the trim reach and the model's parameter files were redone. R57
to R70 come from a reading of the slice with its drawn strobe receiver,
from its sign-off figures and from runs made on copies (supplies moved
after training, the slicer bench on other seeds, the lane at crossed
corners). The
table gives each failing case, its severity, the fix, and the test or run
that covers it. A test marked "not built" does not exist yet, and its part
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Each deserializer had its own divide-by-four with no reset, so the
       rise and fall dividers could differ by a strobe cycle. With one
       divider the word could still sit at any of 16 bit offsets, which a
       self-synchronising PRBS checker accepts and traffic does not.
     - High
     - One divide-by-four with a reset in rx_clock_buffer, released while
       the gate is closed. Word lock slips 0 to 15 bits against a PRBS7
       restarted from a fixed seed. Bits are compared at a found latency.
     - rx_clocks bench (divider_ok, divider_edges). Lane bench compares the
       deserializer outputs with the bits sent at the latency it finds by
       correlation. Logic bench cases at each of the 16 slips with random
       divider start states. The lane compares at the latency that word
       lock recorded on the model.
   * - R2
     - Idle exit opened the gate partway through the preamble, so N or N-1
       strobe edges reached the divider and every word after wake was
       rotated by 2 bits.
     - High
     - Postamble before the stop. The gate closes and opens only on the
       static low. The FIFO read pointer is frozen through idle.
     - Wake row on the model, and logic bench idle cases at 1, 7, 50 and
       300 words judged word for word.
   * - R3
     - With a 900 ps span at fast, a passing window in mid-range left
       passing runs that touch both ends, so the search timed out for 10 to
       14% of strobe-path delays.
     - High
     - Span of 1000 ps (2 UI) at fast, and a slow-to-fast delay ratio under
       1.3 from current-starved cells.
     - delay_line bench rows delay_span and delay_step at every corner.
       Training on the model at each corner's strobe delays. A search over
       strobe-path delays spanning a whole UI is not built.
   * - R4
     - One-sided errors were counted once over the whole UI, which left
       about 80 ps a side at slow against 100 ps required.
     - High
     - Per-side timing budget with an eye closure target of 100 ps.
     - Lane rows setup_margin and hold_margin, row model_agreement, and the
       project row strobe_delay_agreement (model against transistors at the
       trained code, at most 15 ps).
   * - R5
     - The search counted 4 words of the previous code at each new code,
       which moved the window centre toward the trailing edge.
     - Medium
     - Discard the four words in flight after every code change.
     - Logic bench case that checks the chosen centre against the model's
       window centre within one code, sweeping up and down.
   * - R6
     - Calibration at the Vref left after reset put the NMOS pair near
       cut-off, and offset returned at mid-supply.
     - Medium
     - Calibrate at the middle Vref code, refine Vref in single codes,
       calibrate again at the chosen Vref.
     - Logic bench runs the sequence. The slicer bench runs the trim search
       at 25, 50 and 75% of the supply in 30 mismatch samples (row
       slicer_offset_trimmed). slicer_resolve bench resolves 20 mV at all
       three Vref levels.
   * - R7
     - With the trim sense inverted, codes 0 and 63 still differed, the
       search ran to an end and left at least 40 mV unflagged.
     - High
     - Codes 0 and 63 must give opposite decisions of the stated polarity.
     - slicer_resolve bench prints the trim range and its sign. Logic bench
       case with a reversed trim, flagged with status cal_polarity.
   * - R8
     - Two thirds of a 12 mV step made the step 1.00% of the supply, on
       the vref_step limit.
     - Medium
     - Ladder from 22 to 78% of the supply, 0.89% a step.
     - vref bench rows vref_low, vref_high, vref_step and vref_monotonic.
   * - R9
     - A 40 ohm driver into 1.1 to 1.3 pF gave a far-pad edge of 123 to
       147 ps at slow.
     - Medium
     - Driver of at most 30 ohm at slow.
     - driver bench (driver_pullup_ohm, driver_pulldown_ohm, far edges).
       Lane prints the far-pad 10 to 90% times.
   * - R10
     - A jump from code 63 to 0 with the strobe running gave pulses below
       the kit flip-flop's minimum width, so the divider could miscount.
     - Medium
     - The delay code moves by one code per word clock.
     - delay_line bench steps the code one at a time with the divider
       running. rx_clocks bench prints the narrowest pulse at the divider.
       Logic bench check that no code step exceeds one per word clock, which
       the planted fault logic_delay_jump breaks.
   * - R11
     - The delay_line bench left out the 16 deserializers, and the transmit
       clock buffer was sized for nine trees.
     - Medium
     - The delay_line bench carries the deserializers. tx_clock_buffer
       drives ten trees.
     - delay_line bench and lane carry the same loads. serializer bench
       measures the skew over all ten trees.
   * - R12
     - Traffic words A, B, C, then idle. The receive pipeline holds 3 words
       and advances only on strobe edges, but the postamble was one word,
       so C stays in the pipeline when the gate closes and is dropped with
       the preamble at the next exit. The wake row looks only at traffic
       after exit and passes.
     - High
     - Postamble of four words, which covers the receive pipeline and the
       slip. The read pointer is frozen only after the last traffic word
       has been read, and the drop count on exit matches.
     - Logic bench idle cases with traffic words just before entry, judged
       word for word.
   * - R13
     - With 1.6 mV trim steps and 1 mV rms noise, the final code and its
       neighbour can both decide the same way, since a majority of 16 near
       zero offset is close to a coin toss. About one healthy slicer in
       five would be flagged, so nearly every calibration of 16 slicers
       stops.
     - High
     - After the search, test the codes four below and four above the
       final code, limited to 0 and 63, and require opposite decisions of
       the stated polarity.
     - Logic bench case of 100 calibrations of 16 healthy slicers with
       1 mV rms noise, which flagged none.
   * - R14
     - PRBS7 repeats every 127 bits and eight 16-bit words are 128 bits,
       so a slip that is wrong by one bit sees the seed word eight words
       after the true arrival. Every slip matches somewhere within 127
       words, so the first slip tried can lock wrongly.
     - High
     - Accept a match only inside a window of at most six words around
       the restart's expected arrival. Otherwise change the slip and
       restart the transmitter's PRBS7.
     - Logic bench word-lock cases at each of the 16 slips, where 14 runs
       saw the one-bit-early match outside the window and rejected it.
   * - R15
     - CI took 96 of its 120 minutes with the lane alone. Over 15 ns the
       lane spent 103 ms of device evaluation an iteration, against 23 ms
       with the whole-cell loads of the seven other pins removed, and each
       delay_line run spent about 12 CPU minutes on 64 transients.
     - High
     - The seven other pins become load pins, one instance with m = 7 on
       each side. The lane deck holds at most 3,000 transistors, and the
       delay_line bench composes its codes from nine static runs.
     - Goal on lane.transistors. Each command bench prints cpu_min. The
       delay_line row load_pin_delay holds whole cells against load pins
       within 3 ps, on the clk and clkb delay of the receive clock buffer.
   * - R16
     - At slow the lane printed an eye of 0.02 UI while the data eye at the
       slicer input was about 0.9 UI, because the width was the sum of the
       margins around the sampling instant, and margins were never
       negative.
     - High
     - Eye width and signed margins as the plan defines them.
     - Known-answer tests of the eye code in tests/test_lane_measure.py,
       including a sampling instant inside the crossing band.
   * - R17
     - The receive pad rang to 1.45 V and -0.29 V at typical from a driver
       below the line impedance into an open end, and the fast corner was
       not looked at.
     - Medium
     - The lane prints both peaks at every corner.
     - Rows pad_peak_high and pad_peak_low of the lane bench at every
       corner, against the gate ratings of the kit's process specification.
   * - R18
     - The strobe path has 2.9 ns of fixed delay that the data path does
       not see, so a supply droop during traffic moves the sampling
       instant by tens of picoseconds.
     - Medium
     - Measure the delay change for a 1% supply step at the trained code
       and budget it. Cut the fixed delay when rx_strobe is settled for
       layout.
     - Rows strobe_supply_sensitivity and strobe_reference_sensitivity of
       the delay_line bench (R31, R38). Both stand in signoff/pending.
   * - R19
     - Every corner ran on the typical codes, and at slow 13 of 128 bits
       failed.
     - High
     - Codes, trims and slip from training on the model at each corner.
     - The lane bench trains the RTL on the model at its own corner and
       runs the transistor lane on the result.
   * - R20
     - The slicer resolves 20 mV in 416 ps at slow and its deserializer
       captures 500 ps after clk, so inputs near the threshold are
       captured as the previous decision.
     - Medium
     - A faster slicer or a later capture.
     - Row slicer_capture from the slicer_resolve bench (R35). The plan's
       250 ps and the crossed corner stand in signoff/pending.
   * - R21
     - The tree skew, clk to clkb skew and divider figures of the plan are
       read by no row, so CI never runs their benches.
     - Low
     - Shorter benches and project rows for those figures.
     - Rows tree_skew (serializer bench), rx_clock_skew, divider_phase and
       gate_holds_clk (rx_clocks bench) at every corner.
   * - R22
     - The gate closed one word after the strobe stopped, while up to 2.8
       strobe cycles were still on their way at slow, so a word after wake
       could be rotated.
     - High
     - The gate closes three words after the stop.
     - Transistor run of rx_strobe and rx_clock_buffer at slow, code 63,
       through idle entry and exit, counting clk rises (``make idle``, 40
       rises at entry and at exit, whole words). Logic bench idle cases at
       several lengths.
   * - R23
     - The CPU budget filled before the faults and the drawn block, and a
       4,000-transistor lane would take 28 minutes at the slowest corner.
     - High
     - Load pins, measured budgets per bench, 200 CPU minutes in all.
     - The cpu_min figure of each command bench, summed in the README:
       about 184 and 186 CPU minutes in the CI runs of commits 579e2c7 and
       b08d175, and about 211 in that of e6865a6, which added a fault; the
       same decks print up to 14% more CPU time from one run to the next.
       The whole-run and single-run budgets stay in signoff/pending.
   * - R24
     - The plan still held one postamble word, an adjacent-code check after
       calibration and word lock without a window.
     - High
     - Four postamble words, the check four codes below and above, and a
       six-word window.
     - Logic bench cases with noise (100 calibrations of 16 slicers) and
       at each slip.
   * - R25
     - A latency one PRBS7 period off matches the same bits, and the first
       lane started its strobe off the model's 16-bit frame.
     - High
     - Zero words ahead of PRBS7 on the model's frame, and comparison at
       the absolute latency that word lock recorded.
     - Test in tests/test_lane_bench.py in which a latency 127 bits off
       fails. Logic bench case at a true slip of one bit.
   * - R26
     - Folding crossings into a fixed window splits the crossing band at
       the window's edge, and folding both slicers together adds their
       clock offset to the spread.
     - Medium
     - The largest gap on a circle, for each slicer against its own clock,
       with signed margins.
     - Known-answer tests at 232/232 ps and 274/190 ps with a 36 ps band.
   * - R27
     - Only the transmit clock routes, the receive clocks and the pad metal
       carried wire loads, so strobe delay per code, its step and Vref
       settling were optimistic.
     - Medium
     - Estimated wire loads from a byte floorplan in each block or in the
       level that routes it.
     - delay_line, vref and lane figures rerun with them. Route lengths
       are tabled in the datasheet.
   * - R28
     - The lane's transient was limited to 20 ps steps, which put the
       strobe at code 32 about 16 ps later than a 2.5 ps run, the whole
       allowance for model error.
     - High
     - One time-step setting, a 5 ps limit, for the lane, the strobe
       sweep's warmed anchor and the wake runs, chosen as the cheapest
       that holds the strobe within 2 ps of a 2.5 ps run at codes 0, 32
       and 63 at every corner.
     - Row lane_timestep_error (at most 2 ps), from a short run of the
       strobe path at the trained code on the lane's setting and on a
       2.5 ps limit. Known-answer tests in tests/test_timestep.py.
   * - R29
     - The neighbours started at a fixed 5.7 ns with 100 ps ramps, so at
       typical and fast they switched 190 and 340 ps from the victim and
       the crossing saw no crosstalk.
     - High
     - The neighbours start at each corner's own victim launch for every
       kind of edge, from that corner's pulse run, with the driver's edge
       where a 30 ohm source can make it. The victim is d2, an interior
       pin named once in the floorplan, the level and the bench.
     - Rows lane_neighbour_offset and model_neighbour_offset (at most
       5 ps). The model sweeps the neighbours' phase over one UI and
       prints the worst eye. Tests in tests/test_pad_edges.py and
       tests/test_neighbour_phase.py.
   * - R30
     - clkb - clk under mismatch was computed for every sample but printed
       only for the nominal run.
     - Medium
     - Every run prints the clkb - clk error and the duty cycle.
     - Rows clkb_error_mismatch (at most 20 ps in every sample) and
       clkb_error_sigma (at most 7 ps). Tests in
       tests/test_clock_figures.py.
   * - R31
     - The strobe path's delay follows the supply and the reference
       current over about 7 UI that the data path does not see.
     - High
     - The delay_line bench measures both sensitivities at codes 0, 32 and
       63. The circuit fix is open (R38).
     - Rows strobe_supply_sensitivity and strobe_reference_sensitivity
       (at most 8.3 ps per %). Tests in tests/test_strobe_sensitivity.py.
   * - R32
     - With the strobe stopped, clkb rests high and the eight clkb slicers
       drew about 0.25 mA each through the PMOS pair into the bleeds.
     - Medium
     - The PMOS pair's source follows park in every slicer (R39).
     - Row idle_current (at most 1.5 mA at typical) from the idle_current
       bench. tests/test_slicer_park.py checks the park pin of every
       slicer instance.
   * - R33
     - The bias wake ran at half rate and was judged against its own
       drifting end, which read 25.7 ns at fast where a longer run read
       49.7 ns.
     - High
     - The wake is timed edge by edge at 1 GHz against a run that is
       never parked (R36).
     - Rows bias_wake and wake. Tests in tests/test_wake.py.
   * - R34
     - The strobe transmitter's last ranks took their inputs from sources
       of zero impedance inside the serializer.
     - Low
     - The inputs pass kit buffers, as the victim's do.
     - The lane deck and the model's pulse deck, read.
   * - R35
     - At ss, 1.14 V and -40 C, 20 mV decisions of 1 landed 527 to 538 ps
       after clk, past the clkb capture, because a rising output passed two
       gates of the SR latch.
     - High
     - out is set by one device from the latch buffer and cleared by one
       from the other side, with a weak keeper.
     - Row slicer_capture from the slicer_resolve bench at every corner.
       The crossed corner is rerun outside CI with ``make crossed``.
   * - R36
     - A wake judged against the static sweep's settled delay crosses a
       level that is itself 2 to 6 ps from settled at fast, so no edge
       would qualify.
     - High
     - A second copy, never parked and started with the same strobe, is
       the reference. The model applies the line's warm-up drift, taken
       from the strobe sweep's warmed anchor (also a never-parked run from
       the strobe's start, code 32, 24 ns), as a time-varying strobe delay
       after idle exit.
     - Rows bias_wake and wake. Tests in tests/test_wake.py and
       tests/test_strobe_drift.py.
   * - R37
     - A 5 to 6 ps step limit on every strobe transient would take CI from
       about 211 to 260 to 295 CPU minutes.
     - High
     - The finer limit only on the lane, the warmed anchor and the wake
       runs. The composed static runs keep 10 ps.
     - Row lane_timestep_error. The CPU figures of every bench in the
       README.
   * - R38
     - Neither cutting the fixed delay nor tracking the supply alone meets
       the supply line of the timing budget.
     - High
     - Both sized together. Measured, the delay falls with the supply
       (about -57 ps per % at typical), so supply tracking of the starving
       current pushes the wrong way. The fix is open.
     - Rows strobe_supply_sensitivity and strobe_reference_sensitivity,
       pending with their best figures.
   * - R39
     - Forcing both receive clocks low in idle sets the keepers of
       rx_clock_buffer against their drivers, 5 to 6 mA in all.
     - Medium
     - The clock buffer stays as built, and the slicers' PMOS pair source
       follows park.
     - Row idle_current.
   * - R40
     - One delay code serves both slicers, so the 10 ps duty line holds
       only while the clkb - clk error stays within 20 ps, against an
       estimated sigma of 11 to 19 ps.
     - Medium
     - Enlarge the devices that set the mismatch. Measured, the series
       switches of the starved inverters set most of it, ahead of the
       sources and squaring inverters. The fix is open.
     - Rows clkb_error_mismatch and clkb_error_sigma, pending with their
       best figures.
   * - R41
     - The first drawing put each delay-cell net on a channel track between
       static code tracks. The extraction gave s 24 fF, r 15 fF and n 8 fF
       against estimates of 1.6 and 2.4 fF, which doubled the code-0 delay
       at fast and lost strobe pulses at typical code 63 and at slow.
     - High
     - Delay cell in CMOS columns with the line nets on one lane between
       the rows and the static lines in bands outside. s now reads 3.5 to
       3.9 fF, r 1.5 fF and n 1.1 to 1.6 fF.
     - rx_strobe row strobe_span at every corner; the delay_line and lane
       rows on the extracted block.
   * - R42
     - Extracted devices carry no gate-extension charge, so the switched
       loads lost about 15% and the extracted span at fast fell under the
       1000 ps that the line must reach there.
     - High
     - Load units 0.34 um long in place of 0.3 um, in the schematic and the
       layout. Extracted span 1069.7 ps at fast, largest step 23.3 ps at
       slow.
     - Rows strobe_span, delay_span and delay_step on the extracted block.
   * - R43
     - Magic extracts every finger as a device, 796 against 344
       instances, and device evaluation is the cost of every run.
     - Medium
     - Parallel fingers merged into one device with m in the netlist that
       signoff simulates, checked against the schematic by LVS.
     - tests/test_merge_fingers.py; LVS of the merged netlist in both
       configurations.
   * - R44
     - The bias lines run beside the lowest code lines along the whole row
       and couple 72 fF (vbp to ct0) and 57 fF (iref to cb0). A code step
       kicks each bias line by about 9 mV by arithmetic against its 10 pF, which the
       sequencer's settling wait after a code change must cover.
     - Low
     - None yet. The code moves one step per word clock during a sweep,
       and only ct0 and cb0 switch on every step. More spacing would raise
       the stripe by about 0.5 um.
     - Not built: no bench steps the code with the strobe running on the
       extracted block.
   * - R45
     - A slip planted in the schematic alone no longer reaches a bench once
       the block is drawn, or breaks LVS instead of the row it aims at.
     - Medium
     - The strobe_bias_parked fault is planted in the schematic and the
       layout script alike and rebuilds the extraction; the layout fault
       code_strap_short is caught in rx_strobe's own configuration.
     - Faults strobe_bias_parked (bias_wake) and code_strap_short (LVS).
   * - R46
     - The receive pad rang to 1.71 V and -0.54 V at fast behind the
       13.6 ohm driver, past the 1.65 V gate rating of the slicer's input
       pair and calibration switches (SG13G2 process specification,
       sections 2.1 and 2.2).
     - High
     - Output devices behind their own rppd series resistors, 20.5 to 33 ohm
       over the corners. The 30 ohm rule of R9 gives way to the far-pad
       edge that it was set for, which stays within 120 ps at slow with
       both neighbours opposing.
     - Rows pad_peak_high and pad_peak_low on the lane at every corner;
       driver bench far edges.
   * - R47
     - The slicer's raw offset spread was 46 mV, three times the 15 mV that
       the model assumed, and one sample of 30 lay beyond the trim.
     - High
     - Longer bleeds and latch NMOS and a wider PMOS tail (31 mV), a
       complementary trim bank, stronger drivers on the two upper trim
       bits; the model draws offsets at the measured 31 mV.
     - slicer bench, 30 samples with the logic's trim search (row
       slicer_offset_trimmed, 12.25 mV in two samples against 12, pending
       after three attempts; slicer_calibration_flags 0).
   * - R48
     - Three block decks printed passing figures from measurements that
       had failed: a driver copy pulling the wrong way, a Vref that never
       stepped, and a slicer bench with no clk edge (zero errors).
     - High
     - Signed driver resistance, no figure from an edge or search never
       found, a missing clock edge counted as an error.
     - tests/test_driver_deck.py, test_vref_settle_deck.py,
       test_slicer_resolve_deck.py and the other deck tests, which run each
       deck's own measurement lines on stand-in circuits.
   * - R49
     - The receive clocks' duty cycle erred by 11.6 ps at ff, 1.14 V,
       125 C, against 8 ps, from the strobe gate's slow series fall.
     - Medium
     - None yet. A restoring gate after the strobe gate met it on the block
       bench at every corner but moved the lane's strobe rise 16 ps from the
       model's at slow, and was withdrawn.
     - Row rx_clock_skew at the locked corners; rx_clocks at the crossed
       corners (make crossed).
   * - R50
     - Six transmission gates in series put Vref's output resistance at
       2.93 kohm at ss, 1.14 V, -40 C, and the slicers' kick-back on 10 pF
       held the settling past 64 ns.
     - Medium
     - Two-level selector with its column wells on the row's middle tap,
       and 20.7 pF of decoupling.
     - Row vref_rout; vref_settle bench at every corner (outside CI).
   * - R51
     - The inner ranks of the serializer tree carried the last rank's
       output legs, so c2 and c4 carried as much clock gate as c1, and the
       last latch-mux took 125 ps at slow against 80.
     - Medium
     - None yet. A lighter latch-mux for the first two ranks, lighter c2
       and c4 stages and last-rank legs on the predriver input met the
       timing on the block bench, but moved the lane's neighbour edges 5.35
       ps from the victim's at slow, and were withdrawn.
     - serial_order bench (clock-to-output, clock energy, order errors);
       row tree_skew.
   * - R52
     - The plan keeps every bench self-contained, and the lane and model
       benches each ran the same 19 block decks at every corner, 8.4 CPU
       minutes a corner twice over.
     - Medium
     - First, runs of byte-identical decks were shared within one sign-off
       run. That broke the rule that benches share no results (R58), so the
       store was removed, and each bench again runs every deck that it
       measures. The block runs must therefore be made cheaper (R64).
     - No bench reads a file that another bench wrote. The CPU of each bench
       is in the README.
   * - R53
     - rx_vref's 316 transistors cost the lane device evaluation at
       every time point, although its code never moves in a lane run.
     - Low
     - The lane holds rx_vref reduced to its 32 switches on vref and on the
       selected bus at the trained code, written from the block's own
       netlist.
     - tests/test_vref_path.py compares the reduced and whole block's DC
       level and output impedance with the kit's models.
   * - R54
     - At slow the 0.5 um drain precharge left the drain that carries the
       trim bank about 60 mV low at the clk edge, which halved the trim
       slope above code 32 and put the model's trim reach at 2.85 sigma
       against 6.
     - Medium
     - Drain precharge of 1 um and cross-coupled pull-ups of 0.5 um in the
       slicer and its load-pin copies.
     - slicer_resolve bench at every corner; the model bench's trim reach
       budget; row slicer_offset_trimmed.
   * - R55
     - The model's parameter files said they came from the schematic
       netlist even when signoff had handed the extracted rx_strobe.
     - Low
     - The note names the cells that the netlist takes from an extraction.
     - tests/test_extracted_cells.py.
   * - R56
     - With rx_strobe from its schematic, the model_blocks bench at slow
       stopped on a bias wake of at least 73.0 ns against 64, where the
       extracted block wakes in 7.4 ns.
     - Medium
     - None yet, and the cause is not known. Sign-off runs the extracted
       block, whose wake is the row bias_wake.
     - model_blocks bench with --schematic at slow.
   * - R57
     - A 3% supply drift after training broke the lane. With every supply
       3% higher after training at slow the strobe came 292 ps early and
       the lane made 21 errors in 129 bits, and at typical a 3% drift left
       26 ps of hold or 62 ps of setup margin. The drawn path moves 56 ps
       per % of receive supply at typical and 87 at slow.
     - High
     - The delay line and amplifier get a regulated rail inside rx_strobe,
       and the lane runs on a noisy receive supply at every corner.
     - Row strobe_supply_sensitivity at codes 0, 32 and 63 at every
       corner, and a drift run as a make target. Not built yet, so the row
       stands in signoff/pending with its figures.
   * - R58
     - The lane, model and delay_line benches shared ngspice runs through
       a store of deck results inside the sign-off run's folder, so a
       bench's printed CPU depended on which bench ran first.
     - Medium
     - The store is removed. Each bench runs every deck that it measures.
     - Clean-clone CI of 27d7059 against that of 3968a86 on one machine,
       with identical figures (README, section 4).
   * - R59
     - The slicer's trimmed offset carries a bias of +5.6 to +6.6 mV at
       half the supply over three draws of 30 samples, and one draw read
       12.75 mV against 12.
     - Medium
     - The cause between calibration and data mode is to be found and
       removed.
     - Slicer bench rows on the mean and the 3-sigma spread of the trimmed
       offset at each level. Not built yet, in signoff/pending.
   * - R60
     - The schematic strobe path at slow did not wake within 73 ns while
       its extraction woke in 7.4 ns, for a cause not found.
     - Medium
     - The cause is to be found before rx_strobe is redrawn, and the two
       must agree within 20% at every corner.
     - Model bench's bias wake on the schematic and on the extraction at
       every corner. Not run yet, see R56.
   * - R61
     - The same commit's CI took 81.5 CPU minutes on one eight-core
       machine and 229 on another, so a two-core machine of the slower
       kind would run past CI's 120 minutes.
     - High
     - A budget of 165 CPU minutes with a line for every CI step, at most
       190 in any run, judged on the machine that ran it.
     - The README's CPU table and the `time` of the clean-clone CI, with
       the machine named. The CI of 27d7059 took 313.1 CPU minutes, over
       the budget, which stands in signoff/pending.
   * - R62
     - The model's bathtub assumes 20 ps of deterministic jitter with no
       supply term.
     - Medium
     - The model carries the strobe path's measured supply sensitivity
       times the ripple.
     - Row strobe_delay_agreement on the noisy lane and the estimate's
       stated jitter. Not built yet.
   * - R63
     - On a noisy lane judged against quiet references the ripple is
       counted twice, so strobe_delay_agreement and lane_neighbour_offset
       would fail on a compliant circuit.
     - Medium
     - Only the receive die ripples, and the model follows the same supply
       waveform.
     - The two rows on the noisy lane at every corner. Not built yet.
   * - R64
     - The per-bench budgets added up to 183 to 193 CPU minutes before the
       steps left out of the table, and the model-row fault could not be
       aimed at a short bench.
     - Medium
     - Every CI step has a budget line, the lines add up to 165, and the
       model-row fault runs the model bench, which stops at its first
       failed figure within 3 CPU minutes a corner.
     - README's CPU table. strobe_bias_parked still takes 8.1 to 8.3 CPU
       minutes a corner, which stands in signoff/pending.
   * - R65
     - A fixed delay of 1.3 ns cannot be met with cells that keep about
       111 ps unloaded.
     - Low
     - The fixed delay is no longer a target of its own.
     - Rows delay_span, delay_step, delay_monotonic and bias_wake at every
       corner. The strobe_ratio entry of signoff/pending still carries the
       old target.
   * - R66
     - A static supply row can pass while a regulator's rejection at 50
       MHz is 10 to 20 dB lower.
     - Medium
     - The supply figure is the worse of a static 1% step and a 36 mV, 50
       MHz ripple.
     - Row strobe_supply_sensitivity. The ripple run is not built yet.
   * - R67
     - The reference current can reach the delay through the rail
       reference and through the starving sources, 10 to 25 ps per % in
       all.
     - Medium
     - The rail's reference and the line's bias do not both follow the
       reference current, and the row counts every path.
     - Row strobe_reference_sensitivity at codes 0, 32 and 63 at every
       corner, in signoff/pending.
   * - R68
     - At ss, 1.14 V, -40 C the model bench stops in its block runs,
       because the slicer's threshold at trim codes 47 and 48 leaves its
       search bracket, and slicer_resolve misses 12 captures of 24 there.
     - Medium
     - The slicer must work at that crossing, and `make crossed` runs the
       model bench there.
     - Model bench and slicer_resolve at that crossing in `make crossed`.
       Not built yet, in signoff/pending.
   * - R69
     - At the crossings ff at 1.14 V and 125 C, sf and fs, the model's
       strobe time missed the lane's by 14.7, 19.6 and 26.1 ps against 15.
     - Medium
     - The model's strobe path carries the term that the skewed corners
       expose.
     - The lane bench at the four device crossings in `make crossed`. Not
       built yet.
   * - R70
     - A sag to 1.14 V after training at typical shifted every received
       word by one bit, and the datasheet gave no supply window for the
       trained codes.
     - Medium
     - Datasheet, section 2, states the window at each corner.
     - Documents only.

2. Cases that were first checked by arithmetic
==============================================

R12 to R14 were first checked by reading the plan, with no simulation. For
R14, a one-bit early slip matches when 16 w - 1 is a multiple of 127,
which first happens at w = 8 words, because 16 x 8 = 128. The logic bench
now runs each of them on the model.
