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
