# One point of the bias mirror for the check of its noise term against .noise (tubrik.size.mirror): k 15 units of
# W 4 L 4, about 0.25 V of degeneration at the stack current of the one-level point, three nfets of W 0.5 L 20 on
# VDD into a pfet MOSCAP of W 10 L 10, tt 27 C.
[cell.tub_mirror]
unit_w_um = 4.0
l_um = 4.0
ratio = 15
degeneration_w_um = 0.35
degeneration_l_um = 20.0
filter_w_um = 0.5
filter_l_um = 20.0
filter_count = 3
moscap_w_um = 10.0
moscap_l_um = 10.0
moscap_count = 1

[point]
bias_ua = 0.1125
out_v = 0.85
corner = "tt"
temp_c = 27
