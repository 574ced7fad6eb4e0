* ---------------------------------------------------------------------------
* rx_pin_load.spice    receive side of another pin, as a load
* ---------------------------------------------------------------------------
* The devices of one receive pin that a shared net reaches, copied from
* rx_slicer and sg13g2_dfrbpq_1 with their sizes and junctions, with the
* pin's own clock, Vref and cal routes. The pin's data input is held low.
* Node loads of the devices left out are lumped on the nodes they load, and
* were matched to the whole cells at the typical corner. The lane places the
* seven other pins as one instance with m = 7.
*
* Route resistors are plain R with the temperature coefficient of the kit's
* Rparasitic, because ngspice 45 does not pass an instance's m into the
* Rparasitic subcircuit. Metal2 is 0.103 ohm/sq in the kit's technology LEF.

.subckt rx_pin_load vref clk clkb clk4 cal park vdd vss

* ---------------------------------------------------------------------------
* Routes of the pin
* ---------------------------------------------------------------------------
* Vref and cal drop to the two slicers, 10 um. The clock runs go along one
* slicer and four flip-flops (clk, clkb) or eight flip-flops (clk4). The
* spines across the byte belong to the lane and rx_clock_buffer.

RVREF  vref  vref_pin  1.03  tc1=3.53e-3   $ 10 um of Metal2, 1 um wide
CVREFA vref  vss       1f                  $ half of 10 um at 0.2 fF/um
CVREFB vref_pin vss    1f                  $ half of 10 um at 0.2 fF/um
RCAL   cal   cal_pin   5.15  tc1=3.53e-3   $ 10 um of Metal2, 0.2 um wide
CCALA  cal   vss       1f                  $ half of 10 um at 0.2 fF/um
CCALB  cal_pin vss     1f                  $ half of 10 um at 0.2 fF/um
RCLK   clk   clk_pin   10.3  tc1=3.53e-3   $ 20 um of Metal2, 0.2 um wide
CCLKA  clk   vss       2f                  $ half of 20 um at 0.2 fF/um
CCLKB  clk_pin vss     2f                  $ half of 20 um at 0.2 fF/um
RCLKB  clkb  clkb_pin  10.3  tc1=3.53e-3   $ 20 um of Metal2, 0.2 um wide
CCLKBA clkb  vss       2f                  $ half of 20 um at 0.2 fF/um
CCLKBB clkb_pin vss    2f                  $ half of 20 um at 0.2 fF/um
RCLK4  clk4  clk4_pin  20.6  tc1=3.53e-3   $ 40 um of Metal2, 0.2 um wide
CCLK4A clk4  vss       4f                  $ half of 40 um at 0.2 fF/um
CCLK4B clk4_pin vss    4f                  $ half of 40 um at 0.2 fF/um

* ---------------------------------------------------------------------------
* Slicer on clk
* ---------------------------------------------------------------------------
* Data held low, so the in-side switches tie sense to vss and the ref side
* wins every decision. latch_ref follows drain_ref down and is merged with
* it, and latch_in stays at vdd.

* cal inverter and switches
XMRIN   calb_r  cal_pin   vss      vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit inv_1, input on cal
XMRIP   calb_r  cal_pin   vdd      vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit inv_1, input on cal
XMRN1   vss     calb_r    sense_r  vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ data switch, data held low
XMRP1   vss     cal_pin   sense_r  vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ data switch, gate on cal
XMRN2   vref_pin cal_pin  sense_r  vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ cal switch, drain on Vref
XMRP2   vref_pin calb_r   sense_r  vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ cal switch, drain on Vref

* ref path
XMRN10  vref_pin vdd      gate_r   vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ always on, Vref to the pair gates
XMRP10  vref_pin vss      gate_r   vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ always on, Vref to the pair gates
XMRN11  vref_pin vss      gate_r   vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ always off, junctions on Vref
XMRP11  vref_pin vdd      gate_r   vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ always off, junctions on Vref

* input pairs
* The in-side pair gates are on sense, which Vref reaches in calibration.
* With data low its PMOS conducts and sets drain_in and ptail as in the cell.
XMRN3   din_r   sense_r   ntail_r  vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ in side, off with data low
XMRN4   dref_r  gate_r    ntail_r  vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ ref side, kicks back on Vref
XMRP3   din_r   sense_r   ptail_r  vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ in side, on with data low
XMRP4   dref_r  gate_r    ptail_r  vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ ref side, kicks back on Vref
XMRP5   ptail_r park      vdd      vdd  sg13_lv_pmos w=8u l=0.13u ng=8 ad=1.36p as=1.7p pd=10.72u ps=13.4u   $ limits the pmos pair, off in park

* clock devices
XMRN5   ntail_r clk_pin   vss      vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.7p pd=10.72u ps=13.4u   $ clocked tail
XMRN6   din_r   clk_pin   vss      vss  sg13_lv_nmos w=4u l=0.2u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u    $ bleed
XMRN7   dref_r  clk_pin   vss      vss  sg13_lv_nmos w=4u l=0.2u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u    $ bleed
XMRP8   vdd     clk_pin   vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ precharge, latch_in stays high
XMRP9   dref_r  clk_pin   vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ precharge, latch_ref merged with drain_ref
XMRP12  din_r   clk_pin   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge, sized as in the slicer
XMRP13  dref_r  clk_pin   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge, sized as in the slicer

* node loads
CRDIN   din_r   vss  13f    $ trim bank at code 32 and latch, matched to the cell's drain_in edges
CRDREF  dref_r  vss  20f    $ trim complement, latch_ref and latch, matched with the earlier fixed bank

* ---------------------------------------------------------------------------
* Slicer on clkb
* ---------------------------------------------------------------------------

* cal inverter and switches
XMFIN   calb_f  cal_pin   vss      vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit inv_1, input on cal
XMFIP   calb_f  cal_pin   vdd      vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit inv_1, input on cal
XMFN1   vss     calb_f    sense_f  vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ data switch, data held low
XMFP1   vss     cal_pin   sense_f  vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ data switch, gate on cal
XMFN2   vref_pin cal_pin  sense_f  vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ cal switch, drain on Vref
XMFP2   vref_pin calb_f   sense_f  vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ cal switch, drain on Vref

* ref path
XMFN10  vref_pin vdd      gate_f   vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ always on, Vref to the pair gates
XMFP10  vref_pin vss      gate_f   vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ always on, Vref to the pair gates
XMFN11  vref_pin vss      gate_f   vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ always off, junctions on Vref
XMFP11  vref_pin vdd      gate_f   vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ always off, junctions on Vref

* input pairs
XMFN3   din_f   sense_f   ntail_f  vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ in side, off with data low
XMFN4   dref_f  gate_f    ntail_f  vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ ref side, kicks back on Vref
XMFP3   din_f   sense_f   ptail_f  vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ in side, on with data low
XMFP4   dref_f  gate_f    ptail_f  vdd  sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ ref side, kicks back on Vref
XMFP5   ptail_f park      vdd      vdd  sg13_lv_pmos w=8u l=0.13u ng=8 ad=1.36p as=1.7p pd=10.72u ps=13.4u   $ limits the pmos pair, off in park

* clock devices
XMFN5   ntail_f clkb_pin  vss      vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.7p pd=10.72u ps=13.4u   $ clocked tail
XMFN6   din_f   clkb_pin  vss      vss  sg13_lv_nmos w=4u l=0.2u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u    $ bleed
XMFN7   dref_f  clkb_pin  vss      vss  sg13_lv_nmos w=4u l=0.2u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u    $ bleed
XMFP8   vdd     clkb_pin  vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ precharge, latch_in stays high
XMFP9   dref_f  clkb_pin  vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ precharge, latch_ref merged with drain_ref
XMFP12  din_f   clkb_pin  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge, sized as in the slicer
XMFP13  dref_f  clkb_pin  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge, sized as in the slicer

* node loads
CFDIN   din_f   vss  13f    $ trim bank at code 32 and latch, matched to the cell's drain_in edges
CFDREF  dref_f  vss  20f    $ trim complement, latch_ref and latch, matched with the earlier fixed bank

* ---------------------------------------------------------------------------
* Flip-flop clock inputs
* ---------------------------------------------------------------------------
* The input inverter (XN2, XP2) of each sg13g2_dfrbpq_1 of the pin's two
* deserializers. The flip-flops on one clock switch alike, so they share
* one clkneg node, which carries 6.5 fF a flip-flop for the clkpos inverter
* and latch gates left out. Separate devices are kept, because one device
* of four fingers drew 13% less gate charge than four single ones.

* shift register of the clkb slicer, on clk
XMSCN0  neg_clk  clk_pin  vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMSCP0  neg_clk  clk_pin  vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMSCN1  neg_clk  clk_pin  vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMSCP1  neg_clk  clk_pin  vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMSCN2  neg_clk  clk_pin  vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMSCP2  neg_clk  clk_pin  vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMSCN3  neg_clk  clk_pin  vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMSCP3  neg_clk  clk_pin  vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
CNEGCLK neg_clk  vss  26f   $ four flip-flops, matched to the cell's clkneg edges

* shift register of the clk slicer, on clkb
XMSBN0  neg_clkb clkb_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMSBP0  neg_clkb clkb_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMSBN1  neg_clkb clkb_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMSBP1  neg_clkb clkb_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMSBN2  neg_clkb clkb_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMSBP2  neg_clkb clkb_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMSBN3  neg_clkb clkb_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMSBP3  neg_clkb clkb_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
CNEGCLKB neg_clkb vss 26f   $ four flip-flops, matched to the cell's clkneg edges

* output registers of both deserializers, on clk4
XMOUTN0 neg_clk4 clk4_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMOUTP0 neg_clk4 clk4_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMOUTN1 neg_clk4 clk4_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMOUTP1 neg_clk4 clk4_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMOUTN2 neg_clk4 clk4_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMOUTP2 neg_clk4 clk4_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMOUTN3 neg_clk4 clk4_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMOUTP3 neg_clk4 clk4_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMOUTN4 neg_clk4 clk4_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMOUTP4 neg_clk4 clk4_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMOUTN5 neg_clk4 clk4_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMOUTP5 neg_clk4 clk4_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMOUTN6 neg_clk4 clk4_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMOUTP6 neg_clk4 clk4_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
XMOUTN7 neg_clk4 clk4_pin vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ kit flip-flop XN2
XMOUTP7 neg_clk4 clk4_pin vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ kit flip-flop XP2
CNEGCLK4 neg_clk4 vss 52f   $ eight flip-flops, matched to the cell's clkneg edges

.ends rx_pin_load
