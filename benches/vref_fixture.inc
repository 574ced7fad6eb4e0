* ---------------------------------------------------------------------------
* vref_fixture.inc    rx_vref with its code drive and 16 slicers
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

* ---------------------------------------------------------------------------
* Slicer clocks, data and static controls
* ---------------------------------------------------------------------------
* clk and clkb rise in the middle of alternate bits of a 1100 pattern, so
* every slicer flips its decision each cycle.
VCLK    clks    0       pulse(0 {vdd} 0.25n 40p 40p 460p 1n)
VCLKB   clkbs   0       pulse(0 {vdd} 0.75n 40p 40p 460p 1n)
RCLK    clks    clk     50
RCLKB   clkbs   clkb    50
VDATA   datas   0       pulse(0 {vdd} 0 60p 60p 940p 2n)
RDATA   datas   data    50
VCAL    cal     0       0
VTRIMLO trimlo  0       0
VTRIMHI trimhi  0       {vdd}

* ---------------------------------------------------------------------------
* Sixteen slicers on vref
* ---------------------------------------------------------------------------
* trim code 32, eight slicers on each clock phase as in the byte
XS1     data vref clk  cal trimlo trimlo trimlo trimlo trimlo trimhi out1  vdd vss rx_slicer
XS2     data vref clk  cal trimlo trimlo trimlo trimlo trimlo trimhi out2  vdd vss rx_slicer
XS3     data vref clk  cal trimlo trimlo trimlo trimlo trimlo trimhi out3  vdd vss rx_slicer
XS4     data vref clk  cal trimlo trimlo trimlo trimlo trimlo trimhi out4  vdd vss rx_slicer
XS5     data vref clk  cal trimlo trimlo trimlo trimlo trimlo trimhi out5  vdd vss rx_slicer
XS6     data vref clk  cal trimlo trimlo trimlo trimlo trimlo trimhi out6  vdd vss rx_slicer
XS7     data vref clk  cal trimlo trimlo trimlo trimlo trimlo trimhi out7  vdd vss rx_slicer
XS8     data vref clk  cal trimlo trimlo trimlo trimlo trimlo trimhi out8  vdd vss rx_slicer
XS9     data vref clkb cal trimlo trimlo trimlo trimlo trimlo trimhi out9  vdd vss rx_slicer
XS10    data vref clkb cal trimlo trimlo trimlo trimlo trimlo trimhi out10 vdd vss rx_slicer
XS11    data vref clkb cal trimlo trimlo trimlo trimlo trimlo trimhi out11 vdd vss rx_slicer
XS12    data vref clkb cal trimlo trimlo trimlo trimlo trimlo trimhi out12 vdd vss rx_slicer
XS13    data vref clkb cal trimlo trimlo trimlo trimlo trimlo trimhi out13 vdd vss rx_slicer
XS14    data vref clkb cal trimlo trimlo trimlo trimlo trimlo trimhi out14 vdd vss rx_slicer
XS15    data vref clkb cal trimlo trimlo trimlo trimlo trimlo trimhi out15 vdd vss rx_slicer
XS16    data vref clkb cal trimlo trimlo trimlo trimlo trimlo trimhi out16 vdd vss rx_slicer

* KLU: the sweeps and the step take about a third less time than with
* the default solver, with the same levels to 1 uV.
.option klu
