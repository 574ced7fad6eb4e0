driver testbench: tx_predriver, tx_driver and pad_esd into the interposer line
* ---------------------------------------------------------------------------
* driver.sp    pad driver strength, far-end edges and energy
* ---------------------------------------------------------------------------

.include ../spice/channel/data_lines.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The measured pin has its own supply so that its charge can be integrated.

Vdd    vdd    0 {vdd}
Vss    vss    0 0
Vpin   vpin   0 {vdd}
Vother vother 0 {vdd}

* ---------------------------------------------------------------------------
* Clocks and serial data
* ---------------------------------------------------------------------------
* Two last-rank latch-muxes on a 1 GHz clock send 1010 and 0101 at 2 Gb/s,
* as the serializer does into the predriver.

Vclk  clks  0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
Vclkb clkbs 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
Rclk  clks  clk  50
Rclkb clkbs clkb 50
Xmux    vdd vss clk clkb serial   vdd vss tx_latch_mux
Xmuxinv vss vdd clk clkb serialb  vdd vss tx_latch_mux

* ---------------------------------------------------------------------------
* Victim with quiet neighbours, about 1.1 pF
* ---------------------------------------------------------------------------
* Each quiet neighbour is held low by a driver of its own, as a pin sending
* a run of zeros.

Xpre   serial gatep gaten vpin vss tx_predriver
Xdrv   gatep  gaten pad   vpin vss tx_driver
Xesd   pad    vdd   vss   pad_esd
Xqa    vother vother near_a vother vss tx_driver
Xqb    vother vother near_b vother vss tx_driver
Xesda  near_a vdd vss pad_esd
Xesdb  near_b vdd vss pad_esd
Xline  near_a pad near_b far_a far far_b vss data_lines
Xfar   far    vdd vss pad_esd
Xfara  far_a  vdd vss pad_esd
Xfarb  far_b  vdd vss pad_esd

* ---------------------------------------------------------------------------
* Victim with both neighbours opposing, about 1.3 pF
* ---------------------------------------------------------------------------

Xpre2   serial  gatep2 gaten2 vother vss tx_predriver
Xdrv2   gatep2  gaten2 pad2   vother vss tx_driver
Xesd2   pad2    vdd    vss    pad_esd
Xprex   serialb gatepx gatenx vother vss tx_predriver
Xdrvxa  gatepx  gatenx near2_a vother vss tx_driver
Xdrvxb  gatepx  gatenx near2_b vother vss tx_driver
Xesd2a  near2_a vdd vss pad_esd
Xesd2b  near2_b vdd vss pad_esd
Xline2  near2_a pad2 near2_b far2_a far2 far2_b vss data_lines
Xfar2   far2    vdd vss pad_esd
Xfar2a  far2_a  vdd vss pad_esd
Xfar2b  far2_b  vdd vss pad_esd

* ---------------------------------------------------------------------------
* Static copies for output resistance
* ---------------------------------------------------------------------------
* The pad is held at half the supply and its current read, so each figure
* is V/I at mid-supply with the driver fully on (large-signal, DC).

Xpreup   vother outpu outnu vother vss tx_predriver
Xdrvup   outpu  outnu padu  vother vss tx_driver
Vforceup padu   0 {vdd/2}
Xpredn   vss    outpd outnd vother vss tx_predriver
Xdrvdn   outpd  outnd padd  vother vss tx_driver
Vforcedn padd   0 {vdd/2}

.tran 2p 14n

.control
set num_threads=1
run

let supply = v(vdd)[0]
let low    = 0.1*supply
let high   = 0.9*supply

* driver strength at mid-supply
* The pull-up copy drives current into the forced pad and the pull-down
* copy draws it out, so a copy that pulls the wrong way reads negative.
meas tran i_up   find i(vforceup) at=1n
meas tran i_down find i(vforcedn) at=1n
let driver_pullup_ohm   = 0.5*supply/i_up
let driver_pulldown_ohm = -0.5*supply/i_down

* far-pad edges, 10 to 90 percent
* Crosstalk from opposing neighbours can put a dip ahead of an edge, so each
* edge is found at 50 percent first and its 10 percent point is sought only
* in the 200 ps before that.

let half = 0.5*supply
meas tran m_rise when v(far)=$&half rise=6
let m_rise_from = m_rise - 200e-12
meas tran r10 when v(far)=$&low rise=1 td=$&m_rise_from
meas tran r90 when v(far)=$&high rise=1 td=$&r10
meas tran m_fall when v(far)=$&half fall=6
let m_fall_from = m_fall - 200e-12
meas tran f90 when v(far)=$&high fall=1 td=$&m_fall_from
meas tran f10 when v(far)=$&low fall=1 td=$&f90
meas tran m_rise2 when v(far2)=$&half rise=6
let m_rise2_from = m_rise2 - 200e-12
meas tran r10o when v(far2)=$&low rise=1 td=$&m_rise2_from
meas tran r90o when v(far2)=$&high rise=1 td=$&r10o
meas tran m_fall2 when v(far2)=$&half fall=6
let m_fall2_from = m_fall2 - 200e-12
meas tran f90o when v(far2)=$&high fall=1 td=$&m_fall2_from
meas tran f10o when v(far2)=$&low fall=1 td=$&f90o
let far_rise_ps         = (r90 - r10)*1e12
let far_fall_ps         = (f10 - f90)*1e12
let far_rise_opposed_ps = (r90o - r10o)*1e12
let far_fall_opposed_ps = (f10o - f90o)*1e12

* predriver, driver and line charging over 16 bits of 1010
meas tran q_pin integ i(vpin) from=4n to=12n
let energy_fj_per_bit = -q_pin*supply/16*1e15

echo "driver_pullup_ohm = $&driver_pullup_ohm"
echo "driver_pulldown_ohm = $&driver_pulldown_ohm"
echo "far_rise_ps = $&far_rise_ps"
echo "far_fall_ps = $&far_fall_ps"
echo "far_rise_opposed_ps = $&far_rise_opposed_ps"
echo "far_fall_opposed_ps = $&far_fall_opposed_ps"
echo "energy_fj_per_bit = $&energy_fj_per_bit"
.endc

.end
