# Listed misses

Test cases that fail and stay in, each with its reason; none of them fails CI (each is marked xfail, strict, so
that it is reported the day it passes). A case leaves this list when it passes.

| case | what fails | why it stays open |
|---|---|---|
| tests/test_devices.py::test_weak_inversion_gm_id_lies_below_one_over_n_vt_of_the_fit[pfet] | pfet_01v8, L 0.8 um, tt 27 C, 0.25 V under threshold: the table's gm/ID is 21.1 /V, above 1/(n Vt) = 19.8 /V of the fit on the committed slice (n = 1.95) | the kit's pfet changes its local slope factor across the fit's window (gm/ID falls, rises again and falls: doc/devices.md, "gm/ID against ID/W"); one n of the architecture's model holds it only on average. The ring and EA models of the next steps read the pfet's current from the table where that matters, or fit a narrower window |
| tests/test_lock.py::test_coupled_rings_kicked_at_staggered_phases_run_in_phase | a 2 x 2 stack with a chain of 10 fF MIMs between corresponding nodes, kicked at staggered phases at its in-phase 10 MHz bias, locks at about 2.1 MHz instead; in tt_mm with staggered kicks 15 of 30 samples of the chain lock and 2 of 30 of the grid | capacitive coupling between corresponding nodes has stable modes besides the in-phase one. The start-mode study of tub size (doc/sizing.md, "Start modes and the coupling") scores every candidate coupling from random starts and power-ups and lists each slow mode it finds; this case keeps the MIM chain's mode on record and passes only if the chain itself stops reaching it |
| tests/test_noise_sources.py::test_settled_node_of_a_kit_nfet_carries_kt_over_c | the kit's nfet (W 1 L 0.15, \|Vgs\| 0.48 V) with its white part, its drain on 20 fF and nothing else, settles at Vds = 0 with a variance of 4.9 kT/C over 100 us, where 4 kT gds gives kT/C. The same law on a channel without capacitance gives 0.90 kT/C (test_settled_node_of_a_channel_carries_kt_over_c), and on 200 fF at \|Vgs\| 0.56 V the kit's nfet gives 1.5 kT/C over 40 us | the part follows the sensed drain current i(V), which holds the currents of the device's own junction, overlap and intrinsic capacitances besides its channel current. Near Vds = 0 coth(\|vds\| / 2 Vt) multiplies them by up to 1 / COTH_FLOOR, so the noise that moves the drain makes more noise. A larger COTH_FLOOR trades this for too little thermal noise (0.49 kT/C at 1e-2), so it is no cure. ngspice's B-source reads no channel current of a BSIM4 card. Every settled ring node carries the excess, so tub size's alpha holds it, on the noisy side, and the pn bench will too. The ring of W 2/1 at 90.364 nA (seed 1, 1000 periods, white only) reads alpha 0.950 with the floor at 1e-3, 0.799 at 1e-2 and 0.738 at 3e-2, so all noise under a few mV of Vds is worth 0.75-1.1 dB there and the excess less than that. A source that follows the channel current, or a noisecheck case at Vds = 0, is the work left |
