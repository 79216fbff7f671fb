# Review table

Every finding of the design review of the plan (R1-R11) and every case of its second review (S1-S4, written up in
doc/design_review.rst), with the test or run that shows it handled and its state. A finding whose part comes in a
later step stays open with that step of the architecture's order of work (section 10) named.

States: **shown** (the named run or test shows it handled), **open** (its part is not built yet).

| id | finding | shown by (command) | state |
|---|---|---|---|
| R1 | Inner nets lose their table names after extraction | A test that every net of the architecture's net table is a top-level net of the netlist and a label of the GDS, and the lock bench's probes on the extracted block. Built so far: `tub_ring` takes its ring nodes n1..n3 as ports and labels them on met1 in its own top cell (`pytest tests/test_compile.py`) | open: step 5 (`tub compile`) and step 6 (lock bench) |
| R2 | Fault rows of the pending list fail CI before their faults exist | signoff/pending holds no `wakeclk:faults:*` row while no [[fault]] exists; `signoff run signoff/wakeclk.toml` (whole, run by `make test` in `.ci/run`) ends `SIGNOFF OPEN` | shown |
| R3 | The guard-ring fault can't be caught by DRC or LVS | The project's guard-ring check on the built GDS, its tests, and the fault `guard_ring_removed` caught. Built so far: `tub_inv` carries its own p-tap row (NB) and n-tap row (PB), which Magic's LU.2/LU.3 hold in the `drc` item of the whole `signoff run` | open: step 5 |
| R4 | Fault patches change sources but nothing is rebuilt | Each source-patch fault with `build = "make build"`. Built so far: `make build` remakes every layout and netlist from source and runs the tree's own sources (`PYTHONPATH=src`), so a patched copy builds its own code | open: the first fault (step 5) |
| R5 | The duty bench's settling rule stops early, never ends when CLK sticks, and hides a swapped EA | Duty bench tests on a stuck and a perturbed case; the fault `ea_inputs_swapped` caught | open: step 7 |
| R6 | The plan's runs overrun CI on 2 cores | docs/budget.md against a timed `signoff run -j 2`; so far the whole CI takes 36-38 s and `signoff run` 4.4 s on 2 cores | open: each bench fills its line when it lands (steps 6-8) |
| R7 | The EA's p-type pair has no headroom at ss -40 C | `tub size` EA report at three points, checked by .ac | open: step 4 |
| R8 | A ring that does not start voids a whole Monte Carlo row | Lock bench test on a netlist with one ring held still | open: step 6 |
| R9 | A single spectral bin makes the phase-noise figure swing about +-5.6 dB | pn tests on a synthetic oscillator with known jitter, two seeds | open: step 8 |
| R10 | Parallel rings on shared rails see one voltage, not one current, and may not lock | The feasibility table in docs/sizing.md with lock yield per candidate | open: step 3 |
| R11 | The 4 uA budget left out the level shifter, buffer and bias branch | `tub size` report against the current bench on the extracted block | open: step 3 |
| S1 | The four-pfet VDD/2 divider carries about 1.6 fA at ss -40 C, so vhalf is not defined | `make review` (decks divider_*): 1.64 fA at gmin 1e-16 S, vhalf 0.498 V 1 ms after power-up; two pfets in their own wells settle 0.9 us after the ramp. The rule is in the pending row of `tub_div` | open: step 4 (`tub_div`) |
| S2 | The duty bench starts at the right answer, so a dead correction loop can pass | Hand calculation in doc/design_review.rst (1 mV in 0.5 ms); the rule (vref stepped both ways past 45-55 %, both runs back inside, the period cap unsettled fails) is in the pending rows of the duty rows | open: step 7 |
| S3 | The duty loop is unstable with the planned filter and amplifier figures | `make review` (decks loop_*): critical loop gain 24.2 against the EA's 71, a limit cycle of 0.17-99.83 % at 4.48 kHz. The rule (one dominant pole, 60 degrees of phase margin of the whole loop at every corner) is in the pending row of the EA sizing | open: steps 3-4 |
| S4 | Monte Carlo never has to test the 3 MHz end, for lock or for duty | `make review` (decks ring_voltage_3_10mhz, stack_lock_3_10mhz_mc): the ring voltage falls 73 mV and the level-2 midpoint 110 mV from 10 to 3 MHz; two series rings lock in 16 of 16 samples at both ends. The rule (each sample at both biases) is in the pending rows of lock and duty_mc | open: steps 6-7 |
