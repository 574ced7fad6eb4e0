* ---------------------------------------------------------------------------
* tx_pin.spice    one transmit pin from word bits to pad
* ---------------------------------------------------------------------------

.subckt tx_pin d0 d1 d2 d3 d4 d5 d6 d7 c1t c1c c2t c2c c4t c4c pad vdd vss

Xtree d0 d1 d2 d3 d4 d5 d6 d7 c1t c1c c2t c2c c4t c4c serial vdd vss tx_serializer
Xpre  serial gatep gaten vdd vss tx_predriver
Xdrv  gatep gaten pad vdd vss tx_driver
Xesd  pad vdd vss pad_esd

.ends tx_pin
