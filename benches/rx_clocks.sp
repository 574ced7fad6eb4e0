rx_clocks testbench: receive clock skew and divider phase under the byte's loads
* ---------------------------------------------------------------------------
* rx_clocks.sp    clk to clkb skew and the divider's first clk4 rise
* ---------------------------------------------------------------------------

.include ../spice/levels/rx_pin_load.spice

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------
VDD     vdd        0 {vdd}
VBUFFER vdd_buffer 0 {vdd}

* strobe, 1 GHz from 100 ohm with 60 ps edges, first rise at 1 ns
VSTROBE strobe_source 0 PULSE(0 {vdd} 1n 60p 60p 440p 1n)
RSTROBE strobe_source strobe 100

* reset released at 0.2 ns, gate opened at 0.5 ns while the strobe is low
VRESET  reset_source 0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0)
VGATE   gate_source  0 PWL(0 0 0.5n 0 0.55n {vdd})
XRESETBUFFER reset reset_source vdd 0 sg13g2_buf_1
XGATEBUFFER  gate  gate_source  vdd 0 sg13g2_buf_1

* slicer inputs, static
VPAD    pad_source  0 {0.6*vdd}
VREF    vref_source 0 {0.5*vdd}
RPAD    pad_source  pad  50
RREF    vref_source vref 1k

* ---------------------------------------------------------------------------
* Clock buffer under test and the lane's loads
* ---------------------------------------------------------------------------
* One pin of whole cells, with trim code 32, and the seven others as load
* pins, as in the lane.
XBUFFER strobe gate reset clk clkb clk4 vdd_buffer 0 rx_clock_buffer
XSLICERISE pad vref clk  0 0 0 0 0 0 0 vdd slice_rise vdd 0 rx_slicer
XSLICEFALL pad vref clkb 0 0 0 0 0 0 0 vdd slice_fall vdd 0 rx_slicer
XDESERRISE slice_rise clk  clkb clk4 rise_q0 rise_q1 rise_q2 rise_q3 vdd 0 rx_deserializer
XDESERFALL slice_fall clkb clk  clk4 fall_q0 fall_q1 fall_q2 fall_q3 vdd 0 rx_deserializer
XPINS vref clk clkb clk4 0 0 vdd 0 rx_pin_load m=7

* Six clk rises and five clkb rises follow the gate. The sixth clk rise
* comes at about 6.3 ns at slow.
.tran 2p 6.6n 0 20p

.control
set num_threads=1
option klu
save v(vdd) v(gate) v(clk) v(clkb) v(clk4)
run

let supply = v(vdd)[length(v(vdd)) - 1]
let mid    = 0.5*supply

* ---------------------------------------------------------------------------
* Skew
* ---------------------------------------------------------------------------
* clkb must rise half a period after clk, and clk half a period after clkb.
* The strobe stops with clkb high, so clkb rise k follows clk rise k. A failed
* meas keeps its old value, so each edge is cleared first and a missing edge
* leaves the bench without figures.

let missing = 0
let clk_rises = vector(6)
let k = 0
while k lt 6
  let count = k + 1
  let edge = 0
  meas tran edge when v(clk)=$&mid rise=$&count
  let missing = missing + (edge le 0)
  let clk_rises[k] = edge
  let k = k + 1
end

let skew = 0
let k = 0
while k lt 5
  let count = k + 1
  let edge = 0
  meas tran edge when v(clkb)=$&mid rise=$&count
  let missing = missing + (edge le 0)
  let error = abs(edge - clk_rises[k] - 500p)
  let skew = (error gt skew)*error + (error le skew)*skew
  let error = abs(clk_rises[k+1] - edge - 500p)
  let skew = (error gt skew)*error + (error le skew)*skew
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Divider phase
* ---------------------------------------------------------------------------
* Out of reset the counter raises clk4 on the first clk rise after the gate
* opens, so exactly one clk rise comes before the first clk4 rise. A count
* of 2 to 4 is a divider that started in another phase, and a clk rise
* before the gate opened is counted too.

let gate_open = 0
let first_clk4 = 0
meas tran gate_open when v(gate)=$&mid rise=1
meas tran first_clk4 when v(clk4)=$&mid rise=1
let missing = missing + (gate_open le 0) + (first_clk4 le 0)
let divider_edges = 0
let k = 0
while k lt 6
  let divider_edges = divider_edges + (clk_rises[k] lt first_clk4)
  let k = k + 1
end
let early = clk_rises[0] lt gate_open

let skew_ps = skew*1e12
if missing eq 0
  echo skew_ps = $&skew_ps
  echo divider_edges = $&divider_edges
  echo clk_before_gate = $&early
else
  echo rx_clocks: $&missing clock edges not found, no figures
end
.endc

.end
