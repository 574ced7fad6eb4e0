vref settle bench
* ---------------------------------------------------------------------------
* vref_settle.sp    Vref full-scale step and kick-back ripple
* ---------------------------------------------------------------------------

.include vref_fixture.inc
.include vref_slicers.inc

.control
set num_threads=1

* code-63 level, the target of the step
alter vcodeval dc = 63
op
let target = v(vref)
set target_volts = $&target
alter vcodeval dc = 0

* ---------------------------------------------------------------------------
* Full-scale step with the slicers clocked
* ---------------------------------------------------------------------------
* Settling is judged against the code-63 operating point, so a shift of
* the mean by kick-back counts against it. Ripple is taken over the
* last 3 ns, three decisions on each clock phase.
tran 50p 72n
let error = abs(v(vref) - $target_volts)
let outside = error gt 3m
let window = time ge 69n
let ripple_mv = 1e3 * (vecmax(v(vref) - 10 * (1 - window)) - vecmin(v(vref) + 10 * (1 - window)))

* A Vref that never leaves the band made no step, so it gets no settling
* time rather than a negative one.
if vecmax(outside) gt 0.5
  let settle_ns = 1e9 * (vecmax(outside * time) - 2n)
  echo "settle_ns = $&settle_ns"
else
  echo "no step: Vref stays within 3 mV of the code-63 level"
end
echo "ripple_mv = $&ripple_mv"
.endc
.end
