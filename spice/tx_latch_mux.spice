* ---------------------------------------------------------------------------
* tx_latch_mux.spice    2:1 latch-mux of the serializer tree
* ---------------------------------------------------------------------------
* q carries d0 while clk is high and d1 while clk is low. Both inputs are
* captured at the clk rising edge, so the inputs may change from a hold time
* after that edge until a setup time before the next one.

.subckt tx_latch_mux d0 d1 clk clkb q vdd vss

* d0 latch, transparent while clk is low
XMP1  p1  d0   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ clocked input, stacked
XMP2  x0  clk  p1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ clock next to the store node
XMN2  x0  clkb n1  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ clock next to the store node
XMN1  n1  d0   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ clocked input, stacked
XMP3  y0  x0   vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ drives mux and keeper
XMN3  y0  x0   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ drives mux and keeper
XMP4  p4  y0   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper
XMP5  x0  clkb p4  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper on while clk is high
XMN5  x0  clk  n4  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper on while clk is high
XMN4  n4  y0   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper

* d1 master, transparent while clk is low
XMP11 p11 d1   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ same as d0 latch
XMP12 x1  clk  p11 vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ same as d0 latch
XMN12 x1  clkb n11 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ same as d0 latch
XMN11 n11 d1   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ same as d0 latch
XMP13 y1  x1   vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ drives slave and keeper
XMN13 y1  x1   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ drives slave and keeper
XMP14 p14 y1   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper
XMP15 x1  clkb p14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper on while clk is high
XMN15 x1  clk  n14 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper on while clk is high
XMN14 n14 y1   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper

* d1 slave, transparent while clk is high
XMP21 p21 y1   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ clocked input, stacked
XMP22 x2  clkb p21 vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ clock next to the store node
XMN22 x2  clk  n21 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ clock next to the store node
XMN21 n21 y1   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ clocked input, stacked
XMP23 y2  x2   vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ drives mux and keeper
XMN23 y2  x2   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ drives mux and keeper
XMP24 p24 y2   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper
XMP25 x2  clk  p24 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper on while clk is low
XMN25 x2  clkb n24 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper on while clk is low
XMN24 n24 y2   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper

* Output mux
XMP31 p31 y0   vdd vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d0 leg, sized for clk to q at ss
XMP32 m   clkb p31 vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d0 leg on while clk is high
XMN32 m   clk  n31 vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d0 leg on while clk is high
XMN31 n31 y0   vss vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d0 leg, sized for clk to q at ss
XMP41 p41 y2   vdd vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d1 leg, matches d0 leg
XMP42 m   clk  p41 vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d1 leg on while clk is low
XMN42 m   clkb n41 vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d1 leg on while clk is low
XMN41 n41 y2   vss vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d1 leg, matches d0 leg
XMPQ  q   m    vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ drives the predriver input
XMNQ  q   m    vss vss sg13_lv_nmos w=3u   l=0.13u ng=2 ad=0.57p  as=1.02p  pd=3.76u ps=7.36u  $ drives the predriver input

.ends tx_latch_mux
