# A short sizing file for the tests: the slice tables' two lengths, few trials, few Monte Carlo samples.
block = "wakeclk"
limits = "signoff/wakeclk.limits.toml"

[targets]
f_low_mhz = 3.0
f_high_mhz = 10.0
pn_offset_khz = 100.0
pn_margin_db = 6.0

[search]
trials = 48
seed = 11
levels = [1, 4]
columns = [1, 4]
stages = [3, 5]
l_um = [0.15, 0.8]
wn_um = [0.42, 8.0]
wp_wn = [1.0, 3.0]
k = [1, 16]
coupling_ff = [0.0, 10.0, 20.0]
topology = ["chain"]
shifter = ["long"]
bodies = ["dnw", "substrate"]

[start]
levels = 2
columns = 2
stages = 3
l_um = 0.15
wn_um = 1.0
wp_um = 2.0
k = 4
coupling_ff = 10.0
topology = "chain"
shifter = "long"
bodies = "dnw"

[mirror]
unit_w_um = 4.0
l_um = 0.8
lengths_um = [1.0]
widths_um = [4.0]
degeneration_mv = [0, 250]
degeneration_w_um = 0.35
filter_w_um = 0.5
filter_l_um = 20.0
filter_count = 1
moscap_w_um = 5.0
moscap_l_um = 5.0
moscap_count = 1
power_up_periods = 800
power_ups = [["tt", 27]]

[budget]
divider_w_um = 1.0
divider_l_um = 0.8
ea_na = 11.0

[layout]
factor = 2.0
node_ff = 3.6
node_ff_per_um = 0.0
design = "tests/cases/design/tie.toml"
[[layout.cell]]
netlist = "tests/cases/allowance/ring.spice"
run = "a hand-written ring cell in the form of signoff's extraction"
per = "ring"
nets = {n1 = "n1", n2 = "n2", n3 = "n3"}

[shifter]
ref_wp_um = 2.0
ref_wn_um = 1.0
ref_l_um = 0.15

[lock]
samples = 2
seed = 11
ref_wp_um = 2.0
ref_wn_um = 1.0
ref_l_um = 0.15
ref_coupling_ff = 10.0
ref_topology = "chain"
attempts = 1

[noise]
seed = 1
periods = 300
ref_wp_um = 2.0
ref_wn_um = 1.0
ref_l_um = 0.15

[modes]
seed = 1
screen_samples = 1
chosen_samples = 1
finalists = 1
attempts = 1
settle_periods = 40
window_periods = 20
power_ups = [["tt", 27]]
random = [["tt", 27]]
staggered = ["levels"]

# ties alone, so that the candidate fits whatever shape of two or more columns the short search picks
[[modes.candidate]]
name = "ties"
bodies = "substrate"
tie = {kind = "tgate", w_um = 0.42, l_um = 0.15}
