* ---------------------------------------------------------------------------
* tx_predriver.spice    tapered gate drive for the pad driver
* ---------------------------------------------------------------------------
* Each branch turns its driver device off faster than it turns it on, which
* keeps the crowbar current of the driver small. Three inversions in each
* branch make the pad follow in.

.subckt tx_predriver in outp outn vdd vss

* Shared first stage
XMP1 a    in vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u   $ light load on the last latch-mux
XMN1 a    in vss vss sg13_lv_nmos w=2u  l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u  ps=5.36u   $ light load on the last latch-mux

* PMOS gate branch
XMP2 bp   a  vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u  $ fanout 3
XMN2 bp   a  vss vss sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u  ps=14.12u  $ strong fall, fast driver turn-off
XMP3 outp bp vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p  as=9.1p  pd=43.04u ps=53.64u  $ strong rise, fast driver turn-off
XMN3 outp bp vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ slower turn-on of the pull-up

* NMOS gate branch
XMP4 bn   a  vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u  $ strong rise, fast driver turn-off
XMN4 bn   a  vss vss sg13_lv_nmos w=4u  l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u   $ fanout 3
XMP5 outn bn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ slower turn-on of the pull-down
XMN5 outn bn vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ strong fall, fast driver turn-off

.ends tx_predriver
