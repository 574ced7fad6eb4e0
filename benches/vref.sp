vref bench
* ---------------------------------------------------------------------------
* vref.sp    Vref levels and output resistance at every code
* ---------------------------------------------------------------------------

.include vref_fixture.inc

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Levels and output resistance at every code
* ---------------------------------------------------------------------------
* Two dc sweeps over the code, the second with 10 uA drawn from vref. A
* sweep starts each point from the last solution, which costs far less
* than an op per code.
dc vcodeval 0 63 1
set levelplot = $curplot
alter itest dc = 10u
dc vcodeval 0 63 1
set loadplot = $curplot
alter itest dc = 0

let level = {$levelplot}.v(vref)
let supply = {$levelplot}.v(vdd)
let rout = ({$levelplot}.v(vref) - {$loadplot}.v(vref)) / 10u
let steps = level[1,63] - level[0,62]
let monotonic = vecmin(steps) gt 0
let low_pct = 100 * level[0] / supply[0]
let high_pct = 100 * level[63] / supply[0]
let step_max_pct = 100 * vecmax(steps) / supply[0]
let step_min_pct = 100 * vecmin(steps) / supply[0]
let rout_ohm = vecmax(rout)
let target = level[63]
set target_volts = $&target
echo "monotonic = $&monotonic"
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "rout_ohm = $&rout_ohm"
.endc
.end
