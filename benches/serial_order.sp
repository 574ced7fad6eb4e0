serial order testbench: clock buffer, ten trees, data pin into the interposer line
* ---------------------------------------------------------------------------
* serial_order.sp    serial order, latch-mux timing, latency and energy
* ---------------------------------------------------------------------------

.include serializer_fixture.inc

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

.tran 20p 27.5n 0 20p

.control
set num_threads=1
option klu
save v(vdd) v(c4s) v(pad) v(spadp) v(xdata.serial) v(xdata.xtree.c1tl) i(vclk) i(vpin)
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
