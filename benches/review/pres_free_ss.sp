* R13 study deck of the design review, not a bench of the block: the second simulation beside pres_duty_ss.sp. The
* first filter node is left free on a capacitor until it settles, ss -40 C, at duty 0.45 and 0.55.
* Pair and drive as in pres_duty.inc; x on an ideal capacitor, starting at 0.9 V (the level at duty 0.5), not at
* either answer. 250 fF (tau = C / G about 0.83 ms at the pair's 0.3 nS) for 2.4 ms is the check; 50 fF for 1.2 ms,
* about what a 1 kHz first section needs at that conductance, shows what the node's own ripple does to its level.
* x is its mean over the last three eighths of a run, an eighth at a time; the exponential through the three
* (Aitken's extrapolation) gives the level it settles to, and the last two what drift is left. A run that ends short
* of its stop time stops the deck: ngspice's meas avg clips a window to the run, or reads 0 past it.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param duty=0.5 cx=250f
Vin in 0 dc 0 pulse(0 1.8 0 1n 1n {duty*100n - 1n} 100n)
Cx x 0 {cx}
XA mid mid in in sky130_fd_pr__pfet_01v8 w=0.42 l=2
XB mid mid x x sky130_fd_pr__pfet_01v8 w=0.42 l=2
.ic v(mid)=0.67 v(x)=0.9
.control
set num_threads=1
* runs in the order 250 fF at duty 0.45 and 0.55, then 50 fF at duty 0.45 and 0.55
let caps = vector(4)
let caps[0] = 250e-15
let caps[1] = 250e-15
let caps[2] = 50e-15
let caps[3] = 50e-15
let stops = vector(4)
let stops[0] = 2.4e-3
let stops[1] = 2.4e-3
let stops[2] = 1.2e-3
let stops[3] = 1.2e-3
let duties = vector(4)
let duties[0] = 0.45
let duties[1] = 0.55
let duties[2] = 0.45
let duties[3] = 0.55
let x_last = vector(4)
let x_settled = vector(4)
let drift_mv = vector(4)
let ripple_mv = vector(4)
let ck = 0
let dk = 0
let stop = 0
let t5 = 0
let t6 = 0
let t7 = 0
let tp = 0
let tend = 0
let k = 0
while k < 4
  let ck = caps[k]
  let dk = duties[k]
  let stop = stops[k]
  let t5 = stop * 5 / 8
  let t6 = stop * 6 / 8
  let t7 = stop * 7 / 8
  let tp = stop - 100n
  alterparam cx = $&ck
  alterparam duty = $&dk
  reset
  * after reset, which clears the options: the tolerances under which pres_duty.inc's held-node search converged
  option method=trap gmin=1e-18 reltol=1e-6 abstol=1e-16 chgtol=1e-19
  let tend = 0
  tran 1n $&stop uic
  let tend = time[length(time) - 1]
  if tend < stop * (1 - 1e-9)
    echo "pres_free_ss: the run on $&ck F at duty $&dk ended at $&tend s, short of $&stop s"
    quit 1
  end
  let w1 = 1e99
  let w2 = 1e99
  let w3 = 1e99
  let top = 1e99
  let bottom = 1e99
  meas tran w1 avg v(x) from=$&t5 to=$&t6
  meas tran w2 avg v(x) from=$&t6 to=$&t7
  meas tran w3 avg v(x) from=$&t7 to=$&stop
  meas tran top max v(x) from=$&tp to=$&stop
  meas tran bottom min v(x) from=$&tp to=$&stop
  if (w1 > 1e98) or (w2 > 1e98) or (w3 > 1e98) or (top > 1e98) or (bottom > 1e98)
    echo "pres_free_ss: the run on $&ck F at duty $&dk gave no level of x"
    quit 1
  end
  let x_last[k] = w3
  * Aitken's extrapolation: the limit of an exponential sampled at three equal steps
  let x_settled[k] = w3 - (w3 - w2) * (w3 - w2) / ((w3 - w2) - (w2 - w1))
  let drift_mv[k] = 1000 * (w3 - w2)
  let ripple_mv[k] = 1000 * (top - bottom)
  destroy all
  let k = k + 1
end
let x45_free_v = x_settled[0]
let x55_free_v = x_settled[1]
let x45_free_last_v = x_last[0]
let x55_free_last_v = x_last[1]
let slope_free_v = (x_settled[1] - x_settled[0]) / 0.1
let slope_free_last_v = (x_last[1] - x_last[0]) / 0.1
let drift_free_mv = vecmax(abs(drift_mv[0,1]))
let ripple_free_mv = vecmax(ripple_mv[0,1])
let x45_free_50ff_v = x_settled[2]
let x55_free_50ff_v = x_settled[3]
let slope_free_50ff_v = (x_settled[3] - x_settled[2]) / 0.1
let drift_free_50ff_mv = vecmax(abs(drift_mv[2,3]))
let ripple_free_50ff_mv = vecmax(ripple_mv[2,3])
print x45_free_v
print x55_free_v
print x45_free_last_v
print x55_free_last_v
print slope_free_v
print slope_free_last_v
print drift_free_mv
print ripple_free_mv
print x45_free_50ff_v
print x55_free_50ff_v
print slope_free_50ff_v
print drift_free_50ff_mv
print ripple_free_50ff_mv
.endc
.end
