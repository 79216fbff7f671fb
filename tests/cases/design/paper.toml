# A design point for the tests, written for them: the ring inverter of "A sub-uW 3-10 MHz Stacked Oscillator with a
# Duty-Cycle Calibrated Level Shifter", section III (Wp 7 um, Wn 6.8 um, L 800 nm), two fingers each.
block = "wakeclk"
kit = "sky130A"

[stack]
stages = 3          # inverters a ring

[cell.tub_inv]
wp_um = 7.0         # pfet_01v8 total gate width
wn_um = 6.8         # nfet_01v8 total gate width
lp_um = 0.8
ln_um = 0.8
nfp = 2             # fingers: 3.5 um and 3.4 um each
nfn = 2
