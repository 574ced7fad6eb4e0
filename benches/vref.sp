vref bench
* ---------------------------------------------------------------------------
* vref.sp    Vref levels and output resistance at every code
* ---------------------------------------------------------------------------

.include vref_fixture.inc
.include ../spice/levels/rx_pin_load.spice

* ---------------------------------------------------------------------------
* Sixteen slicers on Vref, as the load pins of eight receive pins
* ---------------------------------------------------------------------------
* At DC a slicer loads Vref only through the leakage of its Vref-side
* devices, which rx_pin_load holds with the cell's sizes and junctions. At
* typical, eight load pins read the same levels as sixteen whole slicers to
* 1 uV, in a quarter of the time. Clocks and cal are low, as at the start of
* the settle bench.
VCLKL   clkl    0       0
VCALL   call    0       0
XLOADS  vref clkl clkl clkl call vss vdd vss rx_pin_load m=8

.control
set num_threads=1

* The steps are 10 mV, so the sweep solves to 1 uV rather than to the
* default relative tolerance, which moves a step by up to 0.07% of the
* supply.
option reltol=1e-6 vntol=1e-9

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
