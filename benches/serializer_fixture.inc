* ---------------------------------------------------------------------------
* serializer_fixture.inc    transmit clocks, ten trees and the data pin
* ---------------------------------------------------------------------------

.include ../spice/levels/tx_serializer.spice
.include ../spice/levels/tx_pin.spice
.include ../spice/levels/tx_strobe.spice
.include ../spice/channel/data_lines.spice
.include ../spice/channel/strobe_pair.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The clock buffer and the data pin have supplies of their own so that their
* charge can be integrated.

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vclk  vclk  0 {vdd}
Vpin  vpin  0 {vdd}

* ---------------------------------------------------------------------------
* Bench clocks
* ---------------------------------------------------------------------------
* c1, c2 and c4 rise together at 1 ns, with 30 ps edges behind 50 ohm.

Vc1 c1s 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
Vc2 c2s 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
Vc4 c4s 0 pulse(0 {vdd} 1n 30p 30p 1970p 4n)
Rc1 c1s c1 50
Rc2 c2s c2 50
Rc4 c4s c4 50
Xclk c1 c2 c4 c1t c1c c2t c2c c4t c4c vclk vss tx_clock_buffer

* ---------------------------------------------------------------------------
* Data pin and its line
* ---------------------------------------------------------------------------
* The deck drives d0 to d7. Both neighbours are held low by drivers of their
* own.

Xdata  d0 d1 d2 d3 d4 d5 d6 d7 c1t c1c c2t c2c c4t c4c pad vpin vss tx_pin
Xqa    vdd vdd near_a vdd vss tx_driver
Xqb    vdd vdd near_b vdd vss tx_driver
Xesda  near_a vdd vss pad_esd
Xesdb  near_b vdd vss pad_esd
Xline  near_a pad near_b far_a far far_b vss data_lines
Xfar   far   vdd vss pad_esd
Xfara  far_a vdd vss pad_esd
Xfarb  far_b vdd vss pad_esd

* ---------------------------------------------------------------------------
* Strobe and its line pair
* ---------------------------------------------------------------------------

Xstrobe c1t c1c c2t c2c c4t c4c spadp spadn vdd vss tx_strobe
Xpair   spadp spadn sfarp sfarn vss strobe_pair
Xsfarp  sfarp vdd vss pad_esd
Xsfarn  sfarn vdd vss pad_esd

* ---------------------------------------------------------------------------
* Seven other data trees
* ---------------------------------------------------------------------------
* These stand for the other pins as clock loads. Odd slots are tied high, so
* each tree toggles at 2 Gb/s.

Xt1 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q1 vdd vss tx_serializer
Xt2 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q2 vdd vss tx_serializer
Xt3 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q3 vdd vss tx_serializer
Xt4 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q4 vdd vss tx_serializer
Xt5 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q5 vdd vss tx_serializer
Xt6 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q6 vdd vss tx_serializer
Xt7 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q7 vdd vss tx_serializer
