* Case 4 study deck of the second review (issue 12), not a bench of the block: lock of two rings in series at 10 and 3 MHz.
* Two current-fed three-inverter rings in series (pfet_01v8 W 7 L 0.8, nfet_01v8 W 6.8 L 0.8, bodies on each ring's rails),
* ideal current source into the top at the one-ring currents of ring_voltage_3_10mhz.sp; tt_mm 27 C, seeds 1..16.
* Periods averaged over periods 40 to 140 of each ring; spread = (max - min) / mean; locked = spread <= 0.5 %.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.subckt inv a y top bot
XP y a top top sky130_fd_pr__pfet_01v8 w=7 l=0.8
XN y a bot bot sky130_fd_pr__nfet_01v8 w=6.8 l=0.8
.ends
.subckt ring top bot o1 o2 o3
X1 o3 o1 top bot inv
X2 o1 o2 top bot inv
X3 o2 o3 top bot inv
.ends
Ib 0 t2 dc 1.582u
XR1 t1 0 a1 b1 c1 ring
XR2 t2 t1 a2 b2 c2 ring
* each ring kicked: node 1 at its ring's top rail, nodes 2 and 3 at its bottom rail, so that one edge travels in each
.ic v(t1)=0.9 v(t2)=1.85 v(a1)=0.9 v(b1)=0 v(c1)=0 v(a2)=1.85 v(b2)=0.9 v(c2)=0.9
.control
set num_threads=1
let samples = 16
* bias from ring_voltage_3_10mhz.sp (tt 27 C, one ring): 1.582 uA for 10 MHz, 0.3747 uA for 3 MHz
let spread_10 = vector(16)
let spread_3 = vector(16)
let f_10 = vector(16)
let f_3 = vector(16)
let mid2_10 = vector(16)
let mid2_3 = vector(16)
let vstack_10 = vector(16)
let vstack_3 = vector(16)
let tstop = 0
let tend = 0
let s = 1
while s <= samples
  setseed $&s
  mc_source
  let j = 0
  foreach ibias 1.582u 0.3747u
    alter Ib dc = $ibias
    let tend = 0
    if j = 0
      let tstop = 15u
      tran 0.5n 15u uic
    else
      let tstop = 50u
      tran 1.67n 50u uic
    end
    * a short run stops the deck: meas avg clips its window to the run
    let tend = time[length(time) - 1]
    if tend < tstop * (1 - 1e-9)
      echo "stack_lock_3_10mhz_mc: seed $&s at $ibias A ended at $&tend s, short of $&tstop s"
      quit 1
    end
    foreach figure ta1 tb1 ta2 tb2 vt1 vt2
      let $figure = 1e99
    end
    meas tran ta1 when v(a1)=v(b1) rise=40
    meas tran tb1 when v(a1)=v(b1) rise=140
    meas tran ta2 when v(a2)=v(b2) rise=40
    meas tran tb2 when v(a2)=v(b2) rise=140
    if (ta1 > 1e98) or (tb1 > 1e98) or (ta2 > 1e98) or (tb2 > 1e98)
      echo "stack_lock_3_10mhz_mc: seed $&s at $ibias A gave fewer than 140 rises of a ring"
      quit 1
    end
    let p1 = (tb1 - ta1) / 100
    let p2 = (tb2 - ta2) / 100
    let spread = 100 * abs(p1 - p2) / ((p1 + p2) / 2)
    * midpoint of a level-2 output: halfway between its rails t1 and t2
    meas tran vt1 avg v(t1) from=ta1 to=tb1
    meas tran vt2 avg v(t2) from=ta1 to=tb1
    if (vt1 > 1e98) or (vt2 > 1e98)
      echo "stack_lock_3_10mhz_mc: seed $&s at $ibias A gave no rail voltage"
      quit 1
    end
    if j = 0
      let spread_10[s - 1] = spread
      let f_10[s - 1] = 2 / (p1 + p2)
      let mid2_10[s - 1] = (vt1 + vt2) / 2
      let vstack_10[s - 1] = vt2
    else
      let spread_3[s - 1] = spread
      let f_3[s - 1] = 2 / (p1 + p2)
      let mid2_3[s - 1] = (vt1 + vt2) / 2
      let vstack_3[s - 1] = vt2
    end
    let fs = 2 / (p1 + p2)
    echo "sample $&s ibias $ibias f_hz $&fs spread_pct $&spread"
    let j = j + 1
    destroy all
  end
  let s = s + 1
end
let locked_10mhz_count = mean(spread_10 le 0.5) * samples
let locked_3mhz_count = mean(spread_3 le 0.5) * samples
let locked_both_count = mean((spread_10 le 0.5) * (spread_3 le 0.5)) * samples
let spread_10mhz_max_pct = vecmax(spread_10)
let spread_3mhz_max_pct = vecmax(spread_3)
let spread_10mhz_mean_pct = mean(spread_10)
let spread_3mhz_mean_pct = mean(spread_3)
let f_10mhz_mean_hz = mean(f_10)
let f_3mhz_mean_hz = mean(f_3)
let vstack_10mhz_mean_v = mean(vstack_10)
let vstack_3mhz_mean_v = mean(vstack_3)
let dmid_level2_mean_mv = 1000 * mean(mid2_10 - mid2_3)
print spread_10 spread_3
print locked_10mhz_count locked_3mhz_count locked_both_count
print spread_10mhz_max_pct spread_3mhz_max_pct spread_10mhz_mean_pct spread_3mhz_mean_pct
print f_10mhz_mean_hz f_3mhz_mean_hz vstack_10mhz_mean_v vstack_3mhz_mean_v dmid_level2_mean_mv
.endc
.end
