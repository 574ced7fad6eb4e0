* ---------------------------------------------------------------------------
* tx_driver.spice    push-pull pad driver
* ---------------------------------------------------------------------------

.subckt tx_driver inp inn pad vdd vss

* Output devices
XMP1 pad inp vdd vdd sg13_lv_pmos w=180u l=0.13u ng=40 ad=34.2p  as=35.55p pd=195.2u ps=204.8u  $ 28.5 ohm at ss, 125 C, 1.14 V
XMN1 pad inn vss vss sg13_lv_nmos w=80u  l=0.13u ng=20 ad=15.2p  as=16.4p  pd=87.6u  ps=96.2u   $ 28.5 ohm at ss, 125 C, 1.14 V

.ends tx_driver
