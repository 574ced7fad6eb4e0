* ---------------------------------------------------------------------------
* tx_clock_buffer.spice    true and complement clocks for ten trees
* ---------------------------------------------------------------------------
* Each clock splits after one inverter. The true side has one more inverter
* and the complement side an always-on transmission gate in its place, so
* both sides see the same delay. Cross-coupled inverters ahead of the final
* stages pull the two phases into step. The final stages drive ten trees,
* each behind its own 300 um route, which is booked in tx_serializer.

.subckt tx_clock_buffer c1 c2 c4 c1t c1c c2t c2c c4t c4c vdd vss

* ---------------------------------------------------------------------------
* c1, 1 GHz
* ---------------------------------------------------------------------------

XMP10 c1a  c1   vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u   $ light load on the 50 ohm source
XMN10 c1a  c1   vss vss sg13_lv_nmos w=1u  l=0.13u ng=2  ad=0.19p  as=0.34p  pd=1.76u  ps=3.36u   $ light load on the 50 ohm source
XMP11 c1bt c1a  vdd vdd sg13_lv_pmos w=5u  l=0.13u ng=2  ad=0.95p  as=1.7p   pd=5.76u  ps=11.36u  $ true side
XMN11 c1bt c1a  vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p  pd=3.26u  ps=6.36u   $ true side
XMP12 c1bc vss  c1a vdd sg13_lv_pmos w=5u  l=0.13u ng=2  ad=0.95p  as=1.7p   pd=5.76u  ps=11.36u  $ pass gate, delay of one inverter
XMN12 c1bc vdd  c1a vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p  pd=3.26u  ps=6.36u   $ pass gate, delay of one inverter
XMP13 c1ct c1bt vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4  ad=3.42p  as=4.77p  pd=19.52u ps=29.12u  $ fanout 4 to the final stage
XMN13 c1ct c1bt vss vss sg13_lv_nmos w=9u  l=0.13u ng=4  ad=1.71p  as=2.385p pd=10.52u ps=15.62u  $ fanout 4 to the final stage
XMP14 c1cc c1bc vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4  ad=3.42p  as=4.77p  pd=19.52u ps=29.12u  $ fanout 4 to the final stage
XMN14 c1cc c1bc vss vss sg13_lv_nmos w=9u  l=0.13u ng=4  ad=1.71p  as=2.385p pd=10.52u ps=15.62u  $ fanout 4 to the final stage
XMP15 c1cc c1ct vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u   $ phase alignment, a quarter of the drive
XMN15 c1cc c1ct vss vss sg13_lv_nmos w=2u  l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u   $ phase alignment, a quarter of the drive
XMP16 c1ct c1cc vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u   $ phase alignment, a quarter of the drive
XMN16 c1ct c1cc vss vss sg13_lv_nmos w=2u  l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u   $ phase alignment, a quarter of the drive
XMP17 c1t  c1ct vdd vdd sg13_lv_pmos w=72u l=0.13u ng=12 ad=13.68p as=15.48p pd=76.56u ps=89.16u  $ 10 latch-muxes and 3 mm of route
XMN17 c1t  c1ct vss vss sg13_lv_nmos w=36u l=0.13u ng=12 ad=6.84p  as=7.74p  pd=40.56u ps=47.16u  $ 10 latch-muxes and 3 mm of route
XMP18 c1c  c1cc vdd vdd sg13_lv_pmos w=72u l=0.13u ng=12 ad=13.68p as=15.48p pd=76.56u ps=89.16u  $ 10 latch-muxes and 3 mm of route
XMN18 c1c  c1cc vss vss sg13_lv_nmos w=36u l=0.13u ng=12 ad=6.84p  as=7.74p  pd=40.56u ps=47.16u  $ 10 latch-muxes and 3 mm of route

* ---------------------------------------------------------------------------
* c2, 0.5 GHz
* ---------------------------------------------------------------------------

XMP20 c2a  c2   vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u   $ same front end as c1
XMN20 c2a  c2   vss vss sg13_lv_nmos w=1u  l=0.13u ng=2  ad=0.19p  as=0.34p  pd=1.76u  ps=3.36u   $ same front end as c1
XMP21 c2bt c2a  vdd vdd sg13_lv_pmos w=5u  l=0.13u ng=2  ad=0.95p  as=1.7p   pd=5.76u  ps=11.36u  $ true side
XMN21 c2bt c2a  vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p  pd=3.26u  ps=6.36u   $ true side
XMP22 c2bc vss  c2a vdd sg13_lv_pmos w=5u  l=0.13u ng=2  ad=0.95p  as=1.7p   pd=5.76u  ps=11.36u  $ pass gate, delay of one inverter
XMN22 c2bc vdd  c2a vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p  pd=3.26u  ps=6.36u   $ pass gate, delay of one inverter
XMP23 c2ct c2bt vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4  ad=3.8p   as=5.3p   pd=21.52u ps=32.12u  $ scaled with the c2 load
XMN23 c2ct c2bt vss vss sg13_lv_nmos w=10u l=0.13u ng=4  ad=1.9p   as=2.65p  pd=11.52u ps=17.12u  $ scaled with the c2 load
XMP24 c2cc c2bc vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4  ad=3.8p   as=5.3p   pd=21.52u ps=32.12u  $ scaled with the c2 load
XMN24 c2cc c2bc vss vss sg13_lv_nmos w=10u l=0.13u ng=4  ad=1.9p   as=2.65p  pd=11.52u ps=17.12u  $ scaled with the c2 load
XMP25 c2cc c2ct vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u   $ phase alignment
XMN25 c2cc c2ct vss vss sg13_lv_nmos w=2u  l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u   $ phase alignment
XMP26 c2ct c2cc vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u   $ phase alignment
XMN26 c2ct c2cc vss vss sg13_lv_nmos w=2u  l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u   $ phase alignment
XMP27 c2t  c2ct vdd vdd sg13_lv_pmos w=80u l=0.13u ng=12 ad=15.2p  as=17.2p  pd=84.56u ps=98.49u  $ 20 latch-muxes and 3 mm of route
XMN27 c2t  c2ct vss vss sg13_lv_nmos w=40u l=0.13u ng=12 ad=7.6p   as=8.6p   pd=44.56u ps=51.83u  $ 20 latch-muxes and 3 mm of route
XMP28 c2c  c2cc vdd vdd sg13_lv_pmos w=80u l=0.13u ng=12 ad=15.2p  as=17.2p  pd=84.56u ps=98.49u  $ 20 latch-muxes and 3 mm of route
XMN28 c2c  c2cc vss vss sg13_lv_nmos w=40u l=0.13u ng=12 ad=7.6p   as=8.6p   pd=44.56u ps=51.83u  $ 20 latch-muxes and 3 mm of route

* ---------------------------------------------------------------------------
* c4, 0.25 GHz
* ---------------------------------------------------------------------------

XMP40 c4a  c4   vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u   $ same front end as c1
XMN40 c4a  c4   vss vss sg13_lv_nmos w=1u  l=0.13u ng=2  ad=0.19p  as=0.34p  pd=1.76u  ps=3.36u   $ same front end as c1
XMP41 c4bt c4a  vdd vdd sg13_lv_pmos w=5u  l=0.13u ng=2  ad=0.95p  as=1.7p   pd=5.76u  ps=11.36u  $ true side
XMN41 c4bt c4a  vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p  pd=3.26u  ps=6.36u   $ true side
XMP42 c4bc vss  c4a vdd sg13_lv_pmos w=5u  l=0.13u ng=2  ad=0.95p  as=1.7p   pd=5.76u  ps=11.36u  $ pass gate, delay of one inverter
XMN42 c4bc vdd  c4a vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p  pd=3.26u  ps=6.36u   $ pass gate, delay of one inverter
XMP43 c4ct c4bt vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4  ad=4.56p  as=6.36p  pd=25.52u ps=38.12u  $ scaled with the c4 load
XMN43 c4ct c4bt vss vss sg13_lv_nmos w=12u l=0.13u ng=4  ad=2.28p  as=3.18p  pd=13.52u ps=20.12u  $ scaled with the c4 load
XMP44 c4cc c4bc vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4  ad=4.56p  as=6.36p  pd=25.52u ps=38.12u  $ scaled with the c4 load
XMN44 c4cc c4bc vss vss sg13_lv_nmos w=12u l=0.13u ng=4  ad=2.28p  as=3.18p  pd=13.52u ps=20.12u  $ scaled with the c4 load
XMP45 c4cc c4ct vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u   $ phase alignment
XMN45 c4cc c4ct vss vss sg13_lv_nmos w=2u  l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u   $ phase alignment
XMP46 c4ct c4cc vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u   $ phase alignment
XMN46 c4ct c4cc vss vss sg13_lv_nmos w=2u  l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u   $ phase alignment
XMP47 c4t  c4ct vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u  $ 40 latch-muxes and 3 mm of route
XMN47 c4t  c4ct vss vss sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p  as=10.02p pd=54.08u ps=60.68u  $ 40 latch-muxes and 3 mm of route
XMP48 c4c  c4cc vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u  $ 40 latch-muxes and 3 mm of route
XMN48 c4c  c4cc vss vss sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p  as=10.02p pd=54.08u ps=60.68u  $ 40 latch-muxes and 3 mm of route

.ends tx_clock_buffer
