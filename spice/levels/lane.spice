* ---------------------------------------------------------------------------
* lane.spice    one data pin, the strobe and a byte's loads
* ---------------------------------------------------------------------------
* Levels and leaf blocks come from the deck's includes. Supplies are split so
* that the lane bench can book energy: vdd_pin for the victim's own transmit
* and receive path, vdd_shared for the strobe and the blocks the byte shares,
* vdd_other for the loads that stand for the seven other pins.

.subckt lane c1 c2 c4
+ vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
+ near_a near_b
+ dcode0 dcode1 dcode2 dcode3 dcode4 dcode5
+ vcode0 vcode1 vcode2 vcode3 vcode4 vcode5
+ trim0 trim1 trim2 trim3 trim4 trim5
+ cal park gate reset iref
+ pad_tx pad_rx vref clk clkb clk4
+ qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3
+ vdd_pin vdd_shared vdd_other vss

* transmit clocks for ten trees
xtxclk c1 c2 c4 c1t c1c c2t c2c c4t c4c vdd_shared vss tx_clock_buffer

* victim transmitter
xtxv vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 c1t c1c c2t c2c c4t c4c pad_tx vdd_pin vss tx_pin

* strobe transmitter, true and complement
xtxsp sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 c1t c1c c2t c2c c4t c4c spad_p vdd_shared vss tx_pin
xtxsn sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 c1t c1c c2t c2c c4t c4c spad_n vdd_shared vss tx_pin

* seven other trees on the clock buffer
xtree1 vss vdd_other vss vdd_other vss vdd_other vss vdd_other c1t c1c c2t c2c c4t c4c tq1 vdd_other vss tx_serializer
xtree2 vss vdd_other vss vdd_other vss vdd_other vss vdd_other c1t c1c c2t c2c c4t c4c tq2 vdd_other vss tx_serializer
xtree3 vss vdd_other vss vdd_other vss vdd_other vss vdd_other c1t c1c c2t c2c c4t c4c tq3 vdd_other vss tx_serializer
xtree4 vss vdd_other vss vdd_other vss vdd_other vss vdd_other c1t c1c c2t c2c c4t c4c tq4 vdd_other vss tx_serializer
xtree5 vss vdd_other vss vdd_other vss vdd_other vss vdd_other c1t c1c c2t c2c c4t c4c tq5 vdd_other vss tx_serializer
xtree6 vss vdd_other vss vdd_other vss vdd_other vss vdd_other c1t c1c c2t c2c c4t c4c tq6 vdd_other vss tx_serializer
xtree7 vss vdd_other vss vdd_other vss vdd_other vss vdd_other c1t c1c c2t c2c c4t c4c tq7 vdd_other vss tx_serializer

* interposer, victim between two driven neighbours
xdata near_a pad_tx near_b far_a pad_rx far_b vss data_lines
xstrobe spad_p spad_n rpad_p rpad_n vss strobe_pair

* receive pads
xpad_rx pad_rx vdd_pin vss pad_esd
xpad_a far_a vdd_other vss pad_esd
xpad_b far_b vdd_other vss pad_esd
xpad_sp rpad_p vdd_shared vss pad_esd
xpad_sn rpad_n vdd_shared vss pad_esd

* strobe path and shared receive blocks
xrxs rpad_p rpad_n park dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 iref sdel vdd_shared vss rx_strobe
xrxclk sdel gate reset clk clkb clk4 vdd_shared vss rx_clock_buffer
xvref vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vref vdd_shared vss rx_vref

* victim receiver
xsr pad_rx vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 dr vdd_pin vss rx_slicer
xsf pad_rx vref clkb cal trim0 trim1 trim2 trim3 trim4 trim5 df vdd_pin vss rx_slicer
xdr dr clk clkb clk4 qr0 qr1 qr2 qr3 vdd_pin vss rx_deserializer
xdf df clkb clk clk4 qf0 qf1 qf2 qf3 vdd_pin vss rx_deserializer

* seven other receivers
xload1 vdd_other vref clk clkb cal trim0 trim1 trim2 trim3 trim4 trim5 clk4 vdd_other vss rx_pin_load
xload2 vss vref clk clkb cal trim0 trim1 trim2 trim3 trim4 trim5 clk4 vdd_other vss rx_pin_load
xload3 vdd_other vref clk clkb cal trim0 trim1 trim2 trim3 trim4 trim5 clk4 vdd_other vss rx_pin_load
xload4 vss vref clk clkb cal trim0 trim1 trim2 trim3 trim4 trim5 clk4 vdd_other vss rx_pin_load
xload5 vdd_other vref clk clkb cal trim0 trim1 trim2 trim3 trim4 trim5 clk4 vdd_other vss rx_pin_load
xload6 vss vref clk clkb cal trim0 trim1 trim2 trim3 trim4 trim5 clk4 vdd_other vss rx_pin_load
xload7 vdd_other vref clk clkb cal trim0 trim1 trim2 trim3 trim4 trim5 clk4 vdd_other vss rx_pin_load
.ends lane

* ---------------------------------------------------------------------------
* Receive pin as a load
* ---------------------------------------------------------------------------
* Slicers and deserializers of a pin whose data input sits at a rail. They
* fire every strobe edge, so the clock, divider and Vref loads are real.

.subckt rx_pin_load in vref clk clkb cal trim0 trim1 trim2 trim3 trim4 trim5 clk4 vdd vss
xsr in vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 dr vdd vss rx_slicer
xsf in vref clkb cal trim0 trim1 trim2 trim3 trim4 trim5 df vdd vss rx_slicer
xdr dr clk clkb clk4 qr0 qr1 qr2 qr3 vdd vss rx_deserializer
xdf df clkb clk clk4 qf0 qf1 qf2 qf3 vdd vss rx_deserializer
.ends rx_pin_load
