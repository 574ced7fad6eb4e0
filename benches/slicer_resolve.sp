slicer_resolve
* ---------------------------------------------------------------------------
* slicer_resolve.sp    slicer resolve time, trim range and energy
* ---------------------------------------------------------------------------

.param vref_frac=0.5 in_offset=0 swing=0.02 code=32
.param vref_level={vdd*vref_frac}
.param in_high={vref_level+in_offset+swing} in_low={vref_level+in_offset-swing}
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*(floor(code/8)-2*floor(code/16))}
.param bit4={vdd*(floor(code/16)-2*floor(code/32))}
.param bit5={vdd*(floor(code/32)-2*floor(code/64))}
.csparam supply={vdd}

* ---------------------------------------------------------------------------
* Supplies and static controls
* ---------------------------------------------------------------------------

Vsupply  vdd       0         {vdd}
Vmeter   vdd       vdd_slicer 0
Vcal     cal       0         0
Vpark    park      0         0
Vtrim0   trim0     0         {bit0}
Vtrim1   trim1     0         {bit1}
Vtrim2   trim2     0         {bit2}
Vtrim3   trim3     0         {bit3}
Vtrim4   trim4     0         {bit4}
Vtrim5   trim5     0         {bit5}

* ---------------------------------------------------------------------------
* Clocks, 1 GHz, clk rising at 0.5 ns + k ns and clkb half a period later
* ---------------------------------------------------------------------------
* clkb has its own source and driver, so that the flip-flop takes the
* decision half a period after clk as the deserializer does. Its driver
* sees less load than clk's, so the capture is, if anything, early.

Vclock   clock_drive 0       PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
Vclockb  clockb_drive 0      PULSE({vdd} 0 1.0n 40p 40p 460p 1n)
XCLK     clk clock_drive vdd 0 sg13g2_inv_4
XCLKB    clkb clockb_drive vdd 0 sg13g2_inv_4

* ---------------------------------------------------------------------------
* Reference and data
* ---------------------------------------------------------------------------
* Cshare is the slicer's share of the 20.7 pF on Vref (16 slicers). The data
* toggles at the falling clk edge, so even cycles see in above ref.

Vref     ref_source 0        {vref_level}
Rref     ref_source ref_node 1k
Cshare   ref_node  0         1.29p
Vkick    ref_node  ref       0

Vdata    data_source 0       dc {in_high} ac 1
+        PWL(0 {in_high} 20p {in_high} 980p {in_high} 1.02n {in_low} 1.98n {in_low} 2.02n {in_high}) r=20p
Rdata    data_source data_node 50
Vinput   data_node in        0

* ---------------------------------------------------------------------------
* Slicer and its flip-flop
* ---------------------------------------------------------------------------

XDUT     in ref clk cal park trim0 trim1 trim2 trim3 trim4 trim5 out vdd_slicer 0 rx_slicer
* the deserializer's first flip-flop
XFF      capture clkb out vdd vdd 0 sg13g2_dfrbpq_1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Running state
* ---------------------------------------------------------------------------
* Every simulation opens a new plot, so the state lives in the const plot
* and each plot is destroyed once its figures are copied out.

let vmid = supply/2
let resolve_worst = 0
let timed = 0
let missed_clk = 0
let missed_clkb = 0
let errors = 0
let capture_errors = 0
let clkb_delay = 1
let energy_worst = 0
let kick_worst = 0
let ripple_worst = 0
let input_cap = 0
let middle = 0
let low = 0
let high = 0
let offset_0 = 0
let offset_63 = 0
let offset_28 = 0
let offset_36 = 0

* ---------------------------------------------------------------------------
* Resolve at three Vref levels, +/-20 mV in alternating cycles
* ---------------------------------------------------------------------------
* Cycle 0 only sets the SR latch from its power-up state, so the count
* starts at cycle 1. The flip-flop on clkb must hold the decision of each
* cycle just before the next clk edge. A failed meas keeps its last value,
* so each edge time is cleared first. A cycle without its clk edge counts
* as a decision and a capture error, and one without its clkb edge as a
* capture error.

foreach frac 0.25 0.5 0.75
  alterparam vref_frac = $frac
  alterparam swing = 0.02
  alterparam in_offset = 0
  alterparam code = 32
  reset
  tran 1p 9.6n 0 5p
  let want = 0
  let k = 1
  while k < 9
    let start = k*1e-9 + 0.3e-9
    let clock_edge = 0
    let capture_edge = 0
    meas tran clock_edge when v(clk)=$&vmid rise=1 td=$&start
    if clock_edge le start
      let const.missed_clk = missed_clk + 1
      let const.errors = errors + 1
      let const.capture_errors = capture_errors + 1
    else
      let before = clock_edge - 20e-12
      let after = clock_edge + 470e-12
      let kick_end = clock_edge + 500e-12
      meas tran level_before find v(out) at=$&before
      meas tran level_after find v(out) at=$&after
      meas tran kick integ i(Vkick) from=$&clock_edge to=$&kick_end
      meas tran capture_edge when v(clkb)=$&vmid rise=1 td=$&clock_edge
      if capture_edge gt clock_edge
        let held_at = clock_edge + 980e-12
        meas tran captured find v(capture) at=$&held_at
        if (captured gt vmid) ne want
          let const.capture_errors = capture_errors + 1
        end
        if capture_edge - clock_edge lt clkb_delay
          let const.clkb_delay = capture_edge - clock_edge
        end
      else
        let const.missed_clkb = missed_clkb + 1
        let const.capture_errors = capture_errors + 1
      end
      let got = level_after gt vmid
      let had = level_before gt vmid
      if got ne want
        let const.errors = errors + 1
      else
        if got ne had
          let out_edge = 0
          meas tran out_edge when v(out)=$&vmid cross=1 td=$&clock_edge
          if out_edge gt clock_edge
            let const.timed = timed + 1
            let resolve = out_edge - clock_edge
            if resolve gt resolve_worst
              let const.resolve_worst = resolve
            end
          end
        end
      end
      if abs(kick) gt kick_worst
        let const.kick_worst = abs(kick)
      end
    end
    let want = 1 - want
    let k = k + 1
  end
  meas tran supply_charge integ i(Vmeter) from=1n to=9n
  let energy = supply_charge*supply/8
  if energy gt energy_worst
    let const.energy_worst = energy
  end
  meas tran ref_high max v(ref) from=1n to=9.2n
  meas tran ref_low min v(ref) from=1n to=9.2n
  if ref_high - ref_low gt ripple_worst
    let const.ripple_worst = ref_high - ref_low
  end
  destroy all
end

* ---------------------------------------------------------------------------
* Input capacitance, clk low, Vref at half the supply
* ---------------------------------------------------------------------------

alterparam vref_frac = 0.5
reset
ac lin 1 1e9 1e9
let const.input_cap = imag(i(Vinput)/v(in))/(2*pi*1e9)
destroy all

* ---------------------------------------------------------------------------
* Trim offsets, bisection on the input offset at Vref half the supply
* ---------------------------------------------------------------------------
* Eleven halvings of +/-256 mV leave 0.25 mV. The decision of the second edge
* is used, after the SR latch has left its operating point. A search that
* never leaves one end of the range has found no offset.

foreach trim 0 63 28 36
  let low = -0.256
  let high = 0.256
  let step = 0
  while step < 11
    let const.middle = (low + high)/2
    alterparam vref_frac = 0.5
    alterparam swing = 0
    alterparam code = $trim
    alterparam in_offset = $&middle
    reset
    tran 1p 2n 0 5p
    meas tran decision find v(out) at=1.95n
    if decision gt vmid
      let const.high = middle
    else
      let const.low = middle
    end
    destroy all
    let step = step + 1
  end
  let offset_{$trim} = (low + high)/2
  let found_{$trim} = (high lt 0.256) and (low gt -0.256)
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let resolve_ps = resolve_worst*1e12
let decision_errors = errors
let clkb_delay_ps = clkb_delay*1e12
let trim_low_mv = offset_0*1e3
let trim_high_mv = offset_63*1e3
let trim_step_mv = (offset_36 - offset_28)*1e3/8
let energy_fj = energy_worst*1e15
let kickback_fc = kick_worst*1e15
let ref_ripple_mv = ripple_worst*1e3
let input_cap_ff = input_cap*1e15
if timed gt 0
  echo "resolve_ps = $&resolve_ps"
else
  echo "resolve: no output edge timed"
end
echo "decision_errors = $&decision_errors"
echo "capture_errors = $&capture_errors"
if missed_clk + missed_clkb eq 0
  echo "clkb_delay_ps = $&clkb_delay_ps"
else
  echo "clkb delay: $&missed_clk clk and $&missed_clkb clkb edges not found"
end
if found_0
  echo "trim_low_mv = $&trim_low_mv"
else
  echo "trim low: no offset within +/-256 mV at code 0"
end
if found_63
  echo "trim_high_mv = $&trim_high_mv"
else
  echo "trim high: no offset within +/-256 mV at code 63"
end
if found_28 and found_36
  echo "trim_step_mv = $&trim_step_mv"
else
  echo "trim step: no offset within +/-256 mV at code 28 or 36"
end
echo "energy_fj = $&energy_fj"
if missed_clk eq 0
  echo "kickback_fc = $&kickback_fc"
else
  echo "kick-back: $&missed_clk clk edges not found"
end
echo "ref_ripple_mv = $&ref_ripple_mv"
echo "input_cap_ff = $&input_cap_ff"
.endc
.end
