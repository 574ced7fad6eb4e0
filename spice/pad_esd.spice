* ---------------------------------------------------------------------------
* pad_esd.spice    pad metal and ESD diodes
* ---------------------------------------------------------------------------

.subckt pad_esd pad vdd vss

* ESD clamps
* 2 kV HBM to vdd, about 25 fF at 0.6 V reverse
XDVDD  vdd pad vss  diodevdd_2kv
* 2 kV HBM to vss, about 27 fF at 0.6 V reverse
XDVSS  vdd pad vss  diodevss_2kv

* Pad metal
* The kit bondpad model is empty, so the pad metal, its via stack and the
* wiring to the diodes are one estimated capacitance. It is what remains of
* 150 fF at vdd/2 once the diodes are counted.
* 98 fF, 150 fF less 52 fF of diodes at 0.6 V, typical
Cmetal pad vss 98f

.ends pad_esd
