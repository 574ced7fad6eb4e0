* ---------------------------------------------------------------------------
* tx_tree_load.spice    clock inputs of a serializer tree, as a load
* ---------------------------------------------------------------------------
* The clock-input devices of the seven latch-muxes of one tx_serializer,
* copied from tx_latch_mux with their sizes and junctions, behind the
* tree's own clock routes. The tree's data inputs are tied alternately low
* and high (d0 low), so every latch holds and only the last rank's mux node
* switches. A device whose source or drain sits on a held node is tied to
* the rail that node holds.
*
* A tree is two subcircuits: tx_tree_held, its first two ranks on c4 and c2,
* and tx_tree_last, its last rank on c1. The lane places the seven other
* trees as one instance of each with m = 7, and the strobe trees, whose last
* ranks it simulates in full, add two to the held ranks (m = 9).
*
* Route resistors are plain R with the temperature coefficient of the kit's
* Rparasitic, because ngspice 45 does not pass an instance's m into the
* Rparasitic subcircuit.

.subckt tx_tree_held c2t c2c c4t c4c vdd vss

* ---------------------------------------------------------------------------
* Clock route
* ---------------------------------------------------------------------------
* 300 um of 1 um Metal3 from the clock buffer, as in tx_serializer (c2 and c4).

R2t  c2t c2tl 26.4  tc1=3.53e-3   $ 300 um route, Metal3 1 um wide
R2c  c2c c2cl 26.4  tc1=3.53e-3   $ 300 um route, Metal3 1 um wide
R4t  c4t c4tl 26.4  tc1=3.53e-3   $ 300 um route, Metal3 1 um wide
R4c  c4c c4cl 26.4  tc1=3.53e-3   $ 300 um route, Metal3 1 um wide
C2tn c2t  vss 30f                 $ wire load, half of 300 um at 0.2 fF/um
C2tf c2tl vss 30f                 $ wire load, half of 300 um at 0.2 fF/um
C2cn c2c  vss 30f                 $ wire load, half of 300 um at 0.2 fF/um
C2cf c2cl vss 30f                 $ wire load, half of 300 um at 0.2 fF/um
C4tn c4t  vss 30f                 $ wire load, half of 300 um at 0.2 fF/um
C4tf c4tl vss 30f                 $ wire load, half of 300 um at 0.2 fF/um
C4cn c4c  vss 30f                 $ wire load, half of 300 um at 0.2 fF/um
C4cf c4cl vss 30f                 $ wire load, half of 300 um at 0.2 fF/um

* ---------------------------------------------------------------------------
* Latch-mux clock inputs
* ---------------------------------------------------------------------------
* first rank on c4 inverted, d0 d4 and d2 d6 low, d1 d5 and d3 d7 high
XM04P2     vdd  c4cl  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d0 latch input, data low, nodes high
XM04N2     vdd  c4tl  vdd  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d0 latch input, data low, nodes high
XM04P5     vdd  c4tl  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data low, nodes high
XM04N5     vdd  c4cl  vdd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data low, nodes high
XM04P12    vdd  c4cl  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 master input, data low, nodes high
XM04N12    vdd  c4tl  vdd  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 master input, data low, nodes high
XM04P15    vdd  c4tl  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data low, nodes high
XM04N15    vdd  c4cl  vdd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data low, nodes high
XM04P22    vdd  c4tl  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 slave input, data low, nodes high
XM04N22    vdd  c4cl  vdd  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 slave input, data low, nodes high
XM04P25    vdd  c4cl  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data low, nodes high
XM04N25    vdd  c4tl  vdd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data low, nodes high
XM04P32    vdd  c4tl  vdd  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d0 output leg, data low, nodes high
XM04N32    vdd  c4cl  vdd  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d0 output leg, data low, nodes high
XM04P42    vdd  c4cl  vdd  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d1 output leg, data low, nodes high
XM04N42    vdd  c4tl  vdd  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d1 output leg, data low, nodes high
XM15P2     vss  c4cl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d0 latch input, data high, nodes low
XM15N2     vss  c4tl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d0 latch input, data high, nodes low
XM15P5     vss  c4tl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data high, nodes low
XM15N5     vss  c4cl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data high, nodes low
XM15P12    vss  c4cl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 master input, data high, nodes low
XM15N12    vss  c4tl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 master input, data high, nodes low
XM15P15    vss  c4tl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data high, nodes low
XM15N15    vss  c4cl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data high, nodes low
XM15P22    vss  c4tl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 slave input, data high, nodes low
XM15N22    vss  c4cl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 slave input, data high, nodes low
XM15P25    vss  c4cl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data high, nodes low
XM15N25    vss  c4tl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data high, nodes low
XM15P32    vss  c4tl  vss  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d0 output leg, data high, nodes low
XM15N32    vss  c4cl  vss  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d0 output leg, data high, nodes low
XM15P42    vss  c4cl  vss  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d1 output leg, data high, nodes low
XM15N42    vss  c4tl  vss  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d1 output leg, data high, nodes low
XM26P2     vdd  c4cl  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d0 latch input, data low, nodes high
XM26N2     vdd  c4tl  vdd  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d0 latch input, data low, nodes high
XM26P5     vdd  c4tl  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data low, nodes high
XM26N5     vdd  c4cl  vdd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data low, nodes high
XM26P12    vdd  c4cl  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 master input, data low, nodes high
XM26N12    vdd  c4tl  vdd  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 master input, data low, nodes high
XM26P15    vdd  c4tl  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data low, nodes high
XM26N15    vdd  c4cl  vdd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data low, nodes high
XM26P22    vdd  c4tl  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 slave input, data low, nodes high
XM26N22    vdd  c4cl  vdd  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 slave input, data low, nodes high
XM26P25    vdd  c4cl  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data low, nodes high
XM26N25    vdd  c4tl  vdd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data low, nodes high
XM26P32    vdd  c4tl  vdd  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d0 output leg, data low, nodes high
XM26N32    vdd  c4cl  vdd  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d0 output leg, data low, nodes high
XM26P42    vdd  c4cl  vdd  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d1 output leg, data low, nodes high
XM26N42    vdd  c4tl  vdd  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d1 output leg, data low, nodes high
XM37P2     vss  c4cl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d0 latch input, data high, nodes low
XM37N2     vss  c4tl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d0 latch input, data high, nodes low
XM37P5     vss  c4tl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data high, nodes low
XM37N5     vss  c4cl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data high, nodes low
XM37P12    vss  c4cl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 master input, data high, nodes low
XM37N12    vss  c4tl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 master input, data high, nodes low
XM37P15    vss  c4tl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data high, nodes low
XM37N15    vss  c4cl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data high, nodes low
XM37P22    vss  c4tl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 slave input, data high, nodes low
XM37N22    vss  c4cl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 slave input, data high, nodes low
XM37P25    vss  c4cl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data high, nodes low
XM37N25    vss  c4tl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data high, nodes low
XM37P32    vss  c4tl  vss  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d0 output leg, data high, nodes low
XM37N32    vss  c4cl  vss  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d0 output leg, data high, nodes low
XM37P42    vss  c4cl  vss  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d1 output leg, data high, nodes low
XM37N42    vss  c4tl  vss  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d1 output leg, data high, nodes low

* second rank on c2
XEVENP2    vdd  c2tl  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d0 latch input, data low, nodes high
XEVENN2    vdd  c2cl  vdd  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d0 latch input, data low, nodes high
XEVENP5    vdd  c2cl  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data low, nodes high
XEVENN5    vdd  c2tl  vdd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data low, nodes high
XEVENP12   vdd  c2tl  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 master input, data low, nodes high
XEVENN12   vdd  c2cl  vdd  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 master input, data low, nodes high
XEVENP15   vdd  c2cl  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data low, nodes high
XEVENN15   vdd  c2tl  vdd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data low, nodes high
XEVENP22   vdd  c2cl  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 slave input, data low, nodes high
XEVENN22   vdd  c2tl  vdd  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 slave input, data low, nodes high
XEVENP25   vdd  c2tl  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data low, nodes high
XEVENN25   vdd  c2cl  vdd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data low, nodes high
XEVENP32   vdd  c2cl  vdd  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d0 output leg, data low, nodes high
XEVENN32   vdd  c2tl  vdd  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d0 output leg, data low, nodes high
XEVENP42   vdd  c2tl  vdd  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d1 output leg, data low, nodes high
XEVENN42   vdd  c2cl  vdd  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d1 output leg, data low, nodes high
XODDP2     vss  c2tl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d0 latch input, data high, nodes low
XODDN2     vss  c2cl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d0 latch input, data high, nodes low
XODDP5     vss  c2cl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data high, nodes low
XODDN5     vss  c2tl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, data high, nodes low
XODDP12    vss  c2tl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 master input, data high, nodes low
XODDN12    vss  c2cl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 master input, data high, nodes low
XODDP15    vss  c2cl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data high, nodes low
XODDN15    vss  c2tl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, data high, nodes low
XODDP22    vss  c2cl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 slave input, data high, nodes low
XODDN22    vss  c2tl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 slave input, data high, nodes low
XODDP25    vss  c2tl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data high, nodes low
XODDN25    vss  c2cl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, data high, nodes low
XODDP32    vss  c2cl  vss  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d0 output leg, data high, nodes low
XODDN32    vss  c2tl  vss  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d0 output leg, data high, nodes low
XODDP42    vss  c2tl  vss  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d1 output leg, data high, nodes low
XODDN42    vss  c2cl  vss  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d1 output leg, data high, nodes low
.ends tx_tree_held

.subckt tx_tree_last c1t c1c vdd vss

* ---------------------------------------------------------------------------
* Clock route
* ---------------------------------------------------------------------------
* 300 um of 1 um Metal3 from the clock buffer, as in tx_serializer (c1).

R1t  c1t c1tl 26.4  tc1=3.53e-3   $ 300 um route, Metal3 1 um wide
R1c  c1c c1cl 26.4  tc1=3.53e-3   $ 300 um route, Metal3 1 um wide
C1tn c1t  vss 30f                 $ wire load, half of 300 um at 0.2 fF/um
C1tf c1tl vss 30f                 $ wire load, half of 300 um at 0.2 fF/um
C1cn c1c  vss 30f                 $ wire load, half of 300 um at 0.2 fF/um
C1cf c1cl vss 30f                 $ wire load, half of 300 um at 0.2 fF/um

* ---------------------------------------------------------------------------
* Latch-mux clock inputs
* ---------------------------------------------------------------------------
* last rank on c1, even low and odd high, so only mux switches
XLASTP2    vdd  c1tl  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d0 latch input, even low, nodes high
XLASTN2    vdd  c1cl  vdd  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d0 latch input, even low, nodes high
XLASTP5    vdd  c1cl  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, even low, nodes high
XLASTN5    vdd  c1tl  vdd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d0 latch keeper, even low, nodes high
XLASTP12   vss  c1tl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 master input, odd high, nodes low
XLASTN12   vss  c1cl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 master input, odd high, nodes low
XLASTP15   vss  c1cl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, odd high, nodes low
XLASTN15   vss  c1tl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 master keeper, odd high, nodes low
XLASTP22   vss  c1cl  vss  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ d1 slave input, odd high, nodes low
XLASTN22   vss  c1tl  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ d1 slave input, odd high, nodes low
XLASTP25   vss  c1tl  vss  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, odd high, nodes low
XLASTN25   vss  c1cl  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ d1 slave keeper, odd high, nodes low
XLASTP32   mux  c1cl  vdd  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d0 output leg, drives mux high, its data device on
XLASTN32   mux  c1tl  mux  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d0 output leg, its data device off, source follows mux
XLASTP42   mux  c1tl  mux  vdd sg13_lv_pmos w=12u  l=0.13u ng=4 ad=2.28p  as=3.18p  pd=13.52u ps=20.12u $ d1 output leg, its data device off, source follows mux
XLASTN42   mux  c1cl  vss  vss sg13_lv_nmos w=6u   l=0.13u ng=2 ad=1.14p  as=2.04p  pd=6.76u ps=13.36u $ d1 output leg, drives mux low, its data device on

CMUX mux vss 12f                $ output inverter gates left out, 9 um
.ends tx_tree_last
