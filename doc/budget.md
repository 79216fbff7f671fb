# Run-time budget

The architecture (section 7, "Budget") bounds `signoff run signoff/wakeclk.toml` whole, faults included, to 40
minutes on 2 cores, so that CI ends within 60. Each bench, fault and layout check fills its line here when it
lands; a line that would break the total lands only with its cost cut by design.

Runs on this machine (AMD EPYC, 8 cores, 24 GiB), pinned to 2 cores with `taskset -c 0,1`, from a clean clone of
main at the commit that built tub_inv and tub_ring, with an empty HOME.

| run | command | seconds on 2 cores |
|---|---|---|
| whole CI (venv install, pytest, build, sign-off) | `taskset -c 0,1 env HOME=$(mktemp -d) .ci/run` | 36 and 38 (two runs, before and after the last commits of this step) |
| the same, at this step's commits | `taskset -c 0,1 env HOME= .ci/run` on clean clones: under /tmp (37.5) and beside the shared folder (41, after .ci/run's PDK_ROOT change); `HOME=$(mktemp -d)` beside it before that change (43) | 37.5, 41 and 43 |
| the same, after the review decks' tests joined pytest (3 cases, about 12 s) | `taskset -c 0,1 env HOME= .ci/run` on a clean clone beside the shared folder | 50 |
| the same, after the device tables' tests joined pytest (176 cases and 3 listed misses, 72 s of pytest) | `taskset -c 0,1 env HOME= .ci/run` on clean clones beside the shared folder, at commits 0d240c8 (101) and 7643a56 (109) | 101 and 109 |
| the same, after tub size's tests joined pytest (409 cases and 5 listed misses, 490 s of pytest; tests/test_size_run.py took 226 s when run alone earlier) | `taskset -c 0,1 env HOME= .ci/run` on a clean clone beside the shared folder, at commit 313dbc4 | 524 (make test 524 s of it; the whole run 8 min 44 s) |
| the same, after the start-mode study joined tub size and its tests (503 cases and 5 listed misses, 396 s of pytest) | `taskset -c 0,1 env HOME= CI=true bash .ci/run` on a clean clone beside the shared folder, at commit 8355741 | 423 (make test; the whole run 7 min 4 s) |
| signoff whole: lock, drc, lvs and pex of tub_inv and tub_ring; spec rows open without benches | `signoff run signoff/wakeclk.toml` | 4.4 (median of 5 runs; 4.0 to 5.5) |
| its drc item (KLayout deck and Magic's full rules, two cells) | as above, from the run's report | 5 (the check's own figure; the checks overlap in time) |
| its lvs and pex items | as above | 1 each |
| signoff whole with tub_tie as a third cell | `taskset -c 3 signoff run signoff/wakeclk.toml`, one core beside other runs | 5.7 (median of 3 runs; 5.6 to 5.9; drc 5.0 to 5.3, lvs and pex 1.8 to 2.1 each) |

`make tables` (the device tables: 18 ngspice runs of about 5 s, two at once) is not part of CI, which tests on the
committed slice. `rm -f build/tables/done; taskset -c 0,1 make -j2 tables` on this machine: 52.3 s wall with the
machine otherwise idle (load 0.9), at commit 7643a56; 43.9 s in an earlier run while other runs shared the machine
(the two figures show how much such a time moves between runs). Its tests (tests/test_devices.py,
tests/test_mismatch.py, tests/test_headroom.py, tests/test_report.py) join CI's pytest.

`tub size` (the sizing step: doc/sizing.md) is not part of CI, which runs a short sizing file instead
(tests/test_size_run.py: tests/cases/size/short.toml, 48 trials and 2 Monte Carlo samples a case on the committed
slice; 227 s with two ngspice runs at once while the machine was otherwise busy). The whole step, `taskset -c 0,1
tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85 -j 2 --out build/size2/runs --design
build/size2/wakeclk.toml --doc build/size2/doc`, took 1526 s wall (25.4 minutes; 2492 s of CPU) on 2 cores while
other runs used the other six: 12 level-shifter runs, the noise point, 4 lock cases and 2 verifications of 30
samples each, 600 trials of the search, and the two check transients. Its figures are the same, line for line, as
those of the -j 6 run that wrote doc/sizing.md; only the run times differ.

With the start-mode study, `tub size` takes far longer. The first whole run with it, `make -j8 size` (`tub size
--spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85 -j 8`, 8 ngspice runs at once on this machine's 8
cores, at commit efa9d11), spent 2376 s in the study (17 candidates, 1112 runs of 240 nominal periods, 48 bias
searches of the screen and more for the finalists) and about 570 s in the other steps: 49 minutes in all. It was
not run on 2 cores; at the same cost a run it would take about four times as long there, some three hours. The
later runs that wrote doc/sizing.md read every start-mode run again from its run folder (the same deck and circuit,
byte for byte, so the same result), and their "Run time" sections show only the time of what ran again. A fresh
clone on which make decides that tub size must run again pays the whole cost.

`make review` (the design review's study decks) is not part of CI: the eight older decks take 81 s with `make -j4`,
the three pres_duty decks 130 s with `make -j3`, and pres_free_ss 732 s on one core.

| bench, fault or check still to land | its line |
|---|---|
| tune, current, duty, lock, pn benches | not built yet |
| faults ring3_min_width, ea_inputs_swapped, trnoise_doubled, guard_ring_removed, starved_output_open | not built yet |
| guard-ring check, layout of tub_core and wakeclk | not built yet |

## Measured cost of the chosen coupling

The figures of this section and the next are those of the 2 x 2 point of commit 730c9af (W 2.3/1.16, ties and
injection). The point has since moved to one level of four rings, first with a grid of MIMs and then with tgate
ties between neighbouring rings; their own figures follow in "The one-level point" and "The tied point" at the end.

`make budget` (tubrik.size.budget) writes the decks of designs/wakeclk.toml with its chosen coupling (tgate ties
W 0.42 L 0.15 at every node of a level's two rings, and injection up from level 1 into ring 3 at every stage, scale
1, 20 fF MIM, a DC pfet W 0.42 L 1) and the level shifter's input pair on ls_in, at tt 27 C, and times them. Each
run is one ngspice process with `set num_threads=1` in its own folder under build/budget/runs, two at once. We
time a run by the process's own CPU time (user and system, from wait4), not by ngspice's `rusage`: its "Transient
analysis time" is wall time (two copies of one deck on one core each read 20.7 s for 10.4 s of CPU). Beside each
run we time a load run, the same circuit and deck with a transient of two and a half steps. Its CPU time is the
run's model load, and the rest of the run's CPU time over its simulated microseconds is the cost of a microsecond.
Every length is a count of nominal periods.

The command was `taskset -c 6,7 make -j2 budget` (the machine otherwise idle, cores 6 and 7 so as to stay off the
cores others use), at the commit that added the probe. It took 8 min 3 s wall and 792 s of CPU. The biases come
from `stack.bias_for_mhz` with the coupling and the shifter's input pair, each search started from the design
point's prediction: 0.0863 uA for 3 MHz and 0.334 uA for 10 MHz with the coupling, 0.217 uA for 10 MHz without it,
each in 3 steps (56 s of CPU for the three searches).

The lock-style runs are the lock bench's sample: tt_mm with `setseed`, the block's mirror from VDD, a random start
drawn by `modes.random_start`, the lock deck's step of a period over 400, then the lock bench's whole settle
(200 periods) and window (100 periods). We ran seeds 1 to 3 at each bias, each also at 200 points a period, and
cost the line at the greatest of the three seeds.

| run | periods | s a simulated us | load s |
|---|---|---|---|
| lock, 3 MHz, 400 points a period (seeds 1-3) | 300 | 0.317-0.383 | 3.6-4.4 |
| lock, 10 MHz, 400 points a period (seeds 1-3) | 300 | 1.17-1.29 | 4.0-5.3 |
| lock, 3 MHz, 200 points a period | 300 | 0.169-0.191 | 3.8-4.8 |
| lock, 10 MHz, 200 points a period | 300 | 0.543-0.626 | 4.3-5.6 |
| ring3_min_width, 3 MHz, seed 1 | 300 | 0.343 | 4.0 |
| ring3_min_width, 10 MHz, seed 1 | 300 | 1.235 | 4.5 |
| bare stack (no coupling), 10 MHz, seed 1 | 300 | 0.593 | 7.3 |
| pn stand-in, 10 MHz, 38 noisy devices, 1 ns step | 100 | 16.7 | 6.8 |

- The coupling costs 2.18 times the bare stack's microsecond at 10 MHz (1.293 against 0.593 s), against 1.4 in the
  review's stand-in. The comparison flatters the bare stack: from its random start it did not lock (spread 15 %,
  rings 169 degrees apart at the window's end), while every coupled run did.
- The ring3_min_width fault costs what the healthy stack costs. The ties hide it: both fault runs end within
  0.0001 % and 5.3 degrees.
- Every coupled run ends in phase, and by the lock bench's count its settle would end after 36 to 39 periods
  (20 periods in a row within 0.5 % and 30 degrees, counted on ring 1's rising crossings). The fault runs too end
  after 36 and 38 periods. The bench's early end thus shortens the fault's copy as much as the lock line. The copy
  is costed below at its whole settle all the same, since the lock bench that applies the early end has not landed.
- The pn run is a cost stand-in, not a noise figure. Each noisy device has a 0 V sense source in its drain and a
  B-source across drain and source that follows its current and its vds. The white part comes from one trrandom
  source and the flicker part from one trrandom source through one RC lag section a decade from 1 kHz to 100 MHz (poles at 1 kHz to 10 MHz, each zero half a decade above its pole).
  The amplitudes are not the noise model. The design point has 38 noisy devices, not 44: the chosen injection
  drives only ring 3 (three injecting inverters, 6 transistors), so the stack adds 6 injecting transistors, 12 tie
  transistors, 3 DC pfets and 3 MIMs to the rings' 24 transistors. The starved inverter and the buffer (8 devices)
  come from the design point's tub_sinv and tub_buf by shifter.py's cells, with vref at 0.66 V.

Halving the points a period moved no figure the lock bench reads. Over the three seeds at each bias the window's
spread moved by at most 0.00007 points (tolerance 0.05), the phases by under 0.05 degrees, the verdicts not at
all, and ring 1's window frequency by at most 0.007 %. A window of the last 50 periods read the same spreads
within 0.0001 points.

## The budget table with measured lines

The lines of architecture section 7 that the probe does not measure keep their targets and are marked so. The
measured lines take the greatest seed's cost a microsecond and load, 30 samples, and one process a run.

| run | count | core-seconds | source |
|---|---|---|---|
| tune: 2 biases at 9 points, 3 search steps of 50 periods | 18 searches | 434 | measured rate; 3 steps as here |
| duty | 9 points | 770 | target |
| duty step run | 1 | 240 | target |
| duty_mc | 30 samples | 600 | target |
| lock: 30 samples x 2 biases, settle ended by count after 39 periods, 100-period window | 60 | 1,354 | measured |
| current | 1 | 60 | target |
| pn: 1,000 periods at 10 MHz, 38 noisy devices | 1 | 1,676 | measured (stand-in) |
| noisecheck | 1 | 500 | target |
| ring3_min_width copy: the whole lock bench, 200-period settle, 100-period window | 60 | 2,395 | measured |
| the four other faults | 4 | 1,000 | target (the old line for all five) |
| DRC, LVS and extraction | 1 | 300 | target |
| total | | 9,329 (78 minutes on 2 cores) | |

The lock line at its whole settle would be 2,602. The search's own CPU time agrees with the tune line's rate: the
three searches here took 56 s against 65 s by the formula.

### Cuts

The table breaks the 4,800 core-seconds of 40 minutes on 2 cores by 4,529. We cut only iterations, windows and
time step, and no corner, bias or sample.

| cut | measured effect | line before | line after |
|---|---|---|---|
| lock: 200 points a period instead of 400 | spread within 0.00007 points, frequency within 0.007 %, verdicts unchanged | 1,354 | 837 |
| lock: window of 50 periods instead of 100 | spread within 0.0001 points | 837 | 647 |
| ring3_min_width copy: the same two cuts | the lock bench's own | 2,395 | 1,262 |
| tune: 200 points a period in the search | frequency within 0.007 % in the lock runs; the search deck itself was not rerun | 434 | 265 |

With the cuts the total is 7,320 core-seconds, 61 minutes on 2 cores. It still breaks the budget by 2,520
core-seconds (21 minutes on 2 cores), and it cannot close by these cuts alone, for three reasons.
- The pn stand-in costs 16.7 s a microsecond, so its 1,000 periods take 1,676 core-seconds alone. Its step
  (1 ns) is the step noisecheck must prove, and no stand-in can show a coarser step's effect on phase noise.
- The ring3_min_width copy at its whole settle costs twice the lock line. The fault runs settle in phase after
  36 to 38 periods, so with the bench's early end it would cost 647 like the lock line, and the total would be
  6,705 (56 minutes).
- The lines still at their targets assume 0.5 s a microsecond at 10 MHz. Stack runs with the coupling take 1.2 to
  1.3 s at 400 points a period, so those lines are probably low too.

Closing the budget therefore needs a change to the plan before the benches land: a pn bench of fewer periods or
fewer noisy devices, the duty and noisecheck lines measured, or a budget of more than 40 minutes.

## The one-level point

`tub size` with the layout allowance moved the design point to one level of four rings (W 1.78/1.42 L 0.18, nfet
bodies on VSS, a grid of 20 fF MIMs between neighbouring rings, no ties and no injection; doc/sizing.md). We ran
the probe again on it: `taskset -c 0,1 make -j2 budget` at commit a34e6b9, 400 s wall, while other runs used four
of the other cores. The pn stand-in now carries 32 noisy devices (the rings' 24 transistors and the level
shifter's 8).

| figure | 2 x 2 point | one-level point |
|---|---|---|
| bias for 3 and 10 MHz with the coupling, tt 27 C | 0.0863 and 0.334 uA | 0.133 and 0.508 uA |
| coupled against bare stack, s a simulated us at 10 MHz | 2.18 | 0.82 |
| lock, 10 MHz, 400 points a period, greatest of 3 seeds | 1.293 s a us | 0.733 s a us |
| pn stand-in, 10 MHz | 16.7 s a us | 17.6 s a us |
| tune line | 434 | 301 |
| lock line, 400 points a period, settle ended by count | 1,354 | 958 |
| lock line after the two cuts (200 points a period, 50-period window) | 647 | 480 |
| pn line, 1,000 periods | 1,676 | 1,761 |
| ring3_min_width copy, whole settle, 400 points a period | 2,395 | 1,662 |

With the other lines at their targets (duty 770, duty step 240, duty_mc 600, current 60, noisecheck 500, the four
other faults 1,000, DRC, LVS and extraction 300), the measured tune line, the cut lock line and the ring-3 copy with
the same cuts scaled by the ratio they gave on the 2 x 2 point (1,662 x 1,262 / 2,395 = 876, an estimate, not a
run), the table came to 6,888 core-seconds, 57 minutes on 2 cores. That is 2,088 over the 4,800 of 40 minutes.

### The ring-3 copy at its cut length

The probe now also runs the ring3_min_width copy with the lock line's two cuts (200 points a period, the whole
200-period settle, a 50-period window), so that its line is measured and not scaled. We ran `taskset -c 0,1 make -j2
budget` again on the same design point (commit 517d12f with the probe's two new runs), 254 s wall. Two other
agents' runs were starting on four of the other six cores.

| figure | run at a34e6b9 | this run |
|---|---|---|
| lock, 10 MHz, 400 points a period, greatest of 3 seeds | 0.733 s a us | 0.520 s a us |
| pn stand-in, 10 MHz | 17.6 s a us | 8.66 s a us |
| ring3_min_width, 10 MHz, 200 points a period, 250 periods | (not run) | 0.260 s a us |
| ring3_min_width, 3 MHz, 200 points a period, 250 periods | (not run) | 0.064 s a us |
| tune line | 301 | 213 |
| lock line after the two cuts | 480 | 385 |
| pn line, 1,000 periods | 1,761 | 870 |
| ring3_min_width copy, whole settle, 400 points a period | 1,662 | 1,020 |
| ring3_min_width copy, whole settle, cut | 876 (scaled) | 571 (run) |

The same circuits cost up to twice as much a microsecond in the earlier run, when a tub size run held four other
cores. The cost of a microsecond thus moves with the machine's load by as much as the whole overrun. A CI machine
of 2 cores runs nothing else, so this run is the nearer figure, but the budget's margin must cover that spread.

| run | count | core-seconds | source |
|---|---|---|---|
| tune | 18 searches | 213 | measured |
| duty | 9 points | 770 | target |
| duty step run | 1 | 240 | target |
| duty_mc | 30 samples | 600 | target |
| lock, 200 points a period, settle ended by count, 50-period window | 60 | 385 | measured |
| current | 1 | 60 | target |
| pn, 1,000 periods, 32 noisy devices | 1 | 870 | measured (stand-in) |
| noisecheck | 1 | 500 | target |
| ring3_min_width copy, whole settle, cut as the lock line | 60 | 571 | measured |
| the four other faults | 4 | 1,000 | target |
| DRC, LVS and extraction | 1 | 300 | target |
| total | | 5,509 (46 minutes on 2 cores) | |

The table does not close: it is 709 core-seconds over the 4,800 of 40 minutes, about 6 minutes on 2 cores. With the
lock bench's early end on the fault's copy too (its runs settle in phase after 33 to 37 periods, so the copy would
cost what the lock line costs, 385), it is 5,323, still 523 over. Three things keep it open.
- Six of the eleven lines are still targets, 3,470 core-seconds of the 5,509, because their benches are not built.
  The duty lines alone are 1,610, and the duty bench's cost rests on the level shifter that has yet to be chosen
  for the one-level drive.
- The pn line's 1 ns step is the step noisecheck must prove, and its 1,000 periods are the record the
  architecture names. No cut of iterations or windows reaches it.
- The measured lines move by up to a factor of 2 with the machine's load (table above).

No cut of corners, biases or samples is made. The plan must change before the duty and pn benches land if their
measured lines hold the total over 4,800: the candidates are the duty bench's coarse sweep (fewer vref points), a
pn record at fewer noisy devices where `make long` shows the figure unchanged, or a budget of more than 40 minutes.

Two of the probe's random starts ran slow. Seed 2 ran at 8.80 MHz at the 10 MHz bias (the others 9.77 and 9.73)
and at 2.64 MHz at the 3 MHz bias (the others 2.94 and 2.93), each in phase by the lock measure (spread under
0.00001 %, 8 degrees). The frequency is the run's mean over settle and window. We have not looked further; the lock
measure does not read the frequency, so the lock bench would count such a run locked.

### The tied point

The start-mode study, run again on loaded nodes at three corners, moved the point to W 2.13/1.42, k 15, with
transmission-gate ties (W 0.42 L 0.15) at every node between neighbouring rings: 9 ties, 18 transistors, and no
MIMs (doc/sizing.md). The ties carry no noise sources, so the pn stand-in keeps its 32 noisy devices. We ran
`taskset -c 0,1 make -j2 budget` on that design point, 4 min 35 s wall and 462 s of CPU, while a tub size run held
cores 2 to 7.

| figure | MIM grid (run above) | tied point |
|---|---|---|
| bias for 3 and 10 MHz with the coupling, tt 27 C | (not listed) | 0.323 and 1.218 uA |
| coupled against bare stack, s a simulated us at 10 MHz | 0.82 | 1.44 |
| lock, 10 MHz, 400 points a period, greatest of 3 seeds | 0.520 s a us | 0.676 s a us |
| pn stand-in, 10 MHz | 8.66 s a us | 8.45 s a us |
| ring3_min_width, 10 MHz, 200 points a period, 250 periods | 0.260 s a us | 0.298 s a us |
| tune line | 213 | 237 |
| lock line after the two cuts | 385 | 387 |
| pn line, 1,000 periods | 870 | 848 |
| ring3_min_width copy, whole settle, cut | 571 | 700 |

Every lock-style run of the tied point ended in phase, the fault's runs too (within 0.0001 % and 0.1 degrees;
the ties hide the fault), and by the lock bench's count each settle would end after 33 to 43 periods.

| run | count | core-seconds | source |
|---|---|---|---|
| tune | 18 searches | 237 | measured |
| duty | 9 points | 770 | target |
| duty step run | 1 | 240 | target |
| duty_mc | 30 samples | 600 | target |
| lock, 200 points a period, settle ended by count, 50-period window | 60 | 387 | measured |
| current | 1 | 60 | target |
| pn, 1,000 periods, 32 noisy devices | 1 | 848 | measured (stand-in) |
| noisecheck | 1 | 500 | target |
| ring3_min_width copy, whole settle, cut as the lock line | 60 | 700 | measured |
| the four other faults | 4 | 1,000 | target |
| DRC, LVS and extraction | 1 | 300 | target |
| total | | 5,642 (47 minutes on 2 cores) | |

The table does not close on the tied point either: it is 842 core-seconds over the 4,800 of 40 minutes. With the
lock bench's early end on the fault's copy it is 5,329, 529 over. The reasons above stand: six lines are targets,
the pn line's step and record are fixed by noisecheck and the architecture, and the measured lines move with the
machine's load.

## A newcomer's make

On a fresh clone of commit 175ce8e we ran the README's set-up and main job on 2 cores, `taskset -c 0,1 bash -c
'make venv && make'`, while pytest held cores 2 to 7. It took 54 s wall. The device sweep took 32.6 s of that, two
ngspice runs at once (plain `make` runs as many as the cores it has). tub size did not run: the hashes of its inputs
matched designs/wakeclk.inputs. The build of the four cells followed. Before the stamp, a clone's `make` ran tub size
again, since a clone's file times are all alike, and one ngspice at a time: 57 min 46 s on 2 cores. Where tub size does run, its
full study takes about 75 minutes on 6 cores shared with other work (the run of commit 175ce8e, doc/sizing.md "Run
time").
