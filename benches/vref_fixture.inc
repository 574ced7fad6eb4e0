* ---------------------------------------------------------------------------
* vref_fixture.inc    rx_vref with its code drive
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VDD     vdd     0       {vdd}
VSS     vss     0       0

* ---------------------------------------------------------------------------
* Code sources
* ---------------------------------------------------------------------------
* codeval carries the code for the dc sweeps. step takes every bit from 0
* to 1 at 2 ns, the full-scale step of the transient.
VCODEVAL codeval 0      0
VSTEP   step    0       dc 0 pwl(0 0 2n 0 2.04n 1)
BCODE0  cds0    0       v = {vdd} * max(floor(v(codeval) + 0.25) - 2 * floor((v(codeval) + 0.25) / 2), v(step))
BCODE1  cds1    0       v = {vdd} * max(floor((v(codeval) + 0.25) / 2) - 2 * floor((v(codeval) + 0.25) / 4), v(step))
BCODE2  cds2    0       v = {vdd} * max(floor((v(codeval) + 0.25) / 4) - 2 * floor((v(codeval) + 0.25) / 8), v(step))
BCODE3  cds3    0       v = {vdd} * max(floor((v(codeval) + 0.25) / 8) - 2 * floor((v(codeval) + 0.25) / 16), v(step))
BCODE4  cds4    0       v = {vdd} * max(floor((v(codeval) + 0.25) / 16) - 2 * floor((v(codeval) + 0.25) / 32), v(step))
BCODE5  cds5    0       v = {vdd} * max(floor((v(codeval) + 0.25) / 32) - 2 * floor((v(codeval) + 0.25) / 64), v(step))
RCODE0  cds0    code0   100
RCODE1  cds1    code1   100
RCODE2  cds2    code2   100
RCODE3  cds3    code3   100
RCODE4  cds4    code4   100
RCODE5  cds5    code5   100

* output resistance probe, set to 10 uA for the second sweep
ITEST   vref    0       dc 0

XVREF   code0 code1 code2 code3 code4 code5 vref vdd vss rx_vref

* KLU: the sweeps and the step take about a third less time than with
* the default solver, with the same levels to 1 uV.
.option klu
