serializer testbench: clock buffer, ten trees, data pin into the interposer line
* ---------------------------------------------------------------------------
* serializer.sp    serial order, tree timing and clock skew
* ---------------------------------------------------------------------------

.include ../spice/levels/tx_serializer.spice
.include ../spice/levels/tx_pin.spice
.include ../spice/levels/tx_strobe.spice
.include ../spice/channel/data_lines.spice
.include ../spice/channel/strobe_pair.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The clock buffer and the data pin have supplies of their own so that their
* charge can be integrated.

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vclk  vclk  0 {vdd}
Vpin  vpin  0 {vdd}

* ---------------------------------------------------------------------------
* Bench clocks
* ---------------------------------------------------------------------------
* c1, c2 and c4 rise together at 1 ns, with 30 ps edges behind 50 ohm.

Vc1 c1s 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
Vc2 c2s 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
Vc4 c4s 0 pulse(0 {vdd} 1n 30p 30p 1970p 4n)
Rc1 c1s c1 50
Rc2 c2s c2 50
Rc4 c4s c4 50
Xclk c1 c2 c4 c1t c1c c2t c2c c4t c4c vclk vss tx_clock_buffer

* ---------------------------------------------------------------------------
* Word bits
* ---------------------------------------------------------------------------
* A word of zeros follows the c4 rising edge at 1 ns, then four words change
* 150 ps after the edges at 5, 9, 13 and 17 ns, through kit buffers as from
* the 16:8 stage. The zeros flush the power-up state of the trees, so word 0
* opens with a rising edge at the pad. Every slot carries a different
* sequence over the four words, so a swapped slot or a shifted word shows up
* as errors. Words 2 and 3 are 1010 and 0101.

Vw0 w0 0 pwl(0 0 5.15n 0 5.18n {vdd} 9.15n {vdd} 9.18n 0 13.15n 0 13.18n {vdd} 17.15n {vdd} 17.18n 0)
Vw1 w1 0 pwl(0 0 17.15n 0 17.18n {vdd} 21.15n {vdd} 21.18n 0)
Vw2 w2 0 pwl(0 0 13.15n 0 13.18n {vdd} 17.15n {vdd} 17.18n 0)
Vw3 w3 0 pwl(0 0 5.15n 0 5.18n {vdd} 13.15n {vdd} 13.18n 0 17.15n 0 17.18n {vdd} 21.15n {vdd} 21.18n 0)
Vw4 w4 0 pwl(0 0 9.15n 0 9.18n {vdd} 17.15n {vdd} 17.18n 0)
Vw5 w5 0 pwl(0 0 9.15n 0 9.18n {vdd} 13.15n {vdd} 13.18n 0 17.15n 0 17.18n {vdd} 21.15n {vdd} 21.18n 0)
Vw6 w6 0 pwl(0 0 5.15n 0 5.18n {vdd} 17.15n {vdd} 17.18n 0)
Vw7 w7 0 pwl(0 0 5.15n 0 5.18n {vdd} 9.15n {vdd} 9.18n 0 17.15n 0 17.18n {vdd} 21.15n {vdd} 21.18n 0)
Xb0 d0 w0 vdd vss sg13g2_buf_2
Xb1 d1 w1 vdd vss sg13g2_buf_2
Xb2 d2 w2 vdd vss sg13g2_buf_2
Xb3 d3 w3 vdd vss sg13g2_buf_2
Xb4 d4 w4 vdd vss sg13g2_buf_2
Xb5 d5 w5 vdd vss sg13g2_buf_2
Xb6 d6 w6 vdd vss sg13g2_buf_2
Xb7 d7 w7 vdd vss sg13g2_buf_2

* ---------------------------------------------------------------------------
* Data pin and its line
* ---------------------------------------------------------------------------
* Both neighbours are held low by drivers of their own.

Xdata  d0 d1 d2 d3 d4 d5 d6 d7 c1t c1c c2t c2c c4t c4c pad vpin vss tx_pin
Xqa    vdd vdd near_a vdd vss tx_driver
Xqb    vdd vdd near_b vdd vss tx_driver
Xesda  near_a vdd vss pad_esd
Xesdb  near_b vdd vss pad_esd
Xline  near_a pad near_b far_a far far_b vss data_lines
Xfar   far   vdd vss pad_esd
Xfara  far_a vdd vss pad_esd
Xfarb  far_b vdd vss pad_esd

* ---------------------------------------------------------------------------
* Strobe and its line pair
* ---------------------------------------------------------------------------

Xstrobe c1t c1c c2t c2c c4t c4c spadp spadn vdd vss tx_strobe
Xpair   spadp spadn sfarp sfarn vss strobe_pair
Xsfarp  sfarp vdd vss pad_esd
Xsfarn  sfarn vdd vss pad_esd

* ---------------------------------------------------------------------------
* Seven other data trees
* ---------------------------------------------------------------------------
* These stand for the other pins as clock loads. Odd slots are tied high, so
* each tree toggles at 2 Gb/s.

Xt1 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q1 vdd vss tx_serializer
Xt2 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q2 vdd vss tx_serializer
Xt3 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q3 vdd vss tx_serializer
Xt4 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q4 vdd vss tx_serializer
Xt5 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q5 vdd vss tx_serializer
Xt6 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q6 vdd vss tx_serializer
Xt7 vss vdd vss vdd vss vdd vss vdd c1t c1c c2t c2c c4t c4c q7 vdd vss tx_serializer

.tran 20p 27.5n 0 20p

.control
set num_threads=1
option klu
save v(vdd) v(c4s) v(pad) v(spadp) v(xdata.serial) v(xdata.xtree.c1tl) v(xdata.xtree.c1cl)
+ v(xstrobe.xtrue.xtree.c1tl) v(xstrobe.xcomp.xtree.c1tl) v(xt1.c1tl) v(xt2.c1tl) v(xt3.c1tl)
+ v(xt4.c1tl) v(xt5.c1tl) v(xt6.c1tl) v(xt7.c1tl) i(vclk) i(vpin)
run

let supply = v(vdd)[0]
let half   = 0.5*supply

* ---------------------------------------------------------------------------
* Latency
* ---------------------------------------------------------------------------
* Word 0 follows zeros and starts with a one, so the first pad rise after the
* c1 edge 5 ns after its c4 edge opens slot 0. Edges are taken at 50 percent.

meas tran t_c4   when v(c4s)=$&half rise=2
let slot_open = t_c4 + 5e-9
meas tran t_slot when v(pad)=$&half rise=1 td=$&slot_open
let latency_ps = (t_slot - t_c4)*1e12 + 250

* ---------------------------------------------------------------------------
* Clock at the trees
* ---------------------------------------------------------------------------
* Tree skew is the spread of c1t arrivals at the ten trees for the c1 edge
* at 24 ns.

meas tran a0 when v(xdata.xtree.c1tl)=$&half rise=1 td=23.9n
meas tran a1 when v(xstrobe.xtrue.xtree.c1tl)=$&half rise=1 td=23.9n
meas tran a2 when v(xstrobe.xcomp.xtree.c1tl)=$&half rise=1 td=23.9n
meas tran a3 when v(xt1.c1tl)=$&half rise=1 td=23.9n
meas tran a4 when v(xt2.c1tl)=$&half rise=1 td=23.9n
meas tran a5 when v(xt3.c1tl)=$&half rise=1 td=23.9n
meas tran a6 when v(xt4.c1tl)=$&half rise=1 td=23.9n
meas tran a7 when v(xt5.c1tl)=$&half rise=1 td=23.9n
meas tran a8 when v(xt6.c1tl)=$&half rise=1 td=23.9n
meas tran a9 when v(xt7.c1tl)=$&half rise=1 td=23.9n
let arrivals = vector(10)
let arrivals[0] = a0
let arrivals[1] = a1
let arrivals[2] = a2
let arrivals[3] = a3
let arrivals[4] = a4
let arrivals[5] = a5
let arrivals[6] = a6
let arrivals[7] = a7
let arrivals[8] = a8
let arrivals[9] = a9
let tree_skew_ps = (vecmax(arrivals) - vecmin(arrivals))*1e12

* true and complement at the data tree, same edge
meas tran b0 when v(xdata.xtree.c1cl)=$&half fall=1 td=23.9n
let c1_pair_skew_ps = (b0 - a0)*1e12

* duty cycle of c1t at the data tree
meas tran c1_high when v(xdata.xtree.c1tl)=$&half fall=1 td=a0
let c1_duty_pct = (c1_high - a0)/1e-9*100

* ---------------------------------------------------------------------------
* Last latch-mux, clock edge to q
* ---------------------------------------------------------------------------
* Words 2 and 3 change at every slot after the first, which covers both
* clock edges and both output polarities.

let clk_to_q = 0
let base = vector(2)
let base[0] = t_c4 + 13e-9
let base[1] = t_c4 + 17e-9
let w = 0
while w < 2
  let k = 1
  while k < 8
    let edge = base[w] + 0.5e-9*k - 100e-12
    if k % 2 = 0
      meas tran tclk when v(xdata.xtree.c1tl)=$&half rise=1 td=$&edge
    else
      meas tran tclk when v(xdata.xtree.c1tl)=$&half fall=1 td=$&edge
    end
    meas tran tq when v(xdata.serial)=$&half cross=1 td=$&tclk
    if (tq - tclk) > clk_to_q
      let clk_to_q = tq - tclk
    end
    let k = k + 1
  end
  let w = w + 1
end
let clk_to_q_ps = clk_to_q*1e12

* ---------------------------------------------------------------------------
* Strobe against data
* ---------------------------------------------------------------------------
* padp rises on every c1 rising edge, as the data pad does when slot 0
* of word 0 opens.

meas tran t_strobe when v(spadp)=$&half rise=1 td=$&slot_open
let strobe_to_data_ps = (t_strobe - t_slot)*1e12

* ---------------------------------------------------------------------------
* Energy
* ---------------------------------------------------------------------------
* The clock buffer serves eight pins, so its share per bit is its energy over
* one c4 period divided by 64 bits. The pin energy covers tree, predriver,
* driver and line over the four words.

meas tran q_clk integ i(vclk) from=13.015n to=17.015n
meas tran q_pin integ i(vpin) from=10.015n to=26.015n
let clock_energy_fj_per_bit = -q_clk*supply/64*1e15
let pin_energy_fj_per_bit   = -q_pin*supply/32*1e15

echo "latency_ps = $&latency_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "tree_skew_ps = $&tree_skew_ps"
echo "c1_pair_skew_ps = $&c1_pair_skew_ps"
echo "c1_duty_pct = $&c1_duty_pct"
echo "strobe_to_data_ps = $&strobe_to_data_ps"
echo "clock_energy_fj_per_bit = $&clock_energy_fj_per_bit"
echo "pin_energy_fj_per_bit = $&pin_energy_fj_per_bit"

* ---------------------------------------------------------------------------
* Serial order at the pad
* ---------------------------------------------------------------------------
* Each bit is read at the middle of its slot and compared with the word bits
* in the order d0 to d7. Matches are counted, so a loop that fails to run
* reports every bit as an error.

set first_sample = "$&t_slot"
set threshold = "$&half"
linearize v(pad)
let step = time[1] - time[0]
compose expect values 1 0 0 1 0 0 1 1 0 0 0 1 1 1 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1
let matches = 0
let n = 0
while n < 32
  let sample_time = $first_sample + 250e-12 + n*0.5e-9
  let index = floor(sample_time/step + 0.5)
  let level = v(pad)[$&index]
  let bit = 0
  if level > $threshold
    let bit = 1
  end
  if bit = expect[n]
    let matches = matches + 1
  end
  let n = n + 1
end
let order_errors = 32 - matches
echo "order_errors = $&order_errors"
.endc

.end
