slicer offset bench
* ---------------------------------------------------------------------------
* slicer.sp    slicer offset before and after the trim search
* ---------------------------------------------------------------------------

.param vref_frac=0.5
.param vref_level={vdd*vref_frac}
.csparam supply={vdd}

* ---------------------------------------------------------------------------
* Supplies and static controls
* ---------------------------------------------------------------------------

Vsupply  vdd       0         {vdd}
Vcal     cal       0         0
Vpark    park      0         0
Vtrim0   trim0     0         0
Vtrim1   trim1     0         0
Vtrim2   trim2     0         0
Vtrim3   trim3     0         0
Vtrim4   trim4     0         0
Vtrim5   trim5     0         {vdd}

* ---------------------------------------------------------------------------
* Clocks, 1 GHz, clk rising at 0.1 ns + k ns and clkb half a period later
* ---------------------------------------------------------------------------

Vclock   clock_drive 0       PULSE({vdd} 0 0.1n 40p 40p 460p 1n)
Vclockb  clockb_drive 0      PULSE({vdd} 0 0.6n 40p 40p 460p 1n)
XCLK     clk clock_drive vdd 0 sg13g2_inv_4
XCLKB    clkb clockb_drive vdd 0 sg13g2_inv_4

* ---------------------------------------------------------------------------
* Reference and a static input
* ---------------------------------------------------------------------------
* Cshare is the slicer's share of the 20.7 pF on Vref (16 slicers).

Vref     ref_source 0        {vref_level}
Rref     ref_source ref      1k
Cshare   ref       0         1.29p
Vdata    data_source 0       {vref_level}
Rdata    data_source in      50

* ---------------------------------------------------------------------------
* Slicer and its flip-flop
* ---------------------------------------------------------------------------

XDUT     in ref clk cal park trim0 trim1 trim2 trim3 trim4 trim5 out vdd 0 rx_slicer
* the deserializer's first flip-flop
XFF      capture clkb out vdd vdd 0 sg13g2_dfrbpq_1


.control
set num_threads=1
option noinit
save v(capture)

* ---------------------------------------------------------------------------
* Settings and running state
* ---------------------------------------------------------------------------
* Each Vref level is one transient with the clocks running, as in
* calibration. The deck pauses it after every step, counts the step's
* decisions, sets the next step's sources and resumes, which saves an
* operating point a step. A step is one settling cycle and then
* `decisions` counted cycles, each read from the flip-flop just before the
* next clkb edge, and it decides 1 on a strict majority as the logic does.
*
* The logic takes a majority of 16 decisions a step. The deck adds no
* noise, so those decisions see the same input and differ only through
* what the decision before left on the slicer and on Vref. One counted
* decision after one settling decision therefore stands for the 15 of the
* 16 that follow a decision at the same input. The settling cycle stays
* because the slicer remembers its previous decision at 75% Vref. In three
* mismatch samples at typical, single decisions with the sources changed
* 300 ps ahead of the clock edge moved two of the three codes there by 2
* and 3 and the raw thresholds by up to 2 mV, and with the sources changed
* 150 ps ahead the check at codes 0 and 63 failed in all three. With the
* slicer before its offset redesign, a 10 ps time step gave the same codes
* and thresholds as 5 ps, where 20 ps moved a threshold by 2.5 mV.
*
* A level's state lives in the const plot. Within the steps the paused
* transient's plot is current, so a write names the const plot, and only
* a vector that already exists there can be written that way.

let decisions = 1
let max_step = 10e-12
let cycle = 1 + decisions
let vmid = supply/2
let stop_time = (50*cycle + 2)*1e-9
let fraction = 0
let vref_level = 0
let stage = 0
let index = 0
let step = 0
let low = 0
let high = 0
let half = 0
let steps = 0
let middle = 0
let trial = 0
let final = 0
let bit = 0
let flags = 0
let ones = 0
let decision = 0
let read = 0
let rest = 0
let drive = 0
let edge = 0
let unbracketed = 0
let split = 0
foreach level 25 50 75
  let offset_raw_{$level}_mv = 0
  let offset_trimmed_{$level}_mv = 0
  let trim_code_{$level} = 0
  let cal_flags_{$level} = 0
end

foreach level 25 50 75
  let fraction = $level/100
  alterparam vref_frac = $&fraction
  reset
  let vref_level = supply*fraction
  let stage = 0
  let index = 0
  let step = 0
  let half = 0.064
  let steps = 8
  let low = -half
  let high = half
  let final = 0
  let bit = 32
  let flags = 0
  delete all
  stop when time > 0.5e-9
  tran 1p $&stop_time 0 $&max_step

  while stage lt 3

* ---------------------------------------------------------------------------
* Sources of the step
* ---------------------------------------------------------------------------
* Stage 0 bisects the raw threshold at code 32, stage 1 runs the trim
* search in calibration mode and stage 2 bisects the trimmed threshold at
* the final code, all on the input's offset from Vref.
*
* The search follows the logic. Codes 0 and 63 must decide 1 and 0 (Vref
* on both inputs lies above and below the threshold). Six steps then set
* the code bits from bit 5 down, keeping a bit whose trial decides 1, and
* the final code minus and plus 4, limited to 0 and 63, must again decide
* 1 and 0. A polarity failure ends the search at code 32.

    let const.trial = 32
    let const.drive = 0
    let const.middle = 0
    if stage eq 1
      let const.drive = supply
      if index eq 0
        let const.trial = 0
      end
      if index eq 1
        let const.trial = 63
      end
      if index ge 2 and index le 7
        let const.trial = final + bit
      end
      if index eq 8
        let const.trial = final - 4
        if trial lt 0
          let const.trial = 0
        end
      end
      if index eq 9
        let const.trial = final + 4
        if trial gt 63
          let const.trial = 63
        end
      end
    else
      let const.middle = (low + high)/2
      if stage eq 2
        let const.trial = final
      end
    end
    alter vcal dc = $&drive
    let const.drive = vref_level + middle
    alter vdata dc = $&drive
    let const.rest = trial
    foreach place 0 1 2 3 4 5
      let const.drive = supply*(rest - 2*floor(rest/2))
      let const.rest = floor(rest/2)
      alter vtrim$place dc = $&drive
    end

* ---------------------------------------------------------------------------
* Run to the step's last capture and count its decisions
* ---------------------------------------------------------------------------

    let const.read = 0.95e-9 + (step + 1)*cycle*1e-9
    delete all
    stop when time > $&read
    resume
    let const.ones = 0
    let k = (step + 1)*cycle - decisions + 1
    while k le (step + 1)*cycle
      let held = 0.95e-9 + k*1e-9
      meas tran captured find v(capture) at=$&held
      if captured gt vmid
        let const.ones = ones + 1
      end
      let k = k + 1
    end
    let const.decision = 2*ones gt decisions
    if ones gt 0 and ones lt decisions
      let const.split = split + 1
    end

* ---------------------------------------------------------------------------
* Next step
* ---------------------------------------------------------------------------
* A bisection takes eight halvings of +/-64 mV for the raw threshold and
* six of +/-16 mV for the trimmed one, both ending within 0.25 mV. A
* threshold that ends at its bracket's edge is searched again over +/-256
* mV in ten halvings, and one that ends at that bracket's edge is not
* printed.

    let const.index = index + 1
    if stage eq 1
      if (index eq 1 or index eq 9) and decision eq 0
        let const.flags = flags + 1
      end
      if (index eq 2 or index eq 10) and decision eq 1
        let const.flags = flags + 1
      end
      if index ge 3 and index le 8
        if decision eq 1
          let const.final = trial
        end
        let const.bit = bit/2
      end
      if (index eq 2 and flags gt 0) or index eq 10
        if index eq 2
          let const.final = 32
        end
        let const.stage = 2
        let const.index = 0
        let const.half = 0.016
        let const.steps = 6
        let const.low = -half
        let const.high = half
      end
    else
      if decision eq 1
        let const.high = middle
      else
        let const.low = middle
      end
      if index eq steps
        let const.edge = low eq -half or high eq half
        if edge and half lt 0.256
          let const.index = 0
          let const.half = 0.256
          let const.steps = 10
          let const.low = -half
          let const.high = half
        else
          if edge
            let const.unbracketed = unbracketed + 1
          end
          if stage eq 0
            let const.offset_raw_{$level}_mv = (low + high)/2*1e3
            let const.stage = 1
            let const.index = 0
          else
            let const.offset_trimmed_{$level}_mv = (low + high)/2*1e3
            let const.stage = 3
          end
        end
      end
    end
    let const.step = step + 1
  end
  let const.trim_code_{$level} = final
  let const.cal_flags_{$level} = flags
  destroy all
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The offset is the input's threshold less Vref, and the bench's figures
* are the worst magnitudes over the three levels.

let offset_raw_mv = abs(offset_raw_25_mv)
let offset_trimmed_mv = abs(offset_trimmed_25_mv)
foreach level 50 75
  let shown = abs(offset_raw_{$level}_mv)
  if shown gt offset_raw_mv
    let offset_raw_mv = shown
  end
  let shown = abs(offset_trimmed_{$level}_mv)
  if shown gt offset_trimmed_mv
    let offset_trimmed_mv = shown
  end
end
let cal_flags = cal_flags_25 + cal_flags_50 + cal_flags_75
foreach level 25 50 75
  let shown = trim_code_{$level}
  echo "trim_code_{$level} = $&shown"
end
echo "cal_flags = $&cal_flags"
echo "split_steps = $&split"
if unbracketed gt 0
  echo "a threshold lies beyond +/-256 mV, so no offset is printed"
else
  foreach level 25 50 75
    let shown = offset_raw_{$level}_mv
    echo "offset_raw_{$level}_mv = $&shown"
  end
  foreach level 25 50 75
    let shown = offset_trimmed_{$level}_mv
    echo "offset_trimmed_{$level}_mv = $&shown"
  end
  echo "offset_raw_mv = $&offset_raw_mv"
  echo "offset_trimmed_mv = $&offset_trimmed_mv"
end
.endc
.end
