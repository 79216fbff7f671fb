* Case 3 study deck of the second review (issue 12), not a bench of the block: critical loop gain by .ac.
* Ideal elements only (a study of the plan's figures): vref-to-duty gain 1, two buffered RC sections at 1 kHz, EA pole at
* 10 kHz with DC gain K = 1 here; the loop is opened at vref, so K_crit = 1 / |T| where the phase of T reaches -180 deg.
.param fp_hz=1k fea_hz=10k r=1meg
* vref-to-mean stage, gain 1 (the starved inverter's vref-to-sinv_out mean)
Vin vref 0 dc 0 ac 1
Ed duty 0 vref 0 1
* two RC sections at 1 kHz, buffered so the poles are independent (lpf_n1, lpf_out)
R1 duty lpf_n1 {r}
C1 lpf_n1 0 {1/(2*3.14159265*fp_hz*r)}
Eb1 lpf_n1b 0 lpf_n1 0 1
R2 lpf_n1b lpf_out {r}
C2 lpf_out 0 {1/(2*3.14159265*fp_hz*r)}
* EA: gain K = 1, one pole at 10 kHz
Eea ea_pre 0 lpf_out 0 1
R3 ea_pre ea {r}
C3 ea 0 {1/(2*3.14159265*fea_hz*r)}
.control
set num_threads=1
let fend = 0
ac dec 200 10 1meg
* a sweep that ends short of 1 MHz stops the deck
let fend = real(frequency[length(frequency) - 1])
if fend < 1meg * (1 - 1e-9)
  echo "loop_critical_gain: the sweep ended at $&fend Hz, short of 1 MHz"
  quit 1
end
* continuous (unwrapped) phase in degrees
let ph_deg = cph(v(ea)) * 180 / pi
* the crossings first: ngspice 45 crashes on a find at a frequency far past the sweep
foreach figure f180_hz fc_k71_hz f120_hz t_at_f180_db ph_k71_deg t_at_f120_db
  let $figure = 1e99
end
meas ac f180_hz when ph_deg=-180
* phase margin at K = 71 (37 dB): phase of T where |T| = 1/71
meas ac fc_k71_hz when vdb(ea)=-37.03
* the largest K that keeps 60 deg phase margin with these poles: 1 / |T| where the phase of T is -120 deg
meas ac f120_hz when ph_deg=-120
foreach figure f180_hz fc_k71_hz f120_hz
  if $figure > 1e98
    echo "loop_critical_gain: the sweep gave no $figure"
    quit 1
  end
end
meas ac t_at_f180_db find vdb(ea) at=f180_hz
meas ac ph_k71_deg find ph_deg at=fc_k71_hz
meas ac t_at_f120_db find vdb(ea) at=f120_hz
foreach figure t_at_f180_db ph_k71_deg t_at_f120_db
  if $figure > 1e98
    echo "loop_critical_gain: the sweep gave no $figure"
    quit 1
  end
end
let k_crit = 10^(-t_at_f180_db/20)
* Routh for (s+a)^2 (s+b) + K a^2 b: K_crit = (2a+b)(a^2+2ab)/(a^2 b) - 1, a = 1 kHz, b = 10 kHz
let a = 1e3
let b = 1e4
let k_routh = (2*a + b)*(a^2 + 2*a*b)/(a^2*b) - 1
let f180_hand_hz = sqrt(a^2 + 2*a*b)
let pm_k71_deg = 180 + ph_k71_deg
let gm_k71_db = -t_at_f180_db - 37.03
let k_pm60 = 10^(-t_at_f120_db/20)
print k_crit k_routh f180_hand_hz pm_k71_deg gm_k71_db k_pm60
.endc
.end
