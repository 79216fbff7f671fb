* The first filter node under the clock's square wave: the body of the decks pres_duty_{tt,ss,ff}.sp (design review
* R13), which give the kit corner and the temperature. A study of the plan's pseudo-resistor, not a bench of the block.
* Pair: two diode-connected pfet_01v8 W 0.42 L 2 back to back, each body on its own outer terminal, middle node mid
* free, no diffusion areas (as the case was stated). Drive: 0/1.8 V, 100 ns period (10 MHz), 1 ns edges, above VDD/2
* for duty x 100 ns. Vx holds the filter node x.
.param duty=0.5 level=0.9
Vin in 0 dc 0 pulse(0 1.8 0 1n 1n {duty*100n - 1n} 100n)
Vx x 0 dc {level}
XA mid mid in in sky130_fd_pr__pfet_01v8 w=0.42 l=2
XB mid mid x x sky130_fd_pr__pfet_01v8 w=0.42 l=2
.ic v(mid)=0.67
.control
set num_threads=1
* x for a duty is the held level at which Vx carries zero mean current. mid settles in the first 20 us of a run and
* the mean is read over two windows of 200 periods each; their difference is what is left of the settling. Each
* window starts and ends 90 ns after a rising edge, in the low phase: on an edge the current spikes to microamperes,
* and a sliver more or less of a spike moved the mean by 3e-15 A. A run that ends short of its last window stops
* the deck, since ngspice's meas avg clips a window to the run, or reads 0 past its end, with no error.
* reset re-loads the circuit and clears its options, so each run gives its own option line after it, written out in
* full: gmin far under the pair's own conductance (about 0.3 nS at ss -40 C), and the tolerances of its block.
let stop = 60.1u
let t1 = 20.09u
let t2 = 40.09u
let t3 = 60.09u
let tend = 0
let duties = vector(3)
let duties[0] = 0.45
let duties[1] = 0.5
let duties[2] = 0.55
* six runs a duty: (1) x = 0.89 and 0.91 V at ngspice's default tolerances (reltol 1e-3, abstol 1e-12 A), the
* exploration's method; (2) the same at reltol 1e-6 and abstol 1e-16 A, where the mean (a few pA) lies far above
* what the tolerances leave, then one run at the secant root of those two, whose current is the residual; (3) a run
* at that root under gear (abstol 1e-15 A), whose current gives the root's shift
let levels = vector(6)
let levels[0] = 0.89
let levels[1] = 0.91
let levels[2] = 0.89
let levels[3] = 0.91
let i_run = vector(6)
let settle_run = vector(6)
let x_default = vector(3)
let x_fine = vector(3)
let resid_mv = vector(3)
let settle_mv = vector(3)
let i_gear = vector(3)
let g_s = 0
let g_pair_s = 0
let g_default_s = 0
let dk = 0
let xl = 0
let j = 0
let k = 0
while k < 3
  let dk = duties[k]
  alterparam duty = $&dk
  let j = 0
  while j < 6
    let xl = levels[j]
    if j > 3
      let xl = 0.89 + 0.02 * i_run[2] / (i_run[2] - i_run[3])
    end
    alterparam level = $&xl
    reset
    if j < 2
      option method=trap gmin=1e-18 reltol=1e-3 abstol=1e-12 chgtol=1e-14
    else
      if j < 5
        option method=trap gmin=1e-18 reltol=1e-6 abstol=1e-16 chgtol=1e-19
      else
        * gear at abstol 1e-16 A stopped on 'timestep too small' at ss -40 C; 1e-15 A is still far under the pA mean
        option method=gear gmin=1e-18 reltol=1e-6 abstol=1e-15 chgtol=1e-18
      end
    end
    let tend = 0
    tran 1n $&stop uic
    let tend = time[length(time) - 1]
    if tend < t3
      echo "pres_duty: run $&j at duty $&dk, x $&xl V ended at $&tend s, short of $&t3 s"
      quit 1
    end
    let ia = 1e99
    let ib = 1e99
    meas tran ia avg i(Vx) from=$&t1 to=$&t2
    meas tran ib avg i(Vx) from=$&t2 to=$&t3
    if (ia > 1e98) or (ib > 1e98)
      echo "pres_duty: run $&j at duty $&dk, x $&xl V gave no mean current"
      quit 1
    end
    let i_run[j] = (ia + ib) / 2
    let settle_run[j] = abs(ia - ib)
    destroy all
    let j = j + 1
  end
  let x_default[k] = 0.89 + 0.02 * i_run[0] / (i_run[0] - i_run[1])
  let x_fine[k] = 0.89 + 0.02 * i_run[2] / (i_run[2] - i_run[3])
  let g_s = (i_run[2] - i_run[3]) / 0.02
  let resid_mv[k] = 1000 * i_run[4] / g_s
  let settle_mv[k] = 1000 * vecmax(settle_run[2,3]) / g_s
  let i_gear[k] = i_run[5]
  if k = 1
    let g_default_s = (i_run[0] - i_run[1]) / 0.02
    let g_pair_s = g_s
  end
  let k = k + 1
end

* (4) the pair's .dc current alone, mid at its DC level for each held x: the x where duty x I(in = 1.8 V) +
* (1 - duty) x I(in = 0) is zero, which would hold if mid followed the square wave
reset
option method=trap gmin=1e-18 reltol=1e-6 abstol=1e-16 chgtol=1e-19
alter Vin dc = 1.8
dc Vx 0.8 1.0 0.5m
let i_high = i(Vx)
alter Vin dc = 0
dc Vx 0.8 1.0 0.5m
let i_low = i(Vx)
let i_dc45 = 0.45 * dc1.i_high + 0.55 * i_low
let i_dc50 = 0.5 * dc1.i_high + 0.5 * i_low
let i_dc55 = 0.55 * dc1.i_high + 0.45 * i_low
let x_dc45 = 1e99
let x_dc50 = 1e99
let x_dc55 = 1e99
meas dc x_dc45 when i_dc45=0
meas dc x_dc50 when i_dc50=0
meas dc x_dc55 when i_dc55=0
if (x_dc45 > 1e98) or (x_dc50 > 1e98) or (x_dc55 > 1e98)
  echo "pres_duty: the .dc currents cross zero nowhere in 0.8-1.0 V"
  quit 1
end
let slope_dc_v = (x_dc55 - x_dc45) / 0.1

let x45_default_v = x_default[0]
let x50_default_v = x_default[1]
let x55_default_v = x_default[2]
let slope_default_v = (x_default[2] - x_default[0]) / 0.1
let x45_v = x_fine[0]
let x50_v = x_fine[1]
let x55_v = x_fine[2]
let slope_v = (x_fine[2] - x_fine[0]) / 0.1
let resid_max_mv = vecmax(abs(resid_mv))
let settle_max_mv = vecmax(settle_mv)
let slope_gear_v = slope_v + (i_gear[2] - i_gear[0]) / (g_pair_s * 0.1)
let dc_over_tran = slope_dc_v / slope_v
let default_over_tran = slope_default_v / slope_v
* a linear resistor moves x by the full 1.8 V per unit of duty
let linear_over_pair = 1.8 / slope_v
let duty_pct_per_mv = 0.1 / slope_v
* one print a figure: a print of vectors from two plots names each with its plot
print x45_default_v
print x50_default_v
print x55_default_v
print slope_default_v
print g_default_s
print x45_v
print x50_v
print x55_v
print slope_v
print g_pair_s
print resid_max_mv
print settle_max_mv
print slope_gear_v
print x_dc45
print x_dc50
print x_dc55
print slope_dc_v
print dc_over_tran
print default_over_tran
print linear_over_pair
print duty_pct_per_mv
.endc
