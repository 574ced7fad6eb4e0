serializer testbench: transmit clock arrival at the ten trees
* ---------------------------------------------------------------------------
* serializer.sp    tree skew, c1 pair skew and duty cycle
* ---------------------------------------------------------------------------

.include serializer_fixture.inc

* The data pin sends 0011 and the other trees 0101, so that the last
* latch-muxes of the trees load their clocks in different states.
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 {vdd}
Vd7 d7 0 {vdd}

* The first rank captures at the c4 fall at 3 ns, so the words reach the last
* ranks by 5 ns. The c1 rise at 5 ns comes with rises of c2 and c4, and the
* c1 fall at 5.5 ns comes alone. The trees see it about 440 ps later at slow.
.tran 20p 6.2n 0 20p

.control
set num_threads=1
option klu
save v(vdd) v(xdata.xtree.c1tl) v(xdata.xtree.c1cl)
+ v(xstrobe.xtrue.xtree.c1tl) v(xstrobe.xcomp.xtree.c1tl) v(xt1.c1tl) v(xt2.c1tl) v(xt3.c1tl)
+ v(xt4.c1tl) v(xt5.c1tl) v(xt6.c1tl) v(xt7.c1tl)
run

let supply = v(vdd)[0]
let half   = 0.5*supply

* ---------------------------------------------------------------------------
* Arrivals at the trees
* ---------------------------------------------------------------------------
* Each c1 edge is found after its bench source starts to move. A failed meas
* keeps its old value, so every arrival is cleared first and a missing edge
* leaves the bench without figures.

set trees = ( xdata.xtree.c1tl xstrobe.xtrue.xtree.c1tl xstrobe.xcomp.xtree.c1tl xt1.c1tl xt2.c1tl xt3.c1tl xt4.c1tl xt5.c1tl xt6.c1tl xt7.c1tl )
compose starts values 5.0e-9 5.5e-9
let missing = 0
let tree_skew = 0
let pair_skew = 0
let e = 0
while e lt 2
  let start = starts[e]
  let earliest = 1
  let latest = 0
  foreach tree $trees
    let arrival = 0
    meas tran arrival when v($tree)=$&half cross=1 td=$&start
    let missing = missing + (arrival le start)
    let earliest = (arrival lt earliest)*arrival + (arrival ge earliest)*earliest
    let latest = (arrival gt latest)*arrival + (arrival le latest)*latest
  end
  let spread = latest - earliest
  let tree_skew = (spread gt tree_skew)*spread + (spread le tree_skew)*tree_skew

  * true and complement at the data tree, same edge
  let true_arrival = 0
  let comp_arrival = 0
  meas tran true_arrival when v(xdata.xtree.c1tl)=$&half cross=1 td=$&start
  meas tran comp_arrival when v(xdata.xtree.c1cl)=$&half cross=1 td=$&start
  let missing = missing + (true_arrival le start) + (comp_arrival le start)
  let gap = abs(comp_arrival - true_arrival)
  let pair_skew = (gap gt pair_skew)*gap + (gap le pair_skew)*pair_skew
  let e = e + 1
end

* duty cycle of c1t at the data tree
let c1_rise = 0
let c1_fall = 0
meas tran c1_rise when v(xdata.xtree.c1tl)=$&half rise=1 td=5.0n
meas tran c1_fall when v(xdata.xtree.c1tl)=$&half fall=1 td=5.5n
let missing = missing + (c1_rise le 0) + (c1_fall le c1_rise)

let tree_skew_ps    = tree_skew*1e12
let c1_pair_skew_ps = pair_skew*1e12
let c1_duty_pct     = (c1_fall - c1_rise)/1e-9*100
if missing eq 0
  echo "tree_skew_ps = $&tree_skew_ps"
  echo "c1_pair_skew_ps = $&c1_pair_skew_ps"
  echo "c1_duty_pct = $&c1_duty_pct"
else
  echo "serializer: $&missing clock edges not found, no figures"
end
.endc

.end
