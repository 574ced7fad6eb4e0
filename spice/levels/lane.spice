* ---------------------------------------------------------------------------
* lane.spice    one data pin, the strobe and a byte's loads
* ---------------------------------------------------------------------------
* Leaf blocks and the transmit levels come from the deck's includes, and the
* two load levels from the includes below. Supplies are split so that the
* lane bench can book energy: vdd_pin for the victim's own transmit and
* receive path, vdd_shared for the strobe and the blocks the byte shares,
* vdd_other for the loads that stand for the seven other pins.
*
* Byte floorplan for the wire loads: ten columns at a 30 um pitch (d0 to d3,
* strobe true and complement, d4 to d7), so the byte is 300 um wide. In each
* column the slicers sit 100 um from the pad centre and the deserializers
* 20 um beyond them. rx_vref and the receive clocks sit behind the strobe
* columns, and their spines run along the slicer row, 135 um to d0 or d7.
* The victim is d2, between data pins d1 and d3, which are its driven
* neighbours. It taps the Vref spine 75 um from rx_vref, 60 um short of
* its west end. Metal2 to Metal5 are 0.103 ohm/sq in the kit's technology
* LEF.

.include rx_pin_load.spice
.include tx_tree_load.spice
.include tx_last_rank.spice

.subckt lane c1 c2 c4
+ vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
+ sp_even sp_odd sn_even sn_odd
+ near_a near_b
+ dcode0 dcode1 dcode2 dcode3 dcode4 dcode5
+ vcode0 vcode1 vcode2 vcode3 vcode4 vcode5
+ trimr0 trimr1 trimr2 trimr3 trimr4 trimr5
+ trimf0 trimf1 trimf2 trimf3 trimf4 trimf5
+ cal park gate reset iref
+ pad_tx pad_rx vref clk clkb clk4
+ qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3
+ vdd_pin vdd_shared vdd_other vss

* transmit clocks for ten trees
xtxclk c1 c2 c4 c1t c1c c2t c2c c4t c4c vdd_shared vss tx_clock_buffer

* victim transmitter
xtxv vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 c1t c1c c2t c2c c4t c4c pad_tx vdd_pin vss tx_pin

* strobe transmitter, true and complement, last rank of each tree
* The strobe's words are fixed, so every latch of the first two ranks of
* its trees holds, and their 480 transistors would only load c2 and c4.
* Those ranks are two more held-rank loads below, and the bench drives each
* last rank's even and odd inputs where the second rank's outputs would step.
xtxsp sp_even sp_odd c1t c1c spad_p vdd_shared vss tx_last_rank
xtxsn sn_even sn_odd c1t c1c spad_n vdd_shared vss tx_last_rank

* seven other trees on the clock buffer, and the strobe trees' first two ranks
xtrees_held c2t c2c c4t c4c vdd_other vss tx_tree_held m=9
xtrees_last c1t c1c vdd_other vss tx_tree_last m=7

* interposer, victim d2 between neighbours d1 (a) and d3 (b), driven from the bench
xdata near_a pad_tx near_b far_a pad_rx far_b vss data_lines
xpad_na near_a vdd_other vss pad_esd
xpad_nb near_b vdd_other vss pad_esd
xstrobe spad_p spad_n rpad_p rpad_n vss strobe_pair

* receive pads
xpad_rx pad_rx vdd_pin vss pad_esd
xpad_a far_a vdd_other vss pad_esd
xpad_b far_b vdd_other vss pad_esd
xpad_sp rpad_p vdd_shared vss pad_esd
xpad_sn rpad_n vdd_shared vss pad_esd

* ---------------------------------------------------------------------------
* Receive routes
* ---------------------------------------------------------------------------

* pad to slicer inputs, victim and both neighbours
XRPADV  pad_rx  slicer_in   Rparasitic R=10.3  $ 100 um of Metal3, 1 um wide
CPADV1  pad_rx  vss 10f                        $ half of 100 um at 0.2 fF/um
CPADV2  slicer_in vss 10f                      $ half of 100 um at 0.2 fF/um
XRPADA  far_a   slicer_in_a Rparasitic R=10.3  $ 100 um of Metal3, 1 um wide
CPADA1  far_a   vss 10f                        $ half of 100 um at 0.2 fF/um
CPADA2  slicer_in_a vss 10f                    $ half of 100 um at 0.2 fF/um
XRPADB  far_b   slicer_in_b Rparasitic R=10.3  $ 100 um of Metal3, 1 um wide
CPADB1  far_b   vss 10f                        $ half of 100 um at 0.2 fF/um
CPADB2  slicer_in_b vss 10f                    $ half of 100 um at 0.2 fF/um

* Vref spine, rx_vref to d0 and to d7, and the drop to the victim's slicers
XRVW1   vref      vref_d2   Rparasitic R=3.86  $ 75 um of Metal3, 2 um wide
CVW11   vref      vss 7.5f                     $ half of 75 um at 0.2 fF/um
CVW12   vref_d2   vss 7.5f                     $ half of 75 um at 0.2 fF/um
XRVW2   vref_d2   vref_west Rparasitic R=3.09  $ 60 um of Metal3, 2 um wide, on to d0
CVW21   vref_d2   vss 6f                       $ half of 60 um at 0.2 fF/um
CVW22   vref_west vss 6f                       $ half of 60 um at 0.2 fF/um
XRVE    vref      vref_east Rparasitic R=6.95  $ 135 um of Metal3, 2 um wide
CVE1    vref      vss 13.5f                    $ half of 135 um at 0.2 fF/um
CVE2    vref_east vss 13.5f                    $ half of 135 um at 0.2 fF/um
XRVD    vref_d2   vref_pin  Rparasitic R=1.03  $ 10 um of Metal2, 1 um wide
CVD1    vref_d2   vss 1f                       $ half of 10 um at 0.2 fF/um
CVD2    vref_pin  vss 1f                       $ half of 10 um at 0.2 fF/um

* victim clock and cal runs, as in rx_pin_load
XRCLK   clk   clk_pin   Rparasitic R=10.3      $ 20 um of Metal2, 0.2 um wide
CCLK1   clk   vss 2f                           $ half of 20 um at 0.2 fF/um
CCLK2   clk_pin vss 2f                         $ half of 20 um at 0.2 fF/um
XRCLKB  clkb  clkb_pin  Rparasitic R=10.3      $ 20 um of Metal2, 0.2 um wide
CCLKB1  clkb  vss 2f                           $ half of 20 um at 0.2 fF/um
CCLKB2  clkb_pin vss 2f                        $ half of 20 um at 0.2 fF/um
XRCLK4  clk4  clk4_pin  Rparasitic R=20.6      $ 40 um of Metal2, 0.2 um wide
CCLK41  clk4  vss 4f                           $ half of 40 um at 0.2 fF/um
CCLK42  clk4_pin vss 4f                        $ half of 40 um at 0.2 fF/um
XRCAL   cal   cal_pin   Rparasitic R=5.15      $ 10 um of Metal2, 0.2 um wide
CCAL1   cal   vss 1f                           $ half of 10 um at 0.2 fF/um
CCAL2   cal_pin vss 1f                         $ half of 10 um at 0.2 fF/um

* slicer outputs to the deserializers
XRDR    dr  dr_in  Rparasitic R=10.3           $ 20 um of Metal2, 0.2 um wide
CDR1    dr  vss 2f                             $ half of 20 um at 0.2 fF/um
CDR2    dr_in vss 2f                           $ half of 20 um at 0.2 fF/um
XRDF    df  df_in  Rparasitic R=10.3           $ 20 um of Metal2, 0.2 um wide
CDF1    df  vss 2f                             $ half of 20 um at 0.2 fF/um
CDF2    df_in vss 2f                           $ half of 20 um at 0.2 fF/um

* strobe path and shared receive blocks
xrxs rpad_p rpad_n park dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 iref sdel vdd_shared vss rx_strobe
xrxclk sdel gate reset clk clkb clk4 vdd_shared vss rx_clock_buffer
* Vref stays at the trained code for the whole run, so the bench writes
* rx_vref_at_code from rx_vref with only its switches on vref and on the
* selected row's bus (alnstrobe.vref_path).
xvref vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vref vdd_shared vss rx_vref_at_code

* victim receiver
xsr slicer_in vref_pin clk_pin cal_pin park trimr0 trimr1 trimr2 trimr3 trimr4 trimr5 dr vdd_pin vss rx_slicer
xsf slicer_in vref_pin clkb_pin cal_pin park trimf0 trimf1 trimf2 trimf3 trimf4 trimf5 df vdd_pin vss rx_slicer
xdr dr_in clk_pin clkb_pin clk4_pin qr0 qr1 qr2 qr3 vdd_pin vss rx_deserializer
xdf df_in clkb_pin clk_pin clk4_pin qf0 qf1 qf2 qf3 vdd_pin vss rx_deserializer

* seven other receivers
xloads vref clk clkb clk4 cal park vdd_other vss rx_pin_load m=7
.ends lane
