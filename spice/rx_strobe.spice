* ---------------------------------------------------------------------------
* rx_strobe.spice    strobe amplifier, bias and 64-step delay line
* ---------------------------------------------------------------------------

.subckt rx_strobe inp inn park code0 code1 code2 code3 code4 code5 iref out vdd vss

* -------------------------------------------------------------------------
* Bias
* -------------------------------------------------------------------------
* The bench current sinks through XMNREF, and every n source mirrors it.
XMNREF  iref  iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.5u, reference diode, 50 uA
XMNPB   vbp   iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=2  $ 2u/0.5u x2, 100 uA into the p diode
XMPPB   vbp   vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=2  $ 4u/0.5u x2, p reference diode

* -------------------------------------------------------------------------
* Park
* -------------------------------------------------------------------------
XMPPK   parkb park  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, park inverter
XMNPK   parkb park  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.13u, park inverter

* -------------------------------------------------------------------------
* Strobe amplifier
* -------------------------------------------------------------------------
* Complementary pairs share one output, so each edge has one direct and one
* mirrored path and the duty cycle holds over the corners.
* n pair
XMNT    tn    iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA tail
XMNE    tne   parkb tn    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, tail off in park
XMN1    dp    inp   tne   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, input, full swing
XMN2    amp   inn   tne   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, input, full swing
XMP3    dp    dp    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, mirror diode
XMP4    amp   dp    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, mirror output

* p pair
XMPT    tp    vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA tail
XMPE    tpe   park  tp    vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=1  $ 4u/0.13u, tail off in park
XMP1    dn    inp   tpe   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=1  $ 4u/0.13u, input, full swing
XMP2    amp   inn   tpe   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=1  $ 4u/0.13u, input, full swing
XMN3    dn    dn    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, mirror diode
XMN4    amp   dn    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, mirror output

* output hold and squaring
* XMPA1 is narrow on purpose. It sets the squaring threshold that centres the
* duty cycle, and the delay line amplifies any error left here.
XMNH    amp   park  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.13u, static low in park
XMNA1   ampb  amp   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.13u, squaring
XMPA1   ampb  amp   vdd   vdd  sg13_lv_pmos w=0.85u l=0.13u ng=1 ad=0.289p  as=0.289p  pd=2.38u  ps=2.38u  m=1  $ 0.85u/0.13u, squaring, duty centre
XMNA2   n0    ampb  vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives the line
XMPA2   n0    ampb  vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives the line

* -------------------------------------------------------------------------
* Code drivers
* -------------------------------------------------------------------------
* Each bit drives its load sources (cb low, ct high when set). Driver width
* follows the bit weight to hold the ripple from the loads equal per unit.

* bit 0
XMNCB0  cb0   code0 vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, code inverter
XMPCB0  cb0   code0 vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, code inverter
XMNCT0  ct0   cb0   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, code buffer
XMPCT0  ct0   cb0   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, code buffer

* bit 1
XMNCB1  cb1   code1 vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=2  $ 1u/0.13u x2, code inverter
XMPCB1  cb1   code1 vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=2  $ 2u/0.13u x2, code inverter
XMNCT1  ct1   cb1   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=2  $ 1u/0.13u x2, code buffer
XMPCT1  ct1   cb1   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=2  $ 2u/0.13u x2, code buffer

* bit 2
XMNCB2  cb2   code2 vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=4  $ 1u/0.13u x4, code inverter
XMPCB2  cb2   code2 vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.13u x4, code inverter
XMNCT2  ct2   cb2   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=4  $ 1u/0.13u x4, code buffer
XMPCT2  ct2   cb2   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.13u x4, code buffer

* bit 3
XMNCB3  cb3   code3 vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=8  $ 1u/0.13u x8, code inverter
XMPCB3  cb3   code3 vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=8  $ 2u/0.13u x8, code inverter
XMNCT3  ct3   cb3   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=8  $ 1u/0.13u x8, code buffer
XMPCT3  ct3   cb3   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=8  $ 2u/0.13u x8, code buffer

* bit 4
XMNCB4  cb4   code4 vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=16 $ 1u/0.13u x16, code inverter
XMPCB4  cb4   code4 vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=16 $ 2u/0.13u x16, code inverter
XMNCT4  ct4   cb4   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=16 $ 1u/0.13u x16, code buffer
XMPCT4  ct4   cb4   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=16 $ 2u/0.13u x16, code buffer

* bit 5
XMNCB5  cb5   code5 vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=32 $ 1u/0.13u x32, code inverter
XMPCB5  cb5   code5 vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=32 $ 2u/0.13u x32, code inverter
XMNCT5  ct5   cb5   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=32 $ 1u/0.13u x32, code buffer
XMPCT5  ct5   cb5   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=32 $ 2u/0.13u x32, code buffer

* -------------------------------------------------------------------------
* Delay line
* -------------------------------------------------------------------------
* Sixteen inverting cells. Each starved inverter (s node) ramps at 200 uA into
* its switched loads and is squared by two inverters, so every starved stage
* sees a sharp input. The cell count is even, so rise and fall errors cancel
* in pairs. XMNB and XMPB bypass the sources once r has switched, which pulls
* the s node to the rail before the next edge and cuts the width memory.
* A load unit is one n and one p gate on the s node. The n gate is active when
* cb is low, the p gate when ct is high. Unit count per bit is 2^(b+1), shared
* evenly between odd and even cells: bit 0 on cells 1-2, bit 1 on 3-6, bit 2
* on 7-14, bits 3-5 on every cell with 1, 2 and 4 units.

* cell 1
XMPS1   ps1   vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB1   ps1   r1    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI1   s1    n0    ps1   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI1   s1    n0    ns1   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB1   ns1   r1    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS1   ns1   iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN1_0  cb0   s1    cb0   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 0 load
XCP1_0  ct0   s1    ct0   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 0 load
XCN1_3  cb3   s1    cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP1_3  ct3   s1    ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN1_4  cb4   s1    cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP1_4  ct4   s1    ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN1_5  cb5   s1    cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP1_5  ct5   s1    ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR1   r1    s1    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR1   r1    s1    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ1   n1    r1    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ1   n1    r1    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 2
XMPS2   ps2   vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB2   ps2   r2    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI2   s2    n1    ps2   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI2   s2    n1    ns2   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB2   ns2   r2    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS2   ns2   iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN2_0  cb0   s2    cb0   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 0 load
XCP2_0  ct0   s2    ct0   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 0 load
XCN2_3  cb3   s2    cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP2_3  ct3   s2    ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN2_4  cb4   s2    cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP2_4  ct4   s2    ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN2_5  cb5   s2    cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP2_5  ct5   s2    ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR2   r2    s2    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR2   r2    s2    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ2   n2    r2    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ2   n2    r2    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 3
XMPS3   ps3   vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB3   ps3   r3    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI3   s3    n2    ps3   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI3   s3    n2    ns3   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB3   ns3   r3    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS3   ns3   iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN3_1  cb1   s3    cb1   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 1 load
XCP3_1  ct1   s3    ct1   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 1 load
XCN3_3  cb3   s3    cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP3_3  ct3   s3    ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN3_4  cb4   s3    cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP3_4  ct4   s3    ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN3_5  cb5   s3    cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP3_5  ct5   s3    ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR3   r3    s3    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR3   r3    s3    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ3   n3    r3    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ3   n3    r3    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 4
XMPS4   ps4   vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB4   ps4   r4    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI4   s4    n3    ps4   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI4   s4    n3    ns4   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB4   ns4   r4    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS4   ns4   iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN4_1  cb1   s4    cb1   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 1 load
XCP4_1  ct1   s4    ct1   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 1 load
XCN4_3  cb3   s4    cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP4_3  ct3   s4    ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN4_4  cb4   s4    cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP4_4  ct4   s4    ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN4_5  cb5   s4    cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP4_5  ct5   s4    ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR4   r4    s4    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR4   r4    s4    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ4   n4    r4    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ4   n4    r4    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 5
XMPS5   ps5   vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB5   ps5   r5    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI5   s5    n4    ps5   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI5   s5    n4    ns5   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB5   ns5   r5    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS5   ns5   iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN5_1  cb1   s5    cb1   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 1 load
XCP5_1  ct1   s5    ct1   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 1 load
XCN5_3  cb3   s5    cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP5_3  ct3   s5    ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN5_4  cb4   s5    cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP5_4  ct4   s5    ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN5_5  cb5   s5    cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP5_5  ct5   s5    ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR5   r5    s5    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR5   r5    s5    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ5   n5    r5    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ5   n5    r5    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 6
XMPS6   ps6   vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB6   ps6   r6    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI6   s6    n5    ps6   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI6   s6    n5    ns6   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB6   ns6   r6    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS6   ns6   iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN6_1  cb1   s6    cb1   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 1 load
XCP6_1  ct1   s6    ct1   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 1 load
XCN6_3  cb3   s6    cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP6_3  ct3   s6    ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN6_4  cb4   s6    cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP6_4  ct4   s6    ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN6_5  cb5   s6    cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP6_5  ct5   s6    ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR6   r6    s6    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR6   r6    s6    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ6   n6    r6    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ6   n6    r6    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 7
XMPS7   ps7   vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB7   ps7   r7    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI7   s7    n6    ps7   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI7   s7    n6    ns7   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB7   ns7   r7    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS7   ns7   iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN7_2  cb2   s7    cb2   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCP7_2  ct2   s7    ct2   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCN7_3  cb3   s7    cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP7_3  ct3   s7    ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN7_4  cb4   s7    cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP7_4  ct4   s7    ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN7_5  cb5   s7    cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP7_5  ct5   s7    ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR7   r7    s7    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR7   r7    s7    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ7   n7    r7    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ7   n7    r7    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 8
XMPS8   ps8   vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB8   ps8   r8    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI8   s8    n7    ps8   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI8   s8    n7    ns8   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB8   ns8   r8    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS8   ns8   iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN8_2  cb2   s8    cb2   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCP8_2  ct2   s8    ct2   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCN8_3  cb3   s8    cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP8_3  ct3   s8    ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN8_4  cb4   s8    cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP8_4  ct4   s8    ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN8_5  cb5   s8    cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP8_5  ct5   s8    ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR8   r8    s8    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR8   r8    s8    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ8   n8    r8    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ8   n8    r8    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 9
XMPS9   ps9   vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB9   ps9   r9    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI9   s9    n8    ps9   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI9   s9    n8    ns9   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB9   ns9   r9    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS9   ns9   iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN9_2  cb2   s9    cb2   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCP9_2  ct2   s9    ct2   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCN9_3  cb3   s9    cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP9_3  ct3   s9    ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN9_4  cb4   s9    cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP9_4  ct4   s9    ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN9_5  cb5   s9    cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP9_5  ct5   s9    ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR9   r9    s9    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR9   r9    s9    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ9   n9    r9    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ9   n9    r9    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 10
XMPS10  ps10  vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB10  ps10  r10   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI10  s10   n9    ps10  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI10  s10   n9    ns10  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB10  ns10  r10   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS10  ns10  iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN10_2 cb2   s10   cb2   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCP10_2 ct2   s10   ct2   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCN10_3 cb3   s10   cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP10_3 ct3   s10   ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN10_4 cb4   s10   cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP10_4 ct4   s10   ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN10_5 cb5   s10   cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP10_5 ct5   s10   ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR10  r10   s10   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR10  r10   s10   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ10  n10   r10   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ10  n10   r10   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 11
XMPS11  ps11  vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB11  ps11  r11   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI11  s11   n10   ps11  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI11  s11   n10   ns11  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB11  ns11  r11   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS11  ns11  iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN11_2 cb2   s11   cb2   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCP11_2 ct2   s11   ct2   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCN11_3 cb3   s11   cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP11_3 ct3   s11   ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN11_4 cb4   s11   cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP11_4 ct4   s11   ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN11_5 cb5   s11   cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP11_5 ct5   s11   ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR11  r11   s11   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR11  r11   s11   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ11  n11   r11   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ11  n11   r11   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 12
XMPS12  ps12  vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB12  ps12  r12   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI12  s12   n11   ps12  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI12  s12   n11   ns12  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB12  ns12  r12   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS12  ns12  iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN12_2 cb2   s12   cb2   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCP12_2 ct2   s12   ct2   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCN12_3 cb3   s12   cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP12_3 ct3   s12   ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN12_4 cb4   s12   cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP12_4 ct4   s12   ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN12_5 cb5   s12   cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP12_5 ct5   s12   ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR12  r12   s12   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR12  r12   s12   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ12  n12   r12   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ12  n12   r12   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 13
XMPS13  ps13  vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB13  ps13  r13   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI13  s13   n12   ps13  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI13  s13   n12   ns13  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB13  ns13  r13   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS13  ns13  iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN13_2 cb2   s13   cb2   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCP13_2 ct2   s13   ct2   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCN13_3 cb3   s13   cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP13_3 ct3   s13   ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN13_4 cb4   s13   cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP13_4 ct4   s13   ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN13_5 cb5   s13   cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP13_5 ct5   s13   ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR13  r13   s13   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR13  r13   s13   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ13  n13   r13   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ13  n13   r13   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 14
XMPS14  ps14  vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB14  ps14  r14   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI14  s14   n13   ps14  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI14  s14   n13   ns14  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB14  ns14  r14   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS14  ns14  iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN14_2 cb2   s14   cb2   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCP14_2 ct2   s14   ct2   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 2 load
XCN14_3 cb3   s14   cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP14_3 ct3   s14   ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN14_4 cb4   s14   cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP14_4 ct4   s14   ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN14_5 cb5   s14   cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP14_5 ct5   s14   ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR14  r14   s14   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR14  r14   s14   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ14  n14   r14   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ14  n14   r14   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 15
XMPS15  ps15  vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB15  ps15  r15   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI15  s15   n14   ps15  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI15  s15   n14   ns15  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB15  ns15  r15   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS15  ns15  iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN15_3 cb3   s15   cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP15_3 ct3   s15   ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN15_4 cb4   s15   cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP15_4 ct4   s15   ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN15_5 cb5   s15   cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP15_5 ct5   s15   ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR15  r15   s15   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR15  r15   s15   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ15  n15   r15   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ15  n15   r15   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* cell 16
XMPS16  ps16  vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u  m=4  $ 4u/0.5u x4, 200 uA source
XMPB16  ps16  r16   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, bypass after switching
XMPI16  s16   n15   ps16  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, starved inverter
XMNI16  s16   n15   ns16  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, starved inverter
XMNB16  ns16  r16   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, bypass after switching
XMNS16  ns16  iref  vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=4  $ 2u/0.5u x4, 200 uA source
XCN16_3 cb3   s16   cb3   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCP16_3 ct3   s16   ct3   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=1  $ 0.5u/0.3u, bit 3 load
XCN16_4 cb4   s16   cb4   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCP16_4 ct4   s16   ct4   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=2  $ 0.5u/0.3u x2, bit 4 load
XCN16_5 cb5   s16   cb5   vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XCP16_5 ct5   s16   ct5   vdd  sg13_lv_pmos w=0.5u  l=0.3u  ng=1 ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  m=4  $ 0.5u/0.3u x4, bit 5 load
XMNR16  r16   s16   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, squaring
XMPR16  r16   s16   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, squaring
XMNQ16  n16   r16   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, drives next cell
XMPQ16  n16   r16   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, drives next cell

* -------------------------------------------------------------------------
* Output buffer
* -------------------------------------------------------------------------
XMNO1   o1    n16   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  m=1  $ 1u/0.13u, taper
XMPO1   o1    n16   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  m=1  $ 2u/0.13u, taper
XMNO2   out   o1    vss   vss  sg13_lv_nmos w=3u    l=0.13u ng=1 ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  m=1  $ 3u/0.13u, drives the clock buffer
XMPO2   out   o1    vdd   vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04p   as=2.04p   pd=12.7u  ps=12.7u  m=1  $ 6u/0.13u, drives the clock buffer

.ends rx_strobe
