# A design point for the tests, written for them: one level of four rings of tub size's 1 x 4 point (W 1.78/1.42
# um, L 0.18 um) coupled by a grid of 20 fF MIMs, neither ties nor injection.
block = "wakeclk"
kit = "sky130A"

[stack]
levels = 1
columns = 4
stages = 3

[cell.tub_inv]
wp_um = 1.78
wn_um = 1.42
lp_um = 0.18
ln_um = 0.18
nfp = 1
nfn = 1

[cell.tub_ccap]
cap_ff = 20
side_um = 3.01
topology = "grid"
