* ---------------------------------------------------------------------------
* rx_clock_buffer.spice    strobe gate, clk and clkb, divide by four
* ---------------------------------------------------------------------------

.subckt rx_clock_buffer in gate reset clk clkb clk4 vdd vss

* ---------------------------------------------------------------------------
* Strobe gate
* ---------------------------------------------------------------------------
* A plain NAND is enough because gate only moves while in is static low, so
* it can never cut a pulse. Its pull-up sets the duty cycle of clk, within
* about 3 ps per 0.25 um at the typical corner.
XMGN1  gated_n  in       gate_mid vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 3 um, series pair
XMGN2  gate_mid gate     vss      vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 3 um, series pair
XMGP1  gated_n  in       vdd      vdd  sg13_lv_pmos w=4.25u l=0.13u ng=2 ad=0.8075p as=0.8075p pd=5.01u ps=5.01u  $ 4.25 um, rise equal to the series fall
XMGP2  gated_n  gate     vdd      vdd  sg13_lv_pmos w=4.25u l=0.13u ng=2 ad=0.8075p as=0.8075p pd=5.01u ps=5.01u  $ 4.25 um, holds gated_n high while closed

* ---------------------------------------------------------------------------
* Split into true and complement
* ---------------------------------------------------------------------------
* A pass gate that is always on stands in for the extra inverter of the
* complement path, so that both paths have four equal stages from here.
XMSN   true1    vdd      gated_n  vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1 um, delay matched to the split inverter
XMSP   true1    vss      gated_n  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 um, delay matched to the split inverter
XMIN   comp1    gated_n  vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1 um, split inverter
XMIP   comp1    gated_n  vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 um, split inverter

* ---------------------------------------------------------------------------
* Mirrored chains
* ---------------------------------------------------------------------------
* stage 2
XMT2N  true2    true1    vss      vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 3 um, fanout 4
XMT2P  true2    true1    vdd      vdd  sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=1.14p pd=6.76u ps=6.76u  $ 6 um, fanout 4
XMC2N  comp2    comp1    vss      vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 3 um, fanout 4
XMC2P  comp2    comp1    vdd      vdd  sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=1.14p pd=6.76u ps=6.76u  $ 6 um, fanout 4

* stage 3
XMT3N  true3    true2    vss      vss  sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=2.28p pd=13.52u ps=13.52u  $ 12 um, fanout 4
XMT3P  true3    true2    vdd      vdd  sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.56p as=4.56p pd=27.04u ps=27.04u  $ 24 um, fanout 4
XMC3N  comp3    comp2    vss      vss  sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=2.28p pd=13.52u ps=13.52u  $ 12 um, fanout 4
XMC3P  comp3    comp2    vdd      vdd  sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.56p as=4.56p pd=27.04u ps=27.04u  $ 24 um, fanout 4

* output drivers, about 550 fF a phase with the wire
XMT4N  clk      true3    vss      vss  sg13_lv_nmos w=40u l=0.13u ng=14 ad=7.6p as=7.6p pd=45.32u ps=45.32u  $ 40 um, about 60 ps 10 to 90% at typical
XMT4P  clk      true3    vdd      vdd  sg13_lv_pmos w=80u l=0.13u ng=27 ad=15.2p as=15.2p pd=90.26u ps=90.26u  $ 80 um, about 60 ps 10 to 90% at typical
XMC4N  clkb     comp3    vss      vss  sg13_lv_nmos w=40u l=0.13u ng=14 ad=7.6p as=7.6p pd=45.32u ps=45.32u  $ 40 um, about 60 ps 10 to 90% at typical
XMC4P  clkb     comp3    vdd      vdd  sg13_lv_pmos w=80u l=0.13u ng=27 ad=15.2p as=15.2p pd=90.26u ps=90.26u  $ 80 um, about 60 ps 10 to 90% at typical

* cross-coupled keepers
* Each pair is 40% of its stage. It pulls the true and complement crossings
* together, so that clk and clkb stay within a few ps at every corner.
XMK1AN comp1    true1    vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 0.5 um, keeper
XMK1AP comp1    true1    vdd      vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ 0.75 um, keeper
XMK1BN true1    comp1    vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 0.5 um, keeper
XMK1BP true1    comp1    vdd      vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ 0.75 um, keeper
XMK2AN comp2    true2    vss      vss  sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u  $ 1.25 um, keeper
XMK2AP comp2    true2    vdd      vdd  sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ 2.5 um, keeper
XMK2BN true2    comp2    vss      vss  sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u  $ 1.25 um, keeper
XMK2BP true2    comp2    vdd      vdd  sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ 2.5 um, keeper
XMK3AN comp3    true3    vss      vss  sg13_lv_nmos w=4.75u l=0.13u ng=2 ad=0.9025p as=0.9025p pd=5.51u ps=5.51u  $ 4.75 um, keeper
XMK3AP comp3    true3    vdd      vdd  sg13_lv_pmos w=9.5u l=0.13u ng=4 ad=1.805p as=1.805p pd=11.02u ps=11.02u  $ 9.5 um, keeper
XMK3BN true3    comp3    vss      vss  sg13_lv_nmos w=4.75u l=0.13u ng=2 ad=0.9025p as=0.9025p pd=5.51u ps=5.51u  $ 4.75 um, keeper
XMK3BP true3    comp3    vdd      vdd  sg13_lv_pmos w=9.5u l=0.13u ng=4 ad=1.805p as=1.805p pd=11.02u ps=11.02u  $ 9.5 um, keeper

* ---------------------------------------------------------------------------
* Divide by four
* ---------------------------------------------------------------------------
* Johnson counter on clk. Reset is released while the gate is closed, so the
* first clk4 rise always follows the first clk rise after the gate opens.
XRESET  reset_n reset vdd vss                           sg13g2_inv_1    $ kit inverter
XCOUNT1 count1 count1_n clk count2_n reset_n vdd vss    sg13g2_dfrbp_1  $ kit flip-flop, drives clk4
XCOUNT2 count2 count2_n clk count1   reset_n vdd vss    sg13g2_dfrbp_1  $ kit flip-flop
XDUMMY  dummy clkb vdd vss                              sg13g2_inv_2    $ kit inverter, matches both counter clock pins

* clk4 driver
* The output register captures from about 140 to 60 ps (slow) or 70 to 30 ps
* (fast) before the clk4 crossing, and earlier the steeper the clk4 edge.
* The steep output stage and the weak first stage place that window between
* the shift changes on clk and on clkb. It stays about 100 ps clear of the
* change on clk at fast, and of the change on clkb at slow with a clk high
* time as short as 365 ps.
XMD1N  clk4_n   count1   vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1 um, fanout 10 sets the delay, about 290 ps (fast) to 560 ps (slow) after clk
XMD1P  clk4_n   count1   vdd      vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 1.5 um, fanout 10 sets the delay
XMD2N  clk4     clk4_n   vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=1.52p pd=9.52u ps=9.52u  $ 8 um, 64 flip-flop clocks and the spine
XMD2P  clk4     clk4_n   vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.04p pd=19.04u ps=19.04u  $ 16 um, steep rise into 64 flip-flop clocks and the spine

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* 0.2 fF/um over about 400 um (300 um across the byte and the drops)
CWIRECLK  clk  vss 80f
CWIRECLKB clkb vss 80f
CWIRECLK4 clk4 vss 80f

.ends rx_clock_buffer
