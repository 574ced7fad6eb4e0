* ---------------------------------------------------------------------------
* vref_slicers.inc    the 16 clocked slicers that load vref in the byte
* ---------------------------------------------------------------------------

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
VPARK   park    0       0
VTRIMLO trimlo  0       0
VTRIMHI trimhi  0       {vdd}

* ---------------------------------------------------------------------------
* Sixteen slicers on vref
* ---------------------------------------------------------------------------
* trim code 32, eight slicers on each clock phase as in the byte
XS1     data vref clk  cal park trimlo trimlo trimlo trimlo trimlo trimhi out1  vdd vss rx_slicer
XS2     data vref clk  cal park trimlo trimlo trimlo trimlo trimlo trimhi out2  vdd vss rx_slicer
XS3     data vref clk  cal park trimlo trimlo trimlo trimlo trimlo trimhi out3  vdd vss rx_slicer
XS4     data vref clk  cal park trimlo trimlo trimlo trimlo trimlo trimhi out4  vdd vss rx_slicer
XS5     data vref clk  cal park trimlo trimlo trimlo trimlo trimlo trimhi out5  vdd vss rx_slicer
XS6     data vref clk  cal park trimlo trimlo trimlo trimlo trimlo trimhi out6  vdd vss rx_slicer
XS7     data vref clk  cal park trimlo trimlo trimlo trimlo trimlo trimhi out7  vdd vss rx_slicer
XS8     data vref clk  cal park trimlo trimlo trimlo trimlo trimlo trimhi out8  vdd vss rx_slicer
XS9     data vref clkb cal park trimlo trimlo trimlo trimlo trimlo trimhi out9  vdd vss rx_slicer
XS10    data vref clkb cal park trimlo trimlo trimlo trimlo trimlo trimhi out10 vdd vss rx_slicer
XS11    data vref clkb cal park trimlo trimlo trimlo trimlo trimlo trimhi out11 vdd vss rx_slicer
XS12    data vref clkb cal park trimlo trimlo trimlo trimlo trimlo trimhi out12 vdd vss rx_slicer
XS13    data vref clkb cal park trimlo trimlo trimlo trimlo trimlo trimhi out13 vdd vss rx_slicer
XS14    data vref clkb cal park trimlo trimlo trimlo trimlo trimlo trimhi out14 vdd vss rx_slicer
XS15    data vref clkb cal park trimlo trimlo trimlo trimlo trimlo trimhi out15 vdd vss rx_slicer
XS16    data vref clkb cal park trimlo trimlo trimlo trimlo trimlo trimhi out16 vdd vss rx_slicer
