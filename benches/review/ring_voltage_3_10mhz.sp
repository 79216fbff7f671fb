* Case 4 study deck of the second review (issue 12), not a bench of the block: one ring's voltage at 10 and at 3 MHz, tt 27 C.
* One current-fed three-inverter ring, pfet_01v8 W 7 L 0.8, nfet_01v8 W 6.8 L 0.8, bodies on the ring's own rails, an
* ideal current source into the top rail, bottom rail at 0; the current for each frequency by 5 proportional steps,
* the last of them within 1 % of the frequency.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.subckt inv a y top bot
XP y a top top sky130_fd_pr__pfet_01v8 w=7 l=0.8
XN y a bot bot sky130_fd_pr__nfet_01v8 w=6.8 l=0.8
.ends
Ib 0 top dc 1.5u
X1 n3 n1 top 0 inv
X2 n1 n2 top 0 inv
X3 n2 n3 top 0 inv
* uic starts n2 and n3 at 0 beside n1 at the top rail: one edge travels from the start. With every ring node at 0
* all three inverters rise at once; on cards with drawn diffusion areas the glitches that followed fell inside the
* window, and the 3 MHz search ended 19 % off.
.ic v(top)=0.9 v(n1)=0.9
.control
set num_threads=1
* a current-fed ring runs at f ~ I / (stages C V), so I <- I f_target / f converges in a few steps
let ib = 1.5u
let ib_a = vector(2)
let f_got_hz = vector(2)
let vring_got_v = vector(2)
let drift_got_pct = vector(2)
* kept in the const plot (assigned in place) so they outlive each destroyed tran plot
let ft = 0
let tstop = 0
let dt = 0
let step = 0
let tend = 0
let f_hz = 0
let drift_pct = 0
let ib_used = 0
let f_last = 0
let v_last = 0
let drift_last = 0
let k = 0
foreach ftarget 10e6 3e6
  let ft = $ftarget
  let step = 0
  while step < 5
    alter Ib dc = ib
    let tstop = 50 / ft
    let dt = 1 / (ft * 400)
    * each run in a fresh plot, so that a run that fails leaves no figure of the last one behind
    destroy all
    let tend = 0
    tran $&dt $&tstop uic
    * a short run stops the deck: meas avg clips its window to the run; $&tstop gives tran 6 digits
    let tend = time[length(time) - 1]
    if tend < tstop * (1 - 1e-5)
      echo "ring_voltage_3_10mhz: step $&step to $&ft Hz at $&ib A ended at $&tend s, short of $&tstop s"
      quit 1
    end
    let ta = 1e99
    let tm = 1e99
    let tb = 1e99
    meas tran ta when v(n1)=v(n2) rise=10
    meas tran tm when v(n1)=v(n2) rise=20
    meas tran tb when v(n1)=v(n2) rise=30
    if (ta > 1e98) or (tm > 1e98) or (tb > 1e98)
      echo "ring_voltage_3_10mhz: step $&step to $&ft Hz at $&ib A gave fewer than 30 rises"
      quit 1
    end
    let vring_v = 1e99
    meas tran vring_v avg v(top) from=ta to=tb
    if vring_v > 1e98
      echo "ring_voltage_3_10mhz: step $&step to $&ft Hz at $&ib A gave no ring voltage"
      quit 1
    end
    let f_hz = 20 / (tb - ta)
    * the window's two halves apart: the ring had not settled
    let drift_pct = 100 * abs((tb - tm) / (tm - ta) - 1)
    echo "step $&step ib_a $&ib f_hz $&f_hz vring_v $&vring_v drift_pct $&drift_pct"
    let ib_used = ib
    let f_last = f_hz
    let v_last = vring_v
    let drift_last = drift_pct
    let ib = ib * ft / f_hz
    let step = step + 1
  end
  * the last step within 1 % of its target, its window settled within 0.5 %
  if abs(f_last / ft - 1) > 0.01
    echo "ring_voltage_3_10mhz: the search to $&ft Hz ended at $&f_last Hz, more than 1 % off"
    quit 1
  end
  if drift_last > 0.5
    echo "ring_voltage_3_10mhz: the last step to $&ft Hz has its window halves $&drift_last % apart"
    quit 1
  end
  let ib_a[k] = ib_used
  let f_got_hz[k] = f_last
  let vring_got_v[k] = v_last
  let drift_got_pct[k] = drift_last
  let k = k + 1
  * start the next target from a proportional guess
  let ib = ib * 0.3
end
let ib_10mhz_a = ib_a[0]
let f_10mhz_hz = f_got_hz[0]
let vring_10mhz_v = vring_got_v[0]
let drift_10mhz_pct = drift_got_pct[0]
let ib_3mhz_a = ib_a[1]
let f_3mhz_hz = f_got_hz[1]
let vring_3mhz_v = vring_got_v[1]
let drift_3mhz_pct = drift_got_pct[1]
let current_ratio = ib_10mhz_a / ib_3mhz_a
let dvring_mv = 1000 * (vring_10mhz_v - vring_3mhz_v)
* the case's figure is n Vt ln(ratio); this is the slope the ring shows, to set beside n Vt (about 36 mV at n = 1.4)
let dvring_per_efold_mv = dvring_mv / ln(current_ratio)
* a level-2 output of two equal rings in series sits at 1.5 ring voltages, so its midpoint moves 1.5 times as much
let dmid_level2_mv = 1.5 * dvring_mv
* effective switched capacitance a node from f = I / (3 C V), for a hand check against Cox W L of the next gate
let c_eff_10mhz_ff = 1e15 * ib_10mhz_a / (3 * f_10mhz_hz * vring_10mhz_v)
print ib_10mhz_a f_10mhz_hz vring_10mhz_v drift_10mhz_pct ib_3mhz_a f_3mhz_hz vring_3mhz_v drift_3mhz_pct
print current_ratio dvring_mv dvring_per_efold_mv dmid_level2_mv c_eff_10mhz_ff
.endc
.end
