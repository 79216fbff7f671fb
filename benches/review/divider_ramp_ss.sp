* Case 1 study deck of the second review (issue 12), not a bench of the block: vhalf after a VDD ramp at ss -40 C.
* VDD 0 to 1.8 V in 10 us; 50 fF ideal capacitor on vhalf for the EA gate; gmin 1e-16 S, then the default 1e-12 S.
* (b) two diode-connected pfet_01v8 W 1 L 1, own n-wells; (a) four of them, own wells (for contrast); 1 ms fixed span.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.option gmin=1e-16
.subckt dp top bot body
* diode-connected pfet: source = top, drain = gate = bot
XM bot bot top body sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
Vdd vdd 0 pwl(0 0 10u 1.8)
* (b) two pfets, own wells
XB2 vdd vhalf_b vdd dp
XB1 vhalf_b 0 vhalf_b dp
Cb vhalf_b 0 50f
* (a) four pfets, own wells
XA4 vdd a3 vdd dp
XA3 a3 vhalf_a a3 dp
XA2 vhalf_a a1 vhalf_a dp
XA1 a1 0 a1 dp
Ca vhalf_a 0 50f
.control
set num_threads=1
* each run in a fresh plot, so that a run that fails leaves no figure of the last one behind. A run that ends short
* of 1 ms stops the deck: meas min reads what there is of the run, with no error.
foreach g 1e-16 1e-12
  option gmin=$g
  destroy all
  let tend = 0
  tran 10n 1m
  let tend = time[length(time) - 1]
  if tend < 1m * (1 - 1e-9)
    echo "divider_ramp_ss: the run at gmin $g ended at $&tend s, short of 1 ms"
    quit 1
  end
  echo "gmin = $g"
  let err_two = abs(v(vhalf_b) - 0.9)
  let err_four = abs(v(vhalf_a) - 0.9)
  foreach figure vhalf_two_10us_v vhalf_two_20us_v vhalf_two_1ms_v vhalf_four_10us_v vhalf_four_1ms_v
+ err_two_min_v err_four_min_v err_two_end_v err_four_end_v
    let $figure = 1e99
  end
  meas tran vhalf_two_10us_v find v(vhalf_b) at=10u
  meas tran vhalf_two_20us_v find v(vhalf_b) at=20u
  meas tran vhalf_two_1ms_v find v(vhalf_b) at=1m
  meas tran vhalf_four_10us_v find v(vhalf_a) at=10u
  meas tran vhalf_four_1ms_v find v(vhalf_a) at=1m
  meas tran err_two_min_v min err_two
  meas tran err_four_min_v min err_four
  meas tran err_two_end_v find err_two at=1m
  meas tran err_four_end_v find err_four at=1m
  foreach figure vhalf_two_10us_v vhalf_two_20us_v vhalf_two_1ms_v vhalf_four_10us_v vhalf_four_1ms_v
+ err_two_min_v err_four_min_v err_two_end_v err_four_end_v
    if $figure > 1e98
      echo "divider_ramp_ss: the run at gmin $g gave no $figure"
      quit 1
    end
  end
  let within_10mv_ever_two = err_two_min_v lt 0.01
  let within_10mv_ever_four = err_four_min_v lt 0.01
  let within_10mv_at_1ms_two = err_two_end_v lt 0.01
  let within_10mv_at_1ms_four = err_four_end_v lt 0.01
  print within_10mv_ever_two within_10mv_ever_four within_10mv_at_1ms_two within_10mv_at_1ms_four
  * the last time the error falls through 10 mV, where it ever gets within 10 mV in the span
  if within_10mv_ever_two
    let settle_two_s = 1e99
    meas tran settle_two_s when err_two=0.01 fall=last
    if settle_two_s > 1e98
      echo "divider_ramp_ss: the run at gmin $g gave no settle_two_s"
      quit 1
    end
  end
  if within_10mv_ever_four
    let settle_four_s = 1e99
    meas tran settle_four_s when err_four=0.01 fall=last
    if settle_four_s > 1e98
      echo "divider_ramp_ss: the run at gmin $g gave no settle_four_s"
      quit 1
    end
  end
end
.endc
.end
