# A design point for the tests, written for them: tub size's ring inverter of the chosen point (W 2.3/1.16 um,
# L 0.15 um), its transmission-gate tie between a level's two rings, and its injecting inverter (pfet DC device,
# 20 fF MIM).
block = "wakeclk"
kit = "sky130A"

[stack]
levels = 2
columns = 2
stages = 3

[cell.tub_inv]
wp_um = 2.3
wn_um = 1.16
lp_um = 0.15
ln_um = 0.15
nfp = 1
nfn = 1

[cell.tub_tie]
kind = "tgate"
w_um = 0.42
l_um = 0.15
nodes = "every"

[cell.tub_inj]
stages = "every"
direction = "up"
scale = 1
cap_ff = 20
side_um = 3.012
dc = "pfet"
dc_w_um = 0.42
dc_l_um = 1
