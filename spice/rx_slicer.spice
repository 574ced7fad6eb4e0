* ---------------------------------------------------------------------------
* rx_slicer.spice    complementary StrongARM slicer with trim and latch
* ---------------------------------------------------------------------------

.subckt rx_slicer in ref clk cal park trim0 trim1 trim2 trim3 trim4 trim5 out vdd vss

* calibration switch
XI1    calb cal vdd vss sg13g2_inv_1                                                                 $ static select
XMN1   in calb sense vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u          $ data path, low R near vss
XMP1   in cal sense vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u           $ data path, low R near vdd
XMN2   ref cal sense vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u          $ ties sense to ref in calibration
XMP2   ref calb sense vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u         $ ties sense to ref in calibration

* ref path matched to the switch
* The pair gates draw Miller current while the drains fall. Both gates are
* fed through equal switch resistance and junctions, so that this kickback
* is common mode and the calibrated offset holds in data mode.
XMN10  ref vdd ref_gate vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u       $ always on, copies XMN1
XMP10  ref vss ref_gate vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u       $ always on, copies XMP1
XMN11  ref vss ref_gate vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u       $ always off, copies XMN2
XMP11  ref vdd ref_gate vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u       $ always off, copies XMP2

* nmos input pair
XMN3   drain_in sense ntail vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ gain at mid and high Vref
XMN4   drain_ref ref_gate ntail vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ matched to XMN3
XMN5   ntail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.7p pd=10.72u ps=13.4u          $ clocked tail

* pmos input pair
* The pmos pair feeds the drain on its own side, so it slows the discharge
* of that drain as its gate falls. The bleeds below must outrun it at 22%
* Vref, where the nmos pair is nearly off, or neither drain would fall.
* XMP5 is off in park. The clkb slicers sit in evaluation while the strobe
* is stopped, and the bleeds would otherwise carry the pair's current.
XMP3   drain_in sense ptail vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u   $ gain at low and mid Vref, no wider for its kickback through the data source
XMP4   drain_ref ref_gate ptail vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u    $ matched to XMP3
XMP5   ptail park vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 ad=1.36p as=1.7p pd=10.72u ps=13.4u          $ more pair current for gain over the bleeds, off in park
XMN6   drain_in clk vss vss sg13_lv_nmos w=4u l=0.2u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u        $ common-mode bleed, longer for matching at the current 22% Vref needs
XMN7   drain_ref clk vss vss sg13_lv_nmos w=4u l=0.2u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u       $ matched to XMN6

* regenerative latch
* The pull-ups are 0.5 um. Since the drains are fully precharged, a decision
* no longer starts from the previous one's residue, and 1 um pull-ups slowed
* the falling latch node by 20 ps at slow and 50% Vref.
XMN8   latch_in latch_ref drain_in vss sg13_lv_nmos w=2u l=0.16u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ cross-coupled, longer for matching and less pull on the bleed
XMN9   latch_ref latch_in drain_ref vss sg13_lv_nmos w=2u l=0.16u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ matched to XMN8
XMP6   latch_in latch_ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cross-coupled pull-up, weak for the nmos side to start the decision
XMP7   latch_ref latch_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to XMP6

* reset while clk is low
* The drain precharge must fill the whole trim bank by the clk edge at slow.
* At 0.5 um the loaded drain started its fall about 60 mV low and took
* back part of the trim, which cut the slow reach above code 32 to half.
XMP8   latch_in clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ precharge, minimum that settles in 500 ps
XMP9   latch_ref clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ precharge, minimum that settles in 500 ps
XMP12  drain_in clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ precharge, fills the trim bank at slow
XMP13  drain_ref clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ precharge, fills the trim bank at slow

* offset trim
* drain_ref carries the complement of the drain_in bank, so that the two
* banks always hold 63 units between them and code 31.5 balances the
* drains. The complement is driven through a second inverter because the
* channel charge of each capacitor flows through its driver, and a stiff
* rail on one side alone gave about 20 mV of offset. The two upper bits
* have inv_4 drivers. With inv_1 there, code 29 decided below code 33 at
* 75% Vref in two of 30 mismatch samples, so the check four codes below
* the final code failed.
XI2    trim_b0 trim0 vdd vss sg13g2_inv_1
XI3    trim_b1 trim1 vdd vss sg13g2_inv_1
XI4    trim_b2 trim2 vdd vss sg13g2_inv_1
XI5    trim_b3 trim3 vdd vss sg13g2_inv_1
XI6    trim_b4 trim4 vdd vss sg13g2_inv_4                                   $ 16 units of channel charge
XI7    trim_b5 trim5 vdd vss sg13g2_inv_4                                   $ 32 units of channel charge
XI8    trim_t0 trim_b0 vdd vss sg13g2_inv_1
XI9    trim_t1 trim_b1 vdd vss sg13g2_inv_1
XI10   trim_t2 trim_b2 vdd vss sg13g2_inv_1
XI11   trim_t3 trim_b3 vdd vss sg13g2_inv_1
XI12   trim_t4 trim_b4 vdd vss sg13g2_inv_4                                 $ 16 units of channel charge
XI13   trim_t5 trim_b5 vdd vss sg13g2_inv_4                                 $ 32 units of channel charge
XMC0   trim_b0 drain_in trim_b0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ unit capacitor, on when trim0 is set
XMC1   trim_b1 drain_in trim_b1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.051p as=0.102p pd=0.98u ps=1.96u $ 2 units
XMC2   trim_b2 drain_in trim_b2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.102p as=0.153p pd=1.96u ps=2.94u $ 4 units
XMC3   trim_b3 drain_in trim_b3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.204p as=0.255p pd=3.92u ps=4.9u $ 8 units
XMC4   trim_b4 drain_in trim_b4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.408p as=0.459p pd=7.84u ps=8.82u $ 16 units
XMC5   trim_b5 drain_in trim_b5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32 ad=0.816p as=0.867p pd=15.68u ps=16.66u $ 32 units
XMC6   trim_t0 drain_ref trim_t0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ unit capacitor, on when trim0 is clear
XMC7   trim_t1 drain_ref trim_t1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.051p as=0.102p pd=0.98u ps=1.96u $ 2 units
XMC8   trim_t2 drain_ref trim_t2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.102p as=0.153p pd=1.96u ps=2.94u $ 4 units
XMC9   trim_t3 drain_ref trim_t3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.204p as=0.255p pd=3.92u ps=4.9u $ 8 units
XMC10  trim_t4 drain_ref trim_t4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.408p as=0.459p pd=7.84u ps=8.82u $ 16 units
XMC11  trim_t5 drain_ref trim_t5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32 ad=0.816p as=0.867p pd=15.68u ps=16.66u $ 32 units

* sr latch and output
* Inverters buffer the latch nodes because a gate whose load depends on the
* held state gave the slicer hysteresis. out is set from set_b and cleared
* from reset directly, each by one device, and a weak keeper holds it while
* the latch is reset. A NOR latch ahead of out put a rising decision two
* gates behind set, about 60 ps later than this stage at slow.
XI14   set latch_in vdd vss sg13g2_inv_1                $ state-free load on latch_in
XI15   reset latch_ref vdd vss sg13g2_inv_1             $ state-free load on latch_ref
XMN16  set_b set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ low threshold, falls early on the slow set edge
XMP16  set_b set vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       $ low threshold, rises only at reset
XMP14  out set_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u         $ sets out
XMN14  out reset vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u         $ clears out
XI17   out_b out vdd vss sg13g2_inv_1                   $ keeper sense
XMP15  out out_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ weak keeper, loses to XMN14 at once
XMN15  out out_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ weak keeper, loses to XMP14 at once

.ends rx_slicer

