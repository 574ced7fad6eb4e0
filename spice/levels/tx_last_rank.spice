* ---------------------------------------------------------------------------
* tx_last_rank.spice    a transmit pin from the last rank of its tree
* ---------------------------------------------------------------------------
* A strobe pin sends fixed words, so every latch of the first two ranks of
* its tree holds, and only the last rank, its clock route, the predriver,
* the driver and the pad are simulated. The bench drives even and odd where
* the second rank's outputs would be, and the first two ranks' clock inputs
* stand in a tx_tree_held load. The lane and the model's pulse run use it.

.subckt tx_last_rank even odd c1t c1c pad vdd vss

XR1t  c1t c1tl Rparasitic R=26.4  $ 300 um route, Metal3 1 um wide, as in tx_serializer
XR1c  c1c c1cl Rparasitic R=26.4  $ 300 um route, Metal3 1 um wide, as in tx_serializer
C1tn  c1t  vss 30f                $ wire load, half of 300 um at 0.2 fF/um
C1tf  c1tl vss 30f                $ wire load, half of 300 um at 0.2 fF/um
C1cn  c1c  vss 30f                $ wire load, half of 300 um at 0.2 fF/um
C1cf  c1cl vss 30f                $ wire load, half of 300 um at 0.2 fF/um

Xlast even odd c1tl c1cl serial vdd vss tx_latch_mux
Xpre  serial gatep gaten vdd vss tx_predriver
Xdrv  gatep gaten pad vdd vss tx_driver
Xesd  pad vdd vss pad_esd

.ends tx_last_rank
