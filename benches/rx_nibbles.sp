rx_nibbles testbench: receive clocks, slicers and deserializers
* ---------------------------------------------------------------------------
* rx_nibbles.sp    deserializer nibbles, clk4 hand-off and energy
* ---------------------------------------------------------------------------
* The two bench data sources send PRBS7 (seeds 0x5a and 0x21), one bit a ns,
* each changing about 200 ps after its deserializer's clk edge. Their PWL
* times are relative to td.

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------
VDD     vdd        0 {vdd}
VBUFFER vdd_buffer 0 {vdd}
VDESER  vdd_deser  0 {vdd}

* strobe, 1 GHz from 100 ohm with 60 ps edges, first rise at 2.5 ns
VSTROBE strobe_source 0 PULSE(0 {vdd} 2.5n 60p 60p 440p 1n)
RSTROBE strobe_source strobe 100

* reset released at 1 ns, gate opened at 1.5 ns while the strobe is low
VRESET  reset_source 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
VGATE   gate_source  0 PWL(0 0 1.5n 0 1.55n {vdd})
XRESETBUFFER reset reset_source vdd 0 sg13g2_buf_1
XGATEBUFFER  gate  gate_source  vdd 0 sg13g2_buf_1

* data for one deserializer of each clock order
VDATARISE data_rise_source 0 PWL(
+ 0 0  0.04n {vdd}  2n {vdd}  2.04n 0  3n 0
+ 3.04n {vdd}  7n {vdd}  7.04n 0  8n 0  8.04n {vdd}  10n {vdd}
+ 10.04n 0  13n 0  13.04n {vdd}  15n {vdd}  15.04n 0  16n 0
+ 16.04n {vdd}  17n {vdd}  17.04n 0  19n 0  19.04n {vdd}  20n {vdd}
+ 20.04n 0  21n 0  21.04n {vdd}  24n {vdd}  24.04n 0  25n 0
+ 25.04n {vdd}  28n {vdd}  28.04n 0  30n 0  30.04n {vdd}  32n {vdd}
+ 32.04n 0  34n 0  34.04n {vdd}  35n {vdd}  35.04n 0  td=2.95n)
VDATAFALL data_fall_source 0 PWL(
+ 0 0  0.04n {vdd}  2n {vdd}  2.04n 0  5n 0
+ 5.04n {vdd}  6n {vdd}  6.04n 0  8n 0  8.04n {vdd}  9n {vdd}
+ 9.04n 0  11n 0  11.04n {vdd}  13n {vdd}  13.04n 0  14n 0
+ 14.04n {vdd}  16n {vdd}  16.04n 0  17n 0  17.04n {vdd}  18n {vdd}
+ 18.04n 0  19n 0  19.04n {vdd}  21n {vdd}  21.04n 0  22n 0
+ 22.04n {vdd}  26n {vdd}  26.04n 0  27n 0  27.04n {vdd}  29n {vdd}
+ 29.04n 0  32n 0  32.04n {vdd}  34n {vdd}  34.04n 0  35n 0
+ 35.04n {vdd}  td=3.45n)
XDATARISEBUFFER data_rise data_rise_source vdd 0 sg13g2_buf_1
XDATAFALLBUFFER data_fall data_fall_source vdd 0 sg13g2_buf_1

* slicer inputs, static
VPAD    pad_source  0 {0.6*vdd}
VREF    vref_source 0 {0.5*vdd}
RPAD    pad_source  pad  50
RREF    vref_source vref 1k

* ---------------------------------------------------------------------------
* Clock buffer under test
* ---------------------------------------------------------------------------
XBUFFER strobe gate reset clk clkb clk4 vdd_buffer 0 rx_clock_buffer

* ---------------------------------------------------------------------------
* Lane loads
* ---------------------------------------------------------------------------
* slicers, 8 on clk and 8 on clkb, trim code 32
XSLICE0  pad vref clk  0 0 0 0 0 0 0 vdd slice0  vdd 0 rx_slicer
XSLICE1  pad vref clk  0 0 0 0 0 0 0 vdd slice1  vdd 0 rx_slicer
XSLICE2  pad vref clk  0 0 0 0 0 0 0 vdd slice2  vdd 0 rx_slicer
XSLICE3  pad vref clk  0 0 0 0 0 0 0 vdd slice3  vdd 0 rx_slicer
XSLICE4  pad vref clk  0 0 0 0 0 0 0 vdd slice4  vdd 0 rx_slicer
XSLICE5  pad vref clk  0 0 0 0 0 0 0 vdd slice5  vdd 0 rx_slicer
XSLICE6  pad vref clk  0 0 0 0 0 0 0 vdd slice6  vdd 0 rx_slicer
XSLICE7  pad vref clk  0 0 0 0 0 0 0 vdd slice7  vdd 0 rx_slicer
XSLICE8  pad vref clkb 0 0 0 0 0 0 0 vdd slice8  vdd 0 rx_slicer
XSLICE9  pad vref clkb 0 0 0 0 0 0 0 vdd slice9  vdd 0 rx_slicer
XSLICE10 pad vref clkb 0 0 0 0 0 0 0 vdd slice10 vdd 0 rx_slicer
XSLICE11 pad vref clkb 0 0 0 0 0 0 0 vdd slice11 vdd 0 rx_slicer
XSLICE12 pad vref clkb 0 0 0 0 0 0 0 vdd slice12 vdd 0 rx_slicer
XSLICE13 pad vref clkb 0 0 0 0 0 0 0 vdd slice13 vdd 0 rx_slicer
XSLICE14 pad vref clkb 0 0 0 0 0 0 0 vdd slice14 vdd 0 rx_slicer
XSLICE15 pad vref clkb 0 0 0 0 0 0 0 vdd slice15 vdd 0 rx_slicer

* the two slicers whose deserializers take bench data keep a D-pin load
XSLICELOAD0 spare0 0 slice0 vdd vdd 0 sg13g2_dfrbpq_1
XSLICELOAD8 spare8 0 slice8 vdd vdd 0 sg13g2_dfrbpq_1

* deserializers, 8 with clk and clkb, 8 swapped
XDESER0  data_rise clk  clkb clk4 rise_q0 rise_q1 rise_q2 rise_q3 vdd_deser 0 rx_deserializer
XDESER1  slice1    clk  clkb clk4 q1_0 q1_1 q1_2 q1_3 vdd_deser 0 rx_deserializer
XDESER2  slice2    clk  clkb clk4 q2_0 q2_1 q2_2 q2_3 vdd_deser 0 rx_deserializer
XDESER3  slice3    clk  clkb clk4 q3_0 q3_1 q3_2 q3_3 vdd_deser 0 rx_deserializer
XDESER4  slice4    clk  clkb clk4 q4_0 q4_1 q4_2 q4_3 vdd_deser 0 rx_deserializer
XDESER5  slice5    clk  clkb clk4 q5_0 q5_1 q5_2 q5_3 vdd_deser 0 rx_deserializer
XDESER6  slice6    clk  clkb clk4 q6_0 q6_1 q6_2 q6_3 vdd_deser 0 rx_deserializer
XDESER7  slice7    clk  clkb clk4 q7_0 q7_1 q7_2 q7_3 vdd_deser 0 rx_deserializer
XDESER8  data_fall clkb clk  clk4 fall_q0 fall_q1 fall_q2 fall_q3 vdd_deser 0 rx_deserializer
XDESER9  slice9    clkb clk  clk4 q9_0 q9_1 q9_2 q9_3 vdd_deser 0 rx_deserializer
XDESER10 slice10   clkb clk  clk4 q10_0 q10_1 q10_2 q10_3 vdd_deser 0 rx_deserializer
XDESER11 slice11   clkb clk  clk4 q11_0 q11_1 q11_2 q11_3 vdd_deser 0 rx_deserializer
XDESER12 slice12   clkb clk  clk4 q12_0 q12_1 q12_2 q12_3 vdd_deser 0 rx_deserializer
XDESER13 slice13   clkb clk  clk4 q13_0 q13_1 q13_2 q13_3 vdd_deser 0 rx_deserializer
XDESER14 slice14   clkb clk  clk4 q14_0 q14_1 q14_2 q14_3 vdd_deser 0 rx_deserializer
XDESER15 slice15   clkb clk  clk4 q15_0 q15_1 q15_2 q15_3 vdd_deser 0 rx_deserializer

.control
set num_threads=1
option klu
save v(vdd) v(gate) v(clk) v(clkb) v(clk4) v(data_rise) v(data_fall)
+ v(rise_q0) v(rise_q1) v(rise_q2) v(rise_q3) v(fall_q0) v(fall_q1) v(fall_q2) v(fall_q3)
+ v(xdeser0.s3) v(xdeser8.s3) i(vbuffer) i(vdeser)
tran 2p 31.5n 0 20p
linearize

* ---------------------------------------------------------------------------
* Edge search
* ---------------------------------------------------------------------------
let n      = length(time)
let last   = n - 1
let tv     = time
let dt     = tv[1] - tv[0]
let supply = v(vdd)[last]
let mid    = 0.5*supply
let low    = 0.1*supply
let high   = 0.9*supply
let ck     = v(clk)
let cb     = v(clkb)
let c4     = v(clk4)
let sr     = v(xdeser0.s3)
let sf     = v(xdeser8.s3)
let ga     = v(gate)

* +1 where a net rises through a level between samples j and j+1, -1 where it falls
let ck_mid  = (ck[1,last] ge mid)  - (ck[0,last-1] ge mid)
let cb_mid  = (cb[1,last] ge mid)  - (cb[0,last-1] ge mid)
let ck_low  = (ck[1,last] ge low)  - (ck[0,last-1] ge low)
let ck_high = (ck[1,last] ge high) - (ck[0,last-1] ge high)
let cb_low  = (cb[1,last] ge low)  - (cb[0,last-1] ge low)
let cb_high = (cb[1,last] ge high) - (cb[0,last-1] ge high)
let c4_mid  = (c4[1,last] ge mid)  - (c4[0,last-1] ge mid)
let sr_mid  = (sr[1,last] ge mid)  - (sr[0,last-1] ge mid)
let sf_mid  = (sf[1,last] ge mid)  - (sf[0,last-1] ge mid)
let ga_mid  = (ga[1,last] ge mid)  - (ga[0,last-1] ge mid)
let busy = abs(ck_mid) + abs(cb_mid) + abs(ck_low) + abs(ck_high) + abs(cb_low) + abs(cb_high)
+ + abs(c4_mid) + abs(sr_mid) + abs(sf_mid) + abs(ga_mid)

let ck_rise = vector(64)*0
let ck_fall = vector(64)*0
let cb_rise = vector(64)*0
let ck_rise_low  = vector(64)*0
let ck_rise_high = vector(64)*0
let cb_rise_low  = vector(64)*0
let cb_rise_high = vector(64)*0
let c4_rise = vector(16)*0
let sr_edge = vector(64)*0
let sf_edge = vector(64)*0
let n_ck_rise = 0
let n_ck_fall = 0
let n_cb_rise = 0
let n_ck_low  = 0
let n_ck_high = 0
let n_cb_low  = 0
let n_cb_high = 0
let n_c4 = 0
let n_sr = 0
let n_sf = 0
let gate_open = 0

let j = 0
while j lt last
  if busy[j] gt 0
    let t0 = tv[j]
    if ga_mid[j] gt 0
      let gate_open = t0 + dt*(mid - ga[j])/(ga[j+1] - ga[j])
    end
    if ck_mid[j] gt 0
      let ck_rise[n_ck_rise] = t0 + dt*(mid - ck[j])/(ck[j+1] - ck[j])
      let n_ck_rise = n_ck_rise + 1
    end
    if ck_mid[j] lt 0
      let ck_fall[n_ck_fall] = t0 + dt*(mid - ck[j])/(ck[j+1] - ck[j])
      let n_ck_fall = n_ck_fall + 1
    end
    if cb_mid[j] gt 0
      let cb_rise[n_cb_rise] = t0 + dt*(mid - cb[j])/(cb[j+1] - cb[j])
      let n_cb_rise = n_cb_rise + 1
    end
    if ck_low[j] gt 0
      let ck_rise_low[n_ck_low] = t0 + dt*(low - ck[j])/(ck[j+1] - ck[j])
      let n_ck_low = n_ck_low + 1
    end
    if ck_high[j] gt 0
      let ck_rise_high[n_ck_high] = t0 + dt*(high - ck[j])/(ck[j+1] - ck[j])
      let n_ck_high = n_ck_high + 1
    end
    if cb_low[j] gt 0
      let cb_rise_low[n_cb_low] = t0 + dt*(low - cb[j])/(cb[j+1] - cb[j])
      let n_cb_low = n_cb_low + 1
    end
    if cb_high[j] gt 0
      let cb_rise_high[n_cb_high] = t0 + dt*(high - cb[j])/(cb[j+1] - cb[j])
      let n_cb_high = n_cb_high + 1
    end
    if c4_mid[j] gt 0
      let c4_rise[n_c4] = t0 + dt*(mid - c4[j])/(c4[j+1] - c4[j])
      let n_c4 = n_c4 + 1
    end
    if sr_mid[j] ne 0
      let sr_edge[n_sr] = t0 + dt*(mid - sr[j])/(sr[j+1] - sr[j])
      let n_sr = n_sr + 1
    end
    if sf_mid[j] ne 0
      let sf_edge[n_sf] = t0 + dt*(mid - sf[j])/(sf[j+1] - sf[j])
      let n_sf = n_sf + 1
    end
  end
  let j = j + 1
end

* ---------------------------------------------------------------------------
* Skew, edges and pulses at the slicer pins
* ---------------------------------------------------------------------------
* clkb must rise half a period after clk, and clk half a period after clkb
let skew = 0
let k = 0
while k lt n_cb_rise
  let err = abs(cb_rise[k] - ck_rise[k] - 500p)
  let skew = (err gt skew)*err + (err le skew)*skew
  if k + 1 lt n_ck_rise
    let err = abs(ck_rise[k+1] - cb_rise[k] - 500p)
    let skew = (err gt skew)*err + (err le skew)*skew
  end
  let k = k + 1
end

let rise = 0
let k = 0
while k lt n_ck_high
  let edge = ck_rise_high[k] - ck_rise_low[k]
  let rise = (edge gt rise)*edge + (edge le rise)*rise
  let k = k + 1
end
let k = 0
while k lt n_cb_high
  let edge = cb_rise_high[k] - cb_rise_low[k]
  let rise = (edge gt rise)*edge + (edge le rise)*rise
  let k = k + 1
end

* counter clock is clk itself, high from each rise to the next fall
let pulse = 1
let k = 0
while k lt n_ck_fall
  let width = ck_fall[k] - ck_rise[k]
  let pulse = (width lt pulse)*width + (width ge pulse)*pulse
  if k + 1 lt n_ck_rise
    let width = ck_rise[k+1] - ck_fall[k]
    let pulse = (width lt pulse)*width + (width ge pulse)*pulse
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------
* clk edges after the gate opened, up to the first clk4 rise
let divider_edges = 0
let k = 0
while k lt n_ck_rise
  if ck_rise[k] gt gate_open
    if ck_rise[k] lt c4_rise[0]
      let divider_edges = divider_edges + 1
    end
  end
  let k = k + 1
end
let divider_ok = (n_c4 ge 8) and (divider_edges eq 1) and (ck_rise[0] gt gate_open)
let m = 1
while m lt n_c4
  let period = c4_rise[m] - c4_rise[m-1]
  let divider_ok = divider_ok and (abs(period - 4n) lt 20p)
  let m = m + 1
end

* ---------------------------------------------------------------------------
* Nibbles
* ---------------------------------------------------------------------------
* The nibble loaded at the clk4 rise after clk rise k holds the bits that
* the slicers took at clk rises k-4 to k-1 (rise deserializer) and at the
* clkb rises between clk rises k-4 and k (fall deserializer), q0 earliest.
* Each bit sent is read at the data pin 700 ps after the edge it belongs to,
* and each q 0.6 ns and 3.9 ns after the clk4 rise.
let errors = 0
let bits = 0
let setup = 1
let hold = 1
let m = 1
while m lt n_c4
  let t4 = c4_rise[m]
  if t4 + 3.9n lt tv[last]
    let k = 0
    let edges = 0
    while k lt n_ck_rise
      let edges = edges + (ck_rise[k] lt t4)
      let k = k + 1
    end
    let early = floor((t4 + 0.6n - tv[0])/dt + 0.5)
    let late  = floor((t4 + 3.9n - tv[0])/dt + 0.5)
    let b = 0
    while b lt 4
      let e = edges - 5 + b
      let sample_rise = floor((ck_rise[e] + 700p - tv[0])/dt + 0.5)
      let sample_fall = floor((cb_rise[e] + 700p - tv[0])/dt + 0.5)
      let sent_rise = v(data_rise)[sample_rise] gt mid
      let sent_fall = v(data_fall)[sample_fall] gt mid
      if b eq 0
        let got_rise = (v(rise_q0)[early] gt mid) + 2*(v(rise_q0)[late] gt mid)
        let got_fall = (v(fall_q0)[early] gt mid) + 2*(v(fall_q0)[late] gt mid)
      end
      if b eq 1
        let got_rise = (v(rise_q1)[early] gt mid) + 2*(v(rise_q1)[late] gt mid)
        let got_fall = (v(fall_q1)[early] gt mid) + 2*(v(fall_q1)[late] gt mid)
      end
      if b eq 2
        let got_rise = (v(rise_q2)[early] gt mid) + 2*(v(rise_q2)[late] gt mid)
        let got_fall = (v(fall_q2)[early] gt mid) + 2*(v(fall_q2)[late] gt mid)
      end
      if b eq 3
        let got_rise = (v(rise_q3)[early] gt mid) + 2*(v(rise_q3)[late] gt mid)
        let got_fall = (v(fall_q3)[early] gt mid) + 2*(v(fall_q3)[late] gt mid)
      end
      let errors = errors + (got_rise ne 3*sent_rise) + (got_fall ne 3*sent_fall)
      let bits = bits + 2
      let b = b + 1
    end

    * shift register changes nearest to this clk4 rise, both deserializers
    let k = 0
    while k lt n_sr
      let gap = sr_edge[k] - t4
      if gap lt 0
        let setup = (-gap lt setup)*(-gap) + (-gap ge setup)*setup
      end
      if gap ge 0
        let hold = (gap lt hold)*gap + (gap ge hold)*hold
      end
      let k = k + 1
    end
    let k = 0
    while k lt n_sf
      let gap = sf_edge[k] - t4
      if gap lt 0
        let setup = (-gap lt setup)*(-gap) + (-gap ge setup)*setup
      end
      if gap ge 0
        let hold = (gap lt hold)*gap + (gap ge hold)*hold
      end
      let k = k + 1
    end
  end
  let m = m + 1
end

* ---------------------------------------------------------------------------
* Energy over eight cycles, 15 to 23 ns
* ---------------------------------------------------------------------------
let first = floor((15n - tv[0])/dt + 0.5)
let final = floor((23n - tv[0])/dt + 0.5)
let buffer_energy = -mean(i(vbuffer)[first,final])*supply*1n
let deser_energy  = -mean(i(vdeser)[first,final])*supply*1n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let skew_ps        = skew*1e12
let clk_rise_ps    = rise*1e12
let min_pulse_ps   = pulse*1e12
let setup_ps       = setup*1e12
let hold_ps        = hold*1e12
let buffer_fj      = buffer_energy*1e15
let deser_fj       = deser_energy*1e15
echo skew_ps = $&skew_ps
echo clk_rise_ps = $&clk_rise_ps
echo min_pulse_ps = $&min_pulse_ps
echo divider_ok = $&divider_ok
echo divider_edges = $&divider_edges
echo nibble_errors = $&errors
echo nibble_bits = $&bits
echo handoff_setup_ps = $&setup_ps
echo handoff_hold_ps = $&hold_ps
echo buffer_energy_fj = $&buffer_fj
echo deserializer_energy_fj = $&deser_fj
.endc

.end
