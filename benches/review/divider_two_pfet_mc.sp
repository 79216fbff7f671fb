* Case 1 study deck of the second review (issue 12), not a bench of the block: vhalf mismatch spread, tt_mm 27 C.
* (b) two diode-connected pfet_01v8 W 1 L 1, own n-wells, 1.8 V; 30 samples, seeds 1..30 (setseed + mc_source), one op each.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.option gmin=1e-16
.subckt dp top bot body
* diode-connected pfet: source = top, drain = gate = bot
XM bot bot top body sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
Vdd vdd 0 1.8
XB2 vdd vhalf vdd dp
XB1 vhalf 0 vhalf dp
.control
set num_threads=1
let samples = 30
let vh = vector(30)
let vs = 0
let s = 1
* each op in a fresh plot: a failed op leaves no figure behind, not the last sample's
while s <= samples
  setseed $&s
  mc_source
  destroy all
  let vs = 1e99
  op
  let vs = v(vhalf)
  if vs > 1e98
    echo "divider_two_pfet_mc: the op of seed $&s gave no vhalf"
    quit 1
  end
  let vh[s - 1] = vs
  let s = s + 1
end
let vhalf_mean_v = mean(vh)
let vhalf_sigma_mv = 1000 * sqrt(mean((vh - vhalf_mean_v)^2) * samples / (samples - 1))
* samples all alike: the seeds drew no mismatch
if vhalf_sigma_mv < 1e-6
  echo "divider_two_pfet_mc: the $&samples samples gave one vhalf"
  quit 1
end
let vhalf_min_v = vecmin(vh)
let vhalf_max_v = vecmax(vh)
print vhalf_mean_v vhalf_sigma_mv vhalf_min_v vhalf_max_v
.endc
.end
