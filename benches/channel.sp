channel bench, interposer loss and pad capacitance
* ---------------------------------------------------------------------------
* channel.sp    interposer loss and pad capacitance
* ---------------------------------------------------------------------------

.include ../spice/channel/data_lines.spice

* ---------------------------------------------------------------------------
* Victim line, 50 ohm at every end
* ---------------------------------------------------------------------------

Vsource src     0      dc 0 ac 1
Rsource src     near_v 50
Rnear_a near_a  0      50
Rnear_b near_b  0      50
Xline   near_a near_v near_b far_a far_v far_b 0 data_lines
Rfar_a  far_a   0      50
Rfar_v  far_v   0      50
Rfar_b  far_b   0      50

* ---------------------------------------------------------------------------
* Pad at half the supply
* ---------------------------------------------------------------------------

Vsupply supply  0      {vdd}
Vpad    pad     0      dc {vdd/2} ac 1
Xpad    pad supply 0 pad_esd

* ---------------------------------------------------------------------------
* Figures at 1 GHz
* ---------------------------------------------------------------------------
* The current into the pad leaves the plus terminal of Vpad, so i(vpad) is
* -j w C and its imaginary part is negated.

.control
set num_threads=1
ac lin 1 1e9 1e9
let loss_db = -db(2 * v(far_v) / v(src))
let pad_ff = -imag(i(vpad)) / (2 * pi * real(frequency)) * 1e15
print loss_db
print pad_ff
.endc

.end
