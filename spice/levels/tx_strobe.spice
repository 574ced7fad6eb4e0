* ---------------------------------------------------------------------------
* tx_strobe.spice    forwarded strobe, true and complement
* ---------------------------------------------------------------------------
* Both lines copy the data pin, so the strobe edges leave the pads with the
* same delay as the data edges. Even slots are tied high on padp and low on
* padn, which sends 1010 and 0101.

.subckt tx_strobe c1t c1c c2t c2c c4t c4c padp padn vdd vss

Xtrue  vdd vss vdd vss vdd vss vdd vss c1t c1c c2t c2c c4t c4c padp vdd vss tx_pin
Xcomp  vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c padn vdd vss tx_pin

.ends tx_strobe
