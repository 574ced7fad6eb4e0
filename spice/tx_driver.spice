* ---------------------------------------------------------------------------
* tx_driver.spice    push-pull pad driver with series termination
* ---------------------------------------------------------------------------
* The line is left open at the far pad, so a driver well below the line's
* 49 ohm rings the receive pad past the gate-oxide rating of the slicer's
* input devices at fast. The poly resistor sets most of the output
* impedance and varies far less over the corners than the devices do.

.subckt tx_driver inp inn pad vdd vss

* Output devices
XMP1 drain inp vdd vdd sg13_lv_pmos w=270u l=0.13u ng=60 ad=51.3p as=52.65p pd=292.8u ps=302.4u $ 19 ohm at ss, 125 C, 1.14 V
XMN1 drain inn vss vss sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p    pd=131.4u ps=140u   $ 19 ohm at ss, 125 C, 1.14 V

* Series termination
XRS  drain pad vss rppd w=20u l=1.2u b=0 m=1   $ about 19 ohm, 30 to 33 ohm with the devices at slow; 20 um keeps the peak current under the kit's 1.2 mA/um

.ends tx_driver
