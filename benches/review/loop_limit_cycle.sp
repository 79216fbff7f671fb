* Case 3 study deck of the second review (issue 12), not a bench of the block: closed duty loop at K = 71 (37 dB), tran.
* Ideal elements only (a study of the plan's figures): vref-to-duty gain 1, two buffered RC sections at 1 kHz, EA with
* gain K and a pole at 10 kHz, its output clamped to the rails 0..1.8 V; vhalf an ideal 0.9 V; vref starts 10 mV off.
.param fp_hz=1k fea_hz=10k r=1meg
Vk k 0 dc 71
Vhalf vhalf 0 dc 0.9
* mean of sinv_out (duty x VDD): 0.9 V at the vref of 50 % duty (taken as 0.9 V here), gain 1, rails 0..1.8 V
Bd duty 0 v = max(0, min(1.8, 0.9 + (v(vref) - 0.9)))
R1 duty lpf_n1 {r}
C1 lpf_n1 0 {1/(2*3.14159265*fp_hz*r)}
Eb1 lpf_n1b 0 lpf_n1 0 1
R2 lpf_n1b lpf_out {r}
C2 lpf_out 0 {1/(2*3.14159265*fp_hz*r)}
* EA: -K (lpf_out - vhalf) about 0.9 V, clamped to the rails, then its 10 kHz pole (so vref stays within 0..1.8 V)
Bea ea_pre 0 v = max(0, min(1.8, 0.9 - v(k) * (v(lpf_out) - v(vhalf))))
R3 ea_pre vref {r}
C3 vref 0 {1/(2*3.14159265*fea_hz*r)}
.ic v(vref)=0.91 v(lpf_n1)=0.9 v(lpf_out)=0.9
.control
set num_threads=1
* a run that ends short of 20 ms stops the deck: meas max, min and avg clip their windows to the run, with no error
let tend = 0
* K = 71 (the EA's 37 dB), then K = 12 (6 dB under the critical 24) for contrast
tran 0.1u 20m 0 0.1u uic
let tend = time[length(time) - 1]
if tend < 20m * (1 - 1e-9)
  echo "loop_limit_cycle: the run at K = 71 ended at $&tend s, short of 20 ms"
  quit 1
end
echo "k = 71"
let duty_pct = v(duty) / 1.8 * 100
foreach figure dmax1 dmin1 dmax2 dmin2 dmax3 dmin3 dmax4 dmin4 duty_max_end_pct duty_min_end_pct t_a t_b
+ duty_window_19000us_pct duty_window_19060us_pct duty_window_19120us_pct
  let $figure = 1e99
end
* duty swing, peak to peak, over successive 0.25 ms windows from the 10 mV kick: growth into a bounded cycle
meas tran dmax1 max duty_pct from=0 to=0.25m
meas tran dmin1 min duty_pct from=0 to=0.25m
meas tran dmax2 max duty_pct from=0.25m to=0.5m
meas tran dmin2 min duty_pct from=0.25m to=0.5m
meas tran dmax3 max duty_pct from=0.5m to=0.75m
meas tran dmin3 min duty_pct from=0.5m to=0.75m
meas tran dmax4 max duty_pct from=0.75m to=1m
meas tran dmin4 min duty_pct from=0.75m to=1m
meas tran duty_max_end_pct max duty_pct from=18m to=20m
meas tran duty_min_end_pct min duty_pct from=18m to=20m
* period of the cycle from lpf_out's mean crossings late in the run
meas tran t_a when v(lpf_out)=0.9 rise=70
meas tran t_b when v(lpf_out)=0.9 rise=80
* what a duty bench's 2 us window (20 periods at 10 MHz) reads at three instants of the last cycle
meas tran duty_window_19000us_pct avg duty_pct from=19.000e-3 to=19.002e-3
meas tran duty_window_19060us_pct avg duty_pct from=19.060e-3 to=19.062e-3
meas tran duty_window_19120us_pct avg duty_pct from=19.120e-3 to=19.122e-3
foreach figure dmax1 dmin1 dmax2 dmin2 dmax3 dmin3 dmax4 dmin4 duty_max_end_pct duty_min_end_pct t_a t_b
+ duty_window_19000us_pct duty_window_19060us_pct duty_window_19120us_pct
  if $figure > 1e98
    echo "loop_limit_cycle: the run at K = 71 gave no $figure"
    quit 1
  end
end
let swing_0_025ms_pct = dmax1 - dmin1
let swing_025_05ms_pct = dmax2 - dmin2
let swing_05_075ms_pct = dmax3 - dmin3
let swing_075_1ms_pct = dmax4 - dmin4
let swing_18_20ms_pct = duty_max_end_pct - duty_min_end_pct
print swing_0_025ms_pct swing_025_05ms_pct swing_05_075ms_pct swing_075_1ms_pct swing_18_20ms_pct
let cycle_hz = 10 / (t_b - t_a)
print cycle_hz
* the second run in a fresh plot, so that no figure of the first stands in for it
destroy all
alter Vk dc = 12
let tend = 0
tran 0.1u 20m 0 0.1u uic
let tend = time[length(time) - 1]
if tend < 20m * (1 - 1e-9)
  echo "loop_limit_cycle: the run at K = 12 ended at $&tend s, short of 20 ms"
  quit 1
end
echo "k = 12"
let duty_pct = v(duty) / 1.8 * 100
foreach figure dmax1 dmin1 duty_max_end_pct duty_min_end_pct
  let $figure = 1e99
end
meas tran dmax1 max duty_pct from=0 to=0.25m
meas tran dmin1 min duty_pct from=0 to=0.25m
meas tran duty_max_end_pct max duty_pct from=18m to=20m
meas tran duty_min_end_pct min duty_pct from=18m to=20m
foreach figure dmax1 dmin1 duty_max_end_pct duty_min_end_pct
  if $figure > 1e98
    echo "loop_limit_cycle: the run at K = 12 gave no $figure"
    quit 1
  end
end
let swing_0_025ms_pct = dmax1 - dmin1
let swing_18_20ms_pct = duty_max_end_pct - duty_min_end_pct
print swing_0_025ms_pct swing_18_20ms_pct
.endc
.end
