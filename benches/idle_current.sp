idle current bench
* ---------------------------------------------------------------------------
* idle_current.sp    receive side supply current in idle
* ---------------------------------------------------------------------------

.include ../spice/levels/rx_pin_load.spice

* ---------------------------------------------------------------------------
* Supplies, one meter a block
* ---------------------------------------------------------------------------
* The reference current is drawn from the strobe's meter, because in the
* byte it comes from the same supply.
Vsupply  vdd         0           {vdd}
Vstrobe  vdd         vdd_strobe  0
Vclock   vdd         vdd_clock   0
Vvref    vdd         vdd_vref    0
Vpins    vdd         vdd_pins    0
Iref     vdd_strobe  iref        {iref}

* ---------------------------------------------------------------------------
* Idle state
* ---------------------------------------------------------------------------
* The strobe has stopped with its true line low, the gate is closed, the
* bias is parked, and every code is held. Data pins are low, as in the
* load pins.
Vtrue    inp         0           0
Vcomp    inn         0           {vdd}
Vpark    park        0           {vdd}
Vgate    gate        0           0
Vreset   reset       0           0
Vcal     cal         0           0
Vdata    data        0           0
Vlow     low         0           0
Vhigh    high        0           {vdd}

* ---------------------------------------------------------------------------
* Receive side of the byte
* ---------------------------------------------------------------------------
* delay code, Vref code and trims at 32
xstrobe  inp inn park low low low low low high iref strobe vdd_strobe 0 rx_strobe
xbuffer  strobe gate reset clk clkb clk4 vdd_clock 0 rx_clock_buffer
xvref    low low low low low high vref vdd_vref 0 rx_vref

* victim pin as whole cells, seven load pins
xsr      data vref clk  cal park low low low low low high dr vdd_pins 0 rx_slicer
xsf      data vref clkb cal park low low low low low high df vdd_pins 0 rx_slicer
xdr      dr clk clkb clk4 qr0 qr1 qr2 qr3 vdd_pins 0 rx_deserializer
xdf      df clkb clk clk4 qf0 qf1 qf2 qf3 vdd_pins 0 rx_deserializer
xloads   vref clk clkb clk4 cal park vdd_pins 0 rx_pin_load m=7

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Current after the latches have settled
* ---------------------------------------------------------------------------
* A transient from the operating point lets any latch that the operating
* point left near its trip point fall to a rail before the current is read.
tran 10p 4n
let vmid = v(vdd)[0]/2
meas tran strobe_a avg i(Vstrobe) from=3n to=4n
meas tran clock_a avg i(Vclock) from=3n to=4n
meas tran vref_a avg i(Vvref) from=3n to=4n
meas tran pins_a avg i(Vpins) from=3n to=4n
meas tran clk_level find v(clk) at=4n
meas tran clkb_level find v(clkb) at=4n

* The figures are left out unless clkb sits high and clk low, the state in
* which the clkb slicers stay in evaluation.
if clk_level lt vmid/5 and clkb_level gt vmid*9/5
  let idle_current_ma = 1e3*(strobe_a + clock_a + vref_a + pins_a)
  let idle_strobe_ma = 1e3*strobe_a
  let idle_clock_ma = 1e3*clock_a
  let idle_vref_ma = 1e3*vref_a
  let idle_pins_ma = 1e3*pins_a
  echo "idle_current_ma = $&idle_current_ma"
  echo "idle_strobe_ma = $&idle_strobe_ma"
  echo "idle_clock_ma = $&idle_clock_ma"
  echo "idle_vref_ma = $&idle_vref_ma"
  echo "idle_pins_ma = $&idle_pins_ma"
else
  echo "idle_current: clk $&clk_level V and clkb $&clkb_level V, not the parked clock state"
end
.endc
.end
