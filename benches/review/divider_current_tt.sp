* Case 1 study deck of the second review (issue 12), not a bench of the block: VDD/2 divider current at tt 27 C.
* (a) four diode-connected pfet_01v8 W 1 L 1 in series under 1.8 V, bodies on own sources (own wells) and all on VDD;
* (b) two diode-connected pfet_01v8 W 1 L 1, each in its own n-well (body = own source), 0.9 V across each.
* Diffusions as a one-contact layout draws them (0.29 um long): ad = as = 0.29, pd = ps = 2.58 (um).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param dw=1 dl=1
.subckt dp top bot body
* diode-connected pfet: source = top, drain = gate = bot
XM bot bot top body sky130_fd_pr__pfet_01v8 w={dw} l={dl} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
* (a) own wells
Vdda vdda 0 1.8
XA4 vdda a3 vdda dp
XA3 a3 a2 a3 dp
XA2 a2 a1 a2 dp
XA1 a1 0 a1 dp
* (a) one shared well on VDD
Vdds vdds 0 1.8
XS4 vdds s3 vdds dp
XS3 s3 s2 vdds dp
XS2 s2 s1 vdds dp
XS1 s1 0 vdds dp
* (b) two pfets, own wells
Vddb vddb 0 1.8
XB2 vddb b1 vddb dp
XB1 b1 0 b1 dp
.control
set num_threads=1
* default gmin (1e-12 S), then 1e-16, 1e-18 and 1e-20 S to show the figure no longer depends on gmin
* each op in a fresh plot: a failed op leaves no figure behind, not the last gmin's
foreach g 1e-12 1e-16 1e-18 1e-20
  option gmin=$g
  destroy all
  foreach figure i_four_own_a v_four_own_half i_four_shared_a v_four_shared_half i_two_a v_two_half
    let $figure = 1e99
  end
  op
  echo "gmin = $g"
  let i_four_own_a = -i(Vdda)
  let v_four_own_half = v(a2)
  let i_four_shared_a = -i(Vdds)
  let v_four_shared_half = v(s2)
  let i_two_a = -i(Vddb)
  let v_two_half = v(b1)
  foreach figure i_four_own_a v_four_own_half i_four_shared_a v_four_shared_half i_two_a v_two_half
    if $figure > 1e98
      echo "divider_current_tt: the op at gmin $g gave no $figure"
      quit 1
    end
  end
  print i_four_own_a v_four_own_half i_four_shared_a v_four_shared_half i_two_a v_two_half
end
.endc
.end
