* ---------------------------------------------------------------------------
* tx_driver.spice    push-pull pad driver with series termination
* ---------------------------------------------------------------------------
* The line is left open at the far pad, so a driver well below the line's
* 49 ohm rings the receive pad past the gate-oxide rating of the slicer's
* input devices at fast. The poly resistors set most of the output
* impedance and vary far less over the corners than the devices do.
* Each device has its own resistor, so the pull-up can trade width for a
* shorter resistor while the pull-down keeps its range.

.subckt tx_driver inp inn pad vdd vss

* Output devices
XMP1 drainp inp vdd vdd sg13_lv_pmos w=198u l=0.13u ng=44 ad=37.62p as=38.97p pd=214.72u ps=224.32u $ 20.5 to 33 ohm over the corners with XRP
XMN1 drainn inn vss vss sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p    pd=131.4u ps=140u    $ 22.6 to 30 ohm over the corners with XRN

* Series termination
* Both resistors are 20 um wide to keep the peak current under the kit's
* 1.2 mA/um.
XRP  drainp pad vss rppd w=20u l=0.7u b=0 m=1   $ shorter, as the narrower pull-up spends more of the 33 ohm at slow
XRN  drainn pad vss rppd w=20u l=1.2u b=0 m=1   $ kept, since a shorter one lowers the pull-down at fast toward the pad-low rating

.ends tx_driver
