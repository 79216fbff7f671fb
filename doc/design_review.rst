Design review of the tubrik plan
================================

One row for every finding of "Design review of the tubrik plan": R1-R11 of its first table, the second review's
cases S1-S4, R12-R18 that followed them, R19-R33 of its third review ("Third review: the sized ring stack")
and its coupling study, and R34-R37 of its review of the one-level point ("One level of four rings"); R38 came later, from outside that review. Each row gives the failing case, its severity, the fix that "tubrik: architecture" now
holds (or the reason for none), the test or run that covers it, and its state.

- Severity: **high** where the case would sign off a block that fails, or void a binding row of the
  specification; **medium** where it fails CI, voids a run, or lets one figure flake, with no wrong
  sign-off; **low** where it costs time only. The reason follows in a few words.
- State: **shown** where the named test or run shows the fix holding on what is built now; otherwise
  **open** with the step of the architecture's order of work (section 10) that brings its part. A case that
  a study of this review re-ran says so, with its figures in the sections below the table.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 27 12 22 20 14

   * - id
     - failing case
     - severity
     - fix (architecture section), or the reason for none
     - covered by (command)
     - state
   * - R1
     - The extracted netlist is flat and names an inner net by its instance path (``xcore_xr3_n1``), so
       ``v(xdut.r3_n1)`` is no vector: the lock and rings rows get no value and the ring-3 fault is not caught.
     - high: two binding rows and a fault void
     - Every net of the net table is a net of the ``wakeclk`` subcircuit itself, passed into subcells as ports
       and labelled in the top cell; benches probe ``xdut.NET`` (2, 5)
     - ``pytest tests/test_compile.py`` (every table net a top-level net of the netlist and a label of the GDS);
       ``signoff sim signoff/wakeclk.toml lock`` on the extracted block
     - open: step 5 (``tub compile``), step 6 (lock bench). Built so far: ``tub_ring`` takes n1..n3 as ports
       and labels them in its top cell
   * - R2
     - With no [[fault]] the faults check is N/A, and each ``wakeclk:faults:*`` row of the pending list gives
       "nothing fails under the pending row": SIGNOFF FAIL at the first landing.
     - medium: CI fails, no wrong sign-off
     - A ``wakeclk:faults:NAME`` row stands only while that landed fault is not caught;
       ``tubrik:fault:NAME`` stands for a fault not built yet (7)
     - ``.ci/run`` (its whole ``signoff run signoff/wakeclk.toml``)
     - shown: every landing so far ended SIGNOFF OPEN with no ``wakeclk:faults`` row
   * - R3
     - Leaf cells carry their own taps (Magic's LU.2 and LU.3), so the block without its guard ring passes
       DRC and LVS, and the fault ``guard_ring_removed`` is caught by neither.
     - medium: a block without its guard ring signs off unseen
     - The project's guard-ring check on the built GDS: a closed, contacted p-tap ring on VSS around
       ``tub_core`` and ``wakeclk``, an n-well ring where deep n-well is drawn; a command fault that says
       ``guardring FAIL`` (7)
     - the check's tests (ring present, with a gap, on another net, GDS missing) under ``make test``; the
       fault in ``signoff run signoff/wakeclk.toml``
     - open: step 5
   * - R4
     - A patch to the tiler or the netlister leaves the built GDS and netlist as they were, so the fault's
       copy judges the old block and catches nothing.
     - medium: each source fault fails CI instead of testing
     - Every source-patch fault has ``build = "make build"``; fault copies are counted in the budget (7)
     - the faults check of ``signoff run signoff/wakeclk.toml``. Built so far: ``make build`` remakes every
       layout and netlist from the tree's own sources (``PYTHONPATH=src``)
     - open: step 5 (the first fault)
   * - R5
     - Two 20-period windows 2 us apart stop the settling rule 3-16 points off; a start at equilibrium under a
       swapped EA drifts slowly and reads near 50 %; with CLK stuck no window completes and the run ends at
       signoff's time-out, which is no catch.
     - high: a swapped EA could pass the duty row
     - Replaced by the method of R12: the loop's fixed point solved from its two halves over the whole vref
       range, windows timed by ring crossings, a stuck CLK read as 0 or 100 % (6)
     - the duty bench's tests on a stuck and a perturbed case; ``ea_inputs_swapped`` caught by ``spec:duty``
     - open: step 7
   * - R6
     - Loop-settled duty at two biases for 9 PVT points and 30 samples, the EA fault's re-run, tune and lock:
       at least 73 core-minutes, 37 minutes on 2 cores before DRC, LVS, PEX and installs.
     - high: CI cannot end within 60 minutes
     - The cheaper duty method (R12); Monte Carlo solves the fixed point only; biases from the design point's
       prediction; a budget table of measured seconds on 2 cores (7)
     - doc/budget.md against ``taskset -c 0,1 signoff run signoff/wakeclk.toml -j 2``
     - open: steps 6-8, each bench filling its line. So far the whole CI takes 36-50 s on 2 cores (doc/budget.md)
   * - R7
     - At a 0.9 V common mode pfet_01v8 needs a Vsg of about 0.875 V for 2.8 nA at ss -40 C (W 20 L 1),
       leaving 25 mV for a tail that needs about 80 mV: the tail leaves saturation and the loop its gain.
     - high: the duty row fails at ss -40 C
     - EA sizing holds Vsg(ID/2, ss, -40 C) + Vsd,sat(tail) <= VDD/2, checked by .ac at tt 27, ss -40 and
       ff 85 C (4)
     - ``tub size --spec specs/wakeclk.toml`` (EA report at three points); its test: 1 mV past the bound
       refused, 1 mV inside accepted
     - open: step 3
   * - R8
     - Without a kick a Monte Carlo sample can sit at the metastable point; no ``locked`` is printed and the
       row fails with "1 of 30 runs gave no value", although 1 in 30 may miss.
     - medium: a row voids where it should count a miss
     - Each ring kicked by ``.ic``; period measures in ``may_fail``; a ring short of crossings prints
       ``locked = 0`` and the count of rings that oscillate (6)
     - the lock bench's test on a netlist with one ring held still
     - open: step 6
   * - R9
     - 300 periods give 33 kHz bins; 100 kHz is bin 3 of one exponentially distributed periodogram, so a design
       at -84 dBc/Hz reads above -80 in about 8 % of runs.
     - medium: a met row flakes
     - At least 2,000 periods; Welch over at least 9 segments of detrended phase; a 1/f^2 + 1/f^3 fit over
       100 kHz-1 MHz; the period-variance estimate beside it (6)
     - the pn tests on a synthetic oscillator of known jitter; two seeds within 1 dB
     - open: step 8
   * - R10
     - In 2 levels x 2 columns the two rings of a level share one voltage; at sigma Vth 9-11 mV their
       free-running frequencies differ by about 16 %, far past the 0.5 % of the lock row (0 of 16 tt_mm
       samples of W 2/1 L 0.15 locked).
     - high: the lock and rings rows, the block's central question
     - The lock model treats same-level rings as voltage-fed; both cases run as 30-sample tt Monte Carlo
       before a candidate is chosen; drawn coupling capacitors (``tub_ccap``) as the leading candidate (1, 4)
     - ``tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85`` (doc/sizing.md: the two
       uncoupled cases and the coupled references as 30-sample tt Monte Carlo schematics, the feasibility table
       with the model's lock yield, the chosen point's Monte Carlo at both biases); ``pytest tests/test_size.py
       tests/test_lock.py``
     - shown in the models and the schematic: in that run two rings in series lock or agree within 0.5 % in
       4 of 30 samples and two rings of one level in 1 of 30 (W 2/1 L 0.15); the chosen 2 x 2 stack with
       20 fF MIMs (grid) in 30 of 30 at 3 and at 10 MHz, every ring kicked in phase. Open: the extracted
       block (step 6, lock bench), and the slower modes that staggered kicks reach (tests/misses.md)
   * - R11
     - Simulated at 7.9 MHz: stack and mirror 0.23 uA, starved inverter 0.69 uA, buffer 0.76 uA; a search
       that counts the rings alone could spend all 4 uA on them.
     - high: the current row missed by the level shifter's share
     - The search's constraint is stack (1 + 1/k) + starved inverter + buffer + divider + EA <= 4 uA at
       10 MHz, tt 27 C, the level-shifter terms from one simulated point per corner (4)
     - ``tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85`` (doc/sizing.md, "The chosen
       point": every term of the budget, the level shifter's from one schematic run a corner of each first cut);
       later against ``signoff sim signoff/wakeclk.toml current`` on the extracted block
     - shown in the sizing: the search holds stack (1 + 1/k) + starved inverter + buffer + divider + EA to
       4 uA at 10 MHz, tt 27 C; the chosen point's sum is 0.77 uA in the models, of which the level shifter's
       first cut takes 0.52 uA. Open: step 6 (current bench on the extracted block)
   * - R12
     - Closed-loop runs of about 1.5 ms, stepped both ways at two biases for 9 points and 30 samples: 156 runs,
       about 23 hours of core time.
     - high: CI cannot end
     - The duty bench solves the loop at its slow nodes with short runs of the fast part; one step run of the
       real closed loop at tt 27 C, bounded by a goal, holds that model to the circuit (6, 7)
     - doc/budget.md against a timed ``signoff run -j 2``; the goal on the step run
     - open: step 7
   * - R13
     - The first pseudo-resistor sees the 0/1.8 V square wave with its middle node slow, so the first filter
       node moves far less than the 1.8 V a unit of duty of a linear filter: 0.026-0.11 V (W 0.42 L 2,
       10 MHz) as the case was stated, so that each mV at the EA's input is 0.9-3.9 points of duty.
     - high: the divider's and EA's mismatch then sets ``duty_mc``
     - The mismatch of the divider, the EA and the pseudo-resistors and the EA's finite gain budgeted against
       that slope in ``tub size``; the duty bench's forward part keeps the first section under its real
       drive (4, 6). Re-run here, the case holds in kind but not in figure: 0.13-0.19 V at tolerances where
       the figure converges (9.5-13.5 times flatter than linear, 0.53-0.75 points a mV), and a node free on
       250 fF agrees within 4.5 % at ss -40 C; 0.026-0.11 V is what ngspice's default tolerances (abstol
       1 pA) leave of a mean current of a few pA
     - ``make review`` (decks ``pres_duty_tt``, ``pres_duty_ss``, ``pres_duty_ff``, ``pres_free_ss``)
     - case re-run (section R13 below); fix open: step 3 (the duty budget of ``tub size``), step 7 (forward
       part)
   * - R14
     - The budget's lines summed to 8,970 core-seconds, 75 minutes on 2 cores, not 37; the duty rows alone
       took 5,850 of the 4,800 that 40 minutes on 2 cores hold.
     - high: a CI overrun planned in
     - Biases from the design point's prediction by secant runs; Monte Carlo solves the fixed point only; the
       power-up leaves CI for ``make long``; trnoise at a step of about 1 ns; 4,480 core-seconds (7)
     - doc/budget.md against a timed ``signoff run -j 2``
     - open: steps 6-8
   * - R15
     - From a rail three loop time constants leave 2.5 points; with 60 degrees and two 1 kHz poles the
       crossover is near 268 Hz (tau about 0.57 ms), so 0.5 points needs 2.65 ms and 0.1 point about 1,800 s
       of simulation.
     - medium: a goal that CI cannot meet
     - CI runs a step of about two time constants from the fixed point and holds its overshoot to the
       averaged model's; power-ups to settling run in ``make long`` (6)
     - the step run and its goal in ``signoff run signoff/wakeclk.toml``; ``make long``
     - open: step 7 (step run), step 9 (``make long``)
   * - R16
     - At ss -40 C a loop with no phase margin still has one right-sense crossing, so the bench reads about
       50 % with vref forced; the one closed-loop run at tt 27 C cannot see it.
     - high: a loop that oscillates passes the duty row
     - ``pm_deg`` at every point and both biases from an .ac of the extracted EA, vref node and filter,
       closed by the first section's measured conductances, held at 60 degrees by a goal (6)
     - the goal on ``pm_deg``; ``step_overshoot_pct`` against ``model_overshoot_pct``
     - open: step 7
   * - R17
     - The EA's input must carry (V* - Vbal) / A; at A = 71, V* 0.95 V and Vbal 0.5 V that is 5.3 points of
       duty at ss -40 C with no mismatch.
     - high: the duty row near its limit from the EA's gain alone
     - The term budgeted beside the mismatch terms; Vbal centred in vref's travel; the EA's gain raised where
       the travel needs it (4)
     - ``tub size`` duty budget at every corner and bias, against ``duty_mc``
     - open: step 3
   * - R18
     - Swapped EA inputs latch the loop at a rail; with no CLK crossings the duty measure fails, the run is
       void, and a crash is no catch.
     - medium: the fault cannot be caught
     - Windows timed by ring crossings; a stuck CLK reads 0 or 100 % (6)
     - the duty measure's tests with CLK stuck high and stuck low; ``ea_inputs_swapped`` caught
     - open: step 7
   * - S1
     - Four diode-connected pfets under 1.8 V hold 0.45 V each: 1.64 fA at ss -40 C (gmin 1e-16 S), vhalf
       0.498 V 1 ms after power-up; the default gmin carries 275 times the device current and hides it.
     - high: the loop aims at a wrong reference at ss -40 C
     - Two diode-connected pfets, each in its own n-well, 0.9 V across each; the EA's tail from a branch of
       the bias mirror (2)
     - ``make review`` (decks ``divider_*``) for the case; ``tub_div``'s VDD-ramp check at ss -40 C with
       gmin 1e-16 S
     - case shown (section S1 below); fix open: step 4 (``tub_div``)
   * - S2
     - An EA that delivers 10 pA into 5 pF moves vref 1 mV in 0.5 ms, so a bench that presets vref to 52 %
       reads 52 %: a dead loop passes.
     - high: a dead loop passes the duty row
     - No preset: the fixed point solved from the circuit's two halves over the whole vref range; the real
       loop stepped out of 45-55 % at tt 27 C in CI; power-ups from either rail in ``make long`` (6)
     - the duty bench's fixed-point tests; the step run; ``make long``
     - open: step 7 (held as arithmetic, section S2 below)
   * - S3
     - Two filter sections at 1 kHz and an EA pole at 10 kHz: critical loop gain 24.2 against the EA's 71, a
       limit cycle of 0.17-99.83 % at 4.48 kHz.
     - high: the loop oscillates
     - The EA, the filter and the vref capacitor sized as one loop with one dominant pole, 60 degrees at
       every corner, temperature and bias end (4)
     - ``make review`` (decks ``loop_*``) for the case; ``tub size``'s loop check; the goal on ``pm_deg``
     - case shown (section S3 below); fix open: step 3
   * - S4
     - From 10 to 3 MHz the level-2 midpoint falls 110 mV, so a sample's vref range can run out at 3 MHz only,
       where Monte Carlo never ran.
     - medium: a failure at the 3 MHz end unseen
     - Lock and duty at both biases in every sample; the duty farther from 50 % reported, locked only if
       both lock (6)
     - ``make review`` (decks ``ring_voltage_3_10mhz``, ``stack_lock_3_10mhz_mc``) for the case; the lock
       and duty benches at both biases
     - case shown for vref, not for lock of series rings (section S4 below); fix open: steps 6-7
   * - R19
     - From node 1 of every ring at a seeded random level (tt_mm, 30 samples at the 10 MHz bias), the 20 fF
       grid ends in phase in 14, locks at 1.2-1.3 MHz in 7 and stays unlocked near 1-2 MHz in 9, still slow
       after 100 us. Power-ups all reach the in-phase mode, so a bench that starts there hides it.
     - high: a stack held in a slow mode signs off from a power-up
     - The coupling chosen by the share of random starts that lock at tt 27 C and ss -40 C and at both
       biases, and no closed loop of couplings (1, 4). The tree 1-2, 3-4, 1-3 gave 29 of 30, and 52 of 60 in
       R29. The 29 of 30 asked for then is replaced by R24's none out of phase in 100, and the tree by R29's
       injection
     - ``tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85`` (doc/sizing.md, the
       start-mode study); ``signoff sim signoff/wakeclk.toml lock`` from random starts
     - shown in tub size's start-mode study (doc/sizing.md, "Start modes and the coupling"): from random
       starts at tt 27 C, 10 MHz the 20 fF grid ends in phase in 27 of 30, the other 3 slower than a quarter of
       10 MHz; the chosen coupling (ties within levels, injection from level 1 into level 2 at every stage,
       deep n-well) ends in phase in 100 of 100 at tt 27 C and at ss -40 C, at both biases. Open on the
       extracted block: step 6 (the lock bench from random starts)
   * - R20
     - Seed 6 of R19 runs its four rings at 1.3197 MHz with a spread of 0.000 % and phases of 171, 15 and
       -137 degrees, so a lock judged by the spread alone reads locked.
     - high: a stack in a slow mode passes the lock row
     - ``locked = 1`` only where every ring is also within 30 degrees of ring 1 (6)
     - the lock bench's test: an antiphase pair of equal periods reads ``locked = 0``
     - shown for tub size's lock measure (tubrik.size.lock): tests/test_lock.py reads an antiphase ring and
       level at equal periods, and the review's seed 6 (171, 15 and -137 degrees), as ``locked = 0``, and a
       pulse deck with rings at +25 and -35 degrees reads them within 0.5 degree. In the start-mode study the
       one-stage injections left runs at the nominal frequency with equal periods but level 2 beyond 30
       degrees (30-36 degrees for the base at tt 27 C), all read unlocked. Open: step 6 (the lock bench
       reuses the measure)
   * - R21
     - At 10 MHz, ss -40 C the chosen stack leaves the mirror 139 mV of Vsd. 3.3 fF more on each ring node
       (three quarters of the node's own 4.4 fF) takes it under 4 Vt, and the extracted wiring, the
       coupling's routing and ls_in's load all land there.
     - high: the extracted block misses tune_10mhz at ss -40 C
     - The chosen point reaches 10 MHz at ss -40 C with twice the extracted wiring load on every ring node and
       the mirror at 4 Vt of Vsd or more (4)
     - ``tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85`` (its headroom check with
       the extraction allowance); ``signoff sim signoff/wakeclk.toml tune`` on the extracted block
     - open: step 6 (tune bench on the extracted block). The level cells of the 2 x 2 point (tub_level and
       tub_level_inj, a level's two rings with their ties, ring 1 injected at every stage; clean in DRC, LVS and
       extraction) put 2.7-3.6 fF of wiring on level 1's rings and 5.2-5.8 fF on level 2's injected ring, and
       level 1's ring 1 carries 2.2-3.3 fF more from the MIM plates above it (``make build && signoff extract
       signoff/wakeclk.toml tub_level tub_level_inj`` at commit 730c9af's point, W 2.3/1.16). At W 10.44/4.75
       the same cells carry 7-9 fF and 12.7-14.7 fF: the wiring grows with the devices' stripes and the row's
       height, so wider devices do not dilute it. The search's model now carries twice the chord of the worst
       ring's mean wiring between those two points, 1.347 fF a um of gate width, on every ring node, over a
       node_ff raised to 8.53 fF so that it covers the level of four rings with nine 20 fF MIMs at W 1.78/1.42
       (worst rings 6.416 fF a node; specs/wakeclk.toml, [layout]). With it, and the start-mode study on loaded
       nodes (R35), the full run (``make -j6 size``, doc/sizing.md) chose one level of four rings, W 2.13/1.42
       L 0.18, nfet bodies on VSS, k 15, tgate ties W 0.42 L 0.15 at every node of neighbouring rings, 2.33 uA
       at tt 27 C in the model. Its drawn level (tub_level with its ties, clean in DRC, LVS and extraction)
       puts 2.86-4.97 fF on a node, 4.522 fF on average on rings 2 and 3, and the model carries 13.31 fF. On the
       schematic at ss -40 C, 10 MHz, with twice the extracted wiring on every ring node (5.72-9.94 fF), the
       mirror keeps 892 mV of Vsd against its 94 mV saturation voltage (doc/sizing.md, "The model against one
       transient of the schematic"). Two levels of that sizing miss the supply there by 227 mV in the model.
       The ties sit in the level cell with their wiring; tub_core's guard ring and dummies are not built, so
       their load on the end rings is not in the figure
   * - R22
     - One ring at 10 MHz, tt 27 C reads -70.1 dBc/Hz at 100 kHz with noise sources held at one operating
       point against -81.4 with sources modulated by the current. trnoise gave a different record for the
       same seed under setseed, rndseed and ``.option seed``.
     - medium: a met pn_100k row reads 11 dB worse, and its figure does not repeat
     - Each source follows its device's current, the white part from trrandom and the flicker part from
       seeded trrandom sources through RC sections; noisecheck at two currents (6)
     - ``tub noisecheck``; ``signoff sim signoff/wakeclk.toml pn`` run twice with one seed gives the same
       figure
     - open: step 8 (noisecheck and the pn bench). The sources are built (tubrik.netlist.noise_sources): white
       2 q abs(id) coth(abs(vds) / 2 Vt) from one trrandom source and flicker K id^2 / f^ef from the kit's
       .noise through one RC ladder a decade from 1 kHz to 100 MHz, each following its device's own id and
       vds. tests/test_noise_sources.py shows one seed giving the same record twice and two seeds different
       records, the coth law against 2 q id at 10 Vt and against 4 kT gds near Vds = 0 by hand, and the
       ladder within 0.3 dB of 1/f^ef. tub size's noise point uses them (``make -j6 size``, doc/sizing.md,
       "Phase noise"): the reference ring at 90.36 nA reads -77.8 dBc/Hz at 100 kHz white only and -77.5 with
       flicker, alpha 0.999. A listed miss stays: a kit nfet's drain on 20 fF settles at 4.9 kT/C, since the
       sources follow the drain current with the device's own capacitive currents in it (tests/misses.md)
   * - R23
     - The nfet's 1/f corner is about 1.3 MHz at a ring's mid-transition current, and flicker moved one ring
       from -81.4 to -80.0 dBc/Hz at 100 kHz (+1.4 dB, two records each).
     - medium: a point sized without flicker can miss pn_100k in CI, with no wrong sign-off
     - Flicker in the noise model of ``tub size``, 6 dB of margin to pn_100k with it, and more nfet gate area
       where the margin is short (4)
     - ``tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85`` (its noise point with
       flicker); ``signoff sim signoff/wakeclk.toml pn``
     - shown in the model: the full run (``make -j6 size``, doc/sizing.md, "Phase noise") counts flicker in
       every candidate's pn_100k and keeps 6 dB of margin with it. Its flicker part uses each device kind's
       simulated sensitivity d ln f / d ln id and the kit's K and ef, and the chosen point is read again with
       its own devices' .noise: -89.41 dBc/Hz at 100 kHz, 9.4 dB under the limit, flicker adding 0.82 dB, the
       1/f^3 corner at 20.8 kHz (written into designs/wakeclk.toml). The reference ring's nfet corner comes out
       at 2.46 MHz and the flicker share at 100 kHz near 0.4 dB, against the review's 1.3 MHz and 1.4 dB: the
       two figures are not reconciled. Open: step 8 (the pn bench with flicker)
   * - R24
     - The row locks a sample only if both biases lock, so one slow start at each bias in different samples
       leaves 28 of 30 (93 %). At 1 in 30 a bias the row passes with probability 0.41-0.74, and 29 of 30 fits
       a slow share of up to 15 %.
     - high: a coupling with up to 15 % slow starts can be chosen and pass the lock row by chance
     - Starts scored as the bench scores a sample (both biases), none out of phase in 100 samples at tt 27 C
       and ss -40 C, and staggered starts checked for slow modes that hold (4)
     - ``tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85`` (doc/sizing.md, the
       start-mode table)
     - shown in tub size's start-mode study: every sample scored at the 3 MHz and the 10 MHz bias; the
       chosen coupling has none out of phase in 100 samples at tt 27 C and 100 at ss -40 C, and the staggered
       starts (columns opposed, levels opposed, quarter turns) end in phase at both corners and both biases,
       12 of 12. Open on the extracted block: step 6
   * - R25
     - A lock line of 1,300 at full settle, a ring-3 copy that never ends early, and noise sources at 3-11 s a
       simulated microsecond (80 devices) put the budget near 12,800 core-seconds, 107 minutes on 2 cores.
     - high: a CI overrun planned in
     - Lock runs end on agreement or clear failure; pn on 1,000 periods with sources only where noise reaches
       CLK; noisecheck coarse at low frequency; fault copies stop at their first failure; the step run at the
       3 MHz bias; lines measured before the benches land (6, 7)
     - doc/budget.md against a timed ``signoff run -j 2``
     - open: steps 6-8, the lock and pn lines measured before those benches land
   * - R26
     - At the trip point id stays at its operating point and both devices carry the same current, so a
       source that follows the wrong device, or the wrong exponent, reads 0 dB there. In weak inversion the
       noise is 2 q id coth(Vds / 2 Vt), 3.3 dB above 2 q id at Vds = Vt.
     - high: a wrong noise model passes noisecheck and sets the pn rows
     - The coth law; noisecheck also at a second current a decade away and at unequal currents with one
       device near Vds = Vt; a patch that swaps the followed currents must fail (6)
     - ``tub noisecheck`` (its three cases); the swap patch's test
     - open: step 8
   * - R27
     - At the default abstol the first section reads 0.026-0.11 V a unit of duty, so 4.5 mV at the EA's
       input (the worst of 30 at 2 mV sigma) reads up to 17.6 points instead of 2.4-3.4, and pm_deg comes
       from conductances 1.7-5 times off.
     - high: pm_deg from a pair read too stiff can pass a loop short of 60 degrees
     - abstol 1e-16 A in every deck that holds the filter, reltol set by a convergence run, and the bench's
       slope held to that of ``tub size`` within 10 % (6)
     - the duty bench's slope test; the convergence run in doc/budget.md
     - open: step 3 (the slope of ``tub size``), step 7 (duty bench)
   * - R28
     - On 2,000 periods the free two-term fit scatters 1.9 dB at its 100 kHz end, and two seeds differ by
       more than 1 dB in 52-70 % of pairs, while flicker adds 1.4 dB.
     - medium: a met row flakes and the seed test fails
     - One free term over 30 kHz-3 MHz with the flicker corner from the noise model of ``tub size`` (about
       0.4 dB of scatter); ``make long`` checks the corner with a free fit on 20,000 periods (6)
     - the pn bench's seed test; ``make long``
     - open: step 8 (pn bench), step 9 (``make long``). The flicker corner is in the design point: 20.8 kHz at
       the chosen point, where the model's 1/f^3 part meets its 1/f^2 part, from ``make -j6 size``. It is a
       1/f^3 corner, while the nfet's part falls as 1/f^2.84 (ef 0.84), so the pn bench's fixed-ratio fit
       carries a small slope error over 30 kHz-3 MHz
   * - R29
     - The loop-free tree (1-2, 3-4, 1-3) at 20 fF: 52 of 60 in phase, 8 locked near 1.2 MHz with a level's
       rings opposed (29 of 30 at first). Ties within a level with MIMs, or series RCs, between levels: 18 of
       30, 12 locked at 1.0-1.3 MHz with the levels opposed. Injection both ways with the ties: none slow in
       100 at tt 27 C, but at ss -40 C seed 14 holds at 1.64 MHz to 100 us, and the bias for 10 MHz rises from
       15.5 to 24.5 nA (tt) and 21.1 to 32.9 nA (ss -40 C, mirror Vsd 140 mV).
     - high: no coupling tried yet keeps the lock row from a random start
     - Injection between levels as the leading candidate, sized and centred by the start-mode study, which
       must end the ss -40 C mode; coupling cells ``tub_inj`` and ``tub_tie``; the coupling's devices in the
       noise sources and the budget (1, 2, 4, 6, 7)
     - ``tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85`` (doc/sizing.md, the
       start-mode table and the chosen point's 100 samples at tt 27 C and ss -40 C)
     - shown in tub size's start-mode study: injection at every stage of ring 3 from ring 1 (one way), with
       tgate ties and deep n-well bodies, ends every start in phase at tt 27 C and ss -40 C (100 of 100 at
       each, scored at both biases); at one stage it locks every sample in frequency but leaves level 2 30-36
       degrees behind in 8 of 30 (tt 27 C, 10 MHz). Stack current for 10 MHz at tt 27 C 0.334 uA against the grid's 0.243 uA, and
       0.44 uA at ss -40 C, where the stack and mirror take 1.73 V on the schematic. Its devices in the
       noise sources and the budget: open, steps 6-8
   * - R30
     - Ring 3's first inverter at W 0.42/0.42 with 50 kOhm ties to ring 4: the tie carries about 170 nA at
       about 8.5 mV, under 1 degree at 10 MHz, the four periods stay within 0.0002 % and ring 3 moves from
       7.8 to 3.9 degrees, so the lock row passes with the fault in.
     - medium: ring3_min_width goes uncaught and the faults check cannot pass
     - Every candidate runs the fault and the table says whether lock catches it. The coupling is chosen on
       its own merits, never weakened for the fault, and a fault it hides stays listed with its reason (4)
     - ``tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85`` (the start-mode table);
       the faults check of ``signoff run signoff/wakeclk.toml`` and signoff/pending
     - shown in tub size's start-mode study: every coupling with tgate ties, the chosen one included, keeps
       locked = 1 with the fault (8 degrees at tt 27 C, 3 and 10 MHz), and so do the MIM grid and tree; only
       candidates that fail lock without the fault read it. The coupling was chosen on its own merits; the
       fault stays on signoff/pending (tubrik:fault:ring3_min_width) with this reason. Open: step 6 (the
       fault entry with the lock bench)
   * - R31
     - Uncharged MIMs leave each injecting input about 0.7 V from its operating point. A pseudo-resistor as
       DC device held every ring still at ss -40 C up to 30 us. With the nfet DC device 6 of 6 power-ups are
       in phase at tt 27 C and ss -40 C, but at ff 85 C none of 6 at 11.4 nA and 3 of 6 at 18.1 nA (seed 1
       with level 1 at 0 V and level 2 at 0.74 V), while random starts from a DC point at 11.4 nA all locked,
       5 within 20 degrees and one at -27.
     - high: a block that does not start at ff 85 C passes from random starts
     - Candidates screened from a power-up at tt 27 C, ss -40 C and ff 85 C; random starts draw the
       injecting inputs too; the DC device brings back a one-level offset within the settle window at every
       corner and still passes 3 MHz (4, 6)
     - ``tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85`` (the start-mode table's
       power-up columns); ``signoff sim signoff/wakeclk.toml lock`` (nominal power-ups at the corners)
     - shown in tub size's start-mode study: the chosen coupling's DC device (a pfet W 0.42 L 1 from the
       injecting input to its stage's input, gate on VSS) brings its inputs back from power-ups at tt 27 C,
       ss -40 C and ff 85 C (6 of 6 in phase, both biases) and from every input started a level low (6 of
       6); an nfet gated by VDD (L 8) left every random start and power-up out of phase. Open: step 6 (the lock
       bench's nominal power-ups on the extracted block)
   * - R32
     - 27 transistors and 6 MIMs added to the rings' 24 transistors made a 20 us run 1.4 times as long. Lock
       about 1,100, tune 150, pn about 600 (44 noisy devices) and a ring-3 copy that is not caught running
       the whole lock bench come to about 6,000 core-seconds, 50 minutes on 2 cores.
     - high: CI cannot end within 60 minutes
     - Ties and DC devices without noise sources, checked in ``make long``; the coupling's device count
       weighed in its choice (an injection at one stage of a ring has a third of the devices); the table
       closed again with measured lines when the coupling is chosen (6, 7)
     - doc/budget.md against a timed ``signoff run -j 2``
     - open. ``make budget`` measured the chosen coupling on 2 cores (doc/budget.md): a simulated microsecond at
       10 MHz costs 2.18 times the bare stack's, and the table with measured tune, lock, pn and ring-3 lines comes
       to 9,329 core-seconds, 7,320 after the cuts that runs showed harmless, 2,520 over 40 minutes on 2 cores.
       The one-level point that tub size chose with the layout allowance (a grid of MIMs, no ties or injection)
       costs 0.82 times the bare stack's microsecond at 10 MHz. A later ``make budget`` on 2 cores that also ran
       the ring-3 copy at its cut length (571 core-seconds, run, not scaled) puts the table at 5,509 core-seconds,
       709 over, with six lines still at their targets; the same circuits cost up to twice as much a
       microsecond while another run held four cores (doc/budget.md, "The one-level point"). On the tied point
       that the loaded start-mode study chose (9 tgate ties, 18 transistors, no MIMs) the same probe measured a
       coupled microsecond at 1.44 times the bare stack's and put the table at 5,642 core-seconds, 842 over
       (529 with the early end on the fault's copy; doc/budget.md, "The tied point"). Steps 6-8 (benches),
       step 9 (``make long``)
   * - R33
     - A slow mode with the levels opposed has equal periods, so 20 agreeing periods arrive after 12-17 us
       and the settle ends there, while the start-mode study accepts a mode that decays within 200 periods
       (20 us at 10 MHz, 67 us at 3 MHz).
     - medium: the bench counts misses that the study accepted, with no wrong sign-off
     - The settle ends early only on 20 periods in phase (within 0.5 % and 30 degrees) or on a ring 20 %
       away, and otherwise runs the whole 200 periods (6)
     - the lock bench's tests of the early end on both sides
     - open: step 6
   * - R34
     - Two levels do not fit under 1.8 V once the cells' wiring is on the ring nodes. At ss -40 C, 10 MHz the
       four rings of one level need 0.894 V with 4 fF a node and 0.926 V with the search's 10.8 fF, so two levels
       need about 1.8 V before the mirror.
     - high: a stack of two levels misses tune_10mhz at ss -40 C
     - One level of four rings side by side, with no current reuse, said in the datasheet and the README; the
       stack stays a variable of the tool and of the section 8 sweep (1, 4)
     - tub size's feasibility table (``make -j6 size``, doc/sizing.md, "Feasibility" and "The four-ring
       decision"); ``signoff sim signoff/wakeclk.toml tune`` at ss -40 C on the extracted block
     - shown in the model: the full run (``tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps
       -40,27,85 -j 6``) with 13.31 fF of allowance on every ring node at W 2.13/1.42 puts a ring at 0.890 V for
       10 MHz at ss -40 C, and two levels of that sizing with the mirror and the model's margin at 2.027 V, 227 mV
       over 1.8 V. The point is one level of four rings; the README and doc/sizing.md say so and what it costs.
       Open: step 6 (the tune bench at ss -40 C on the extracted block)
   * - R35
     - The chain of MIMs was chosen on bare nodes, and random starts never ran at ff 85 C. The chain at
       10 MHz ended in phase in 15 of 30 at ff 85 C on bare nodes, and with 4 fF a node in 25 of 30 at tt 27 C,
       26 of 30 at ss -40 C and 10 of 30 at ff 85 C, with modes near 2.1 MHz and rings opposed.
     - high: the lock row fails on the extracted block
     - Every study deck carries the bias search's node allowance; random starts at tt 27 C, ss -40 C and ff
       85 C, both biases, 30 a candidate and 100 for the chosen one, none out of phase; candidates include ties
       at two strengths, a closed loop of MIMs and ties with MIMs (1, 4)
     - tub size's start-mode table with its node load (doc/sizing.md, "Start modes and the coupling");
       tests/test_modes.py (a study deck without the allowance fails); the lock bench from random starts at
       three corners
     - shown in tub size's start-mode study: with 13.31 fF on every ring node the chains of 10, 20 and 40 fF
       MIMs ended in phase at both biases in 0-18 of 30 random starts a corner and the closed loop of 20 fF in
       14-22 of 30. In the runs out of phase ring 1 ran at 0.63-4.4 MHz for 3 MHz and 2.1-13.2 MHz for 10 MHz,
       with rings opposed or apart, each listed in doc/sizing.md.
       Transmission-gate ties W 0.42 L 0.15 at every node of neighbouring rings ended 100 of 100 in phase at
       each of tt 27 C, ss -40 C and ff 85 C at both biases, and 6 of 6 power-ups; they need 1.840 uA of stack
       current for 10 MHz at tt 27 C against 1.758 uA for the chain of 20 fF. The ties hide the ring3_min_width
       fault (locked 1, 0 degrees), as do the 40 fF chain, the loop and the weaker ties. Open: step 6 (the lock
       bench from random starts at three corners)
   * - R36
     - The bias mirror's noise is common to all four rings and is in no noise model. At tt 27 C, 10 MHz
       (106.2 nA into P1, eight units of W 4 L 1) ngspice .noise gives an output noise of 4.99 times 2qI at
       100 kHz, which alone is -81.2 dBc/Hz at 100 kHz against the rings' model figure of -92.6.
     - high: pn_100k is missed on the extracted block while the model keeps its margin
     - The mirror's term in tub size's noise model with P1 and P2 white and flicker; a low-pass on P2's gate
       (a long pfet pseudo-resistor into a MOSCAP), P2 sized with source degeneration where the headroom allows,
       so that the term stays at least 3 dB under the rings'; the mirror's ratio checked at nine points; the pn
       bench puts sources on P1, P2 and the filter's pseudo-resistor; the power-up waits for the filter (2, 4, 6)
     - a test of the model's mirror term against .noise of the mirror at one point (a factor of 2 fails); tub
       size's noise table; the pn bench on the extracted block
     - shown in the model: tests/test_mirror.py holds the term (tubrik.size.mirror) to ngspice's .noise of the
       mirror with its filter within 1.5 dB at 10 kHz, 100 kHz and 1 MHz, and a factor of 2 in S_I fails. The
       full run (``make size``, doc/sizing.md, "The bias mirror and its gate filter") picked P2 of 15 units of
       W 1 L 1 with 250 mV of xhigh_po degeneration and a low-pass of three nfets W 0.5 L 20 gated by VDD into a
       pfet MOSCAP W 10 L 10 on vbp_lpf. The filter is MOS resistors in strong inversion, not a pseudo-resistor
       at Vgs = 0: such a node is held by junction leakage alone and settles on seconds. The mirror reads -92.6
       and -118.8 dBc/Hz at 100 kHz and 1 MHz against the rings' -89.4 and -110.1, 3.2 dB under at 100 kHz, and
       the total -87.7 dBc/Hz keeps 7.7 dB to pn_100k. P2 keeps 678 mV of Vsd at ss -40 C, 10 MHz with the
       allowance against 176 mV needed. The filter moves the mirror's current by 0.0008 % at worst over the nine
       points, and power-ups settle within 1 % in 19.9, 18.4 and 22.4 us at tt 27 C, ss -40 C and ff 85 C (in
       the design point as [[power_up]]). Open: step 4 (tub_mirror's layout), step 8 (the pn bench with sources
       on P1, P2, the filter's nfets and the bars, whose thermal source is not built)
   * - R37
     - The level shifter was cut for the two-level drive. At one level ls_in swings from VSS to the rings'
       rail (0.41-0.93 V); with that drive the buffer draws 0.59 uA at tt 27 C and 2.49 uA at ff 85 C, 10 MHz,
       the duty moves -1.24 %/mV of vref at tt and -2.45 %/mV at ss, and at ss -40 C the duty did not settle.
     - high: the current and duty rows fail on the extracted block
     - The shifter cut again on the one-level drive at every corner and temperature and both biases, with
       candidates that restore full-swing edges before the buffer; the current budget and the duty loop's
       slopes from that drive (2, 4)
     - tub size's shifter table at nine points and two biases; the current bench at tt 27 C and the duty bench
       at the corners on the extracted block
     - open: step 3 (the shifter cut on the one-level drive), steps 6 and 7 (current and duty benches)
   * - R38
     - Phase noise is stated for a noiseless IBIAS; the mirror passes a sink's noise to every ring.
     - high: an ordinary sink can miss pn_100k
     - the README says so
     - none: a document
     - said; no bench has a noisy sink


How the studies were run
------------------------

Each study below is the shortest one that could show its case: a deck of kit devices where the case is about
devices, a deck of ideal elements where it is about the plan's figures, and a hand calculation where nothing
could be simulated. The decks are in ``benches/review/``; they are studies of the plan, not benches of the
block, and nothing here is signed off or was checked on a built block. ``make review`` runs each in its own
folder ``build/review/NAME/`` as

::

    ngspice -b ../../../benches/review/NAME.sp > run.out 2>&1 && mv run.out run.log

with ngspice 45, one thread (``set num_threads=1``), and the kit library
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``. Every figure below names its deck; its printed
figures are the lines ``name = number`` of that folder's run.log.

Every deck fails loudly. ngspice exits 0 after a ``meas`` that finds no value, and its ``meas avg``, ``max`` and
``min`` clip their windows to a run that ended short, with no error. So each analysis of a deck runs in a fresh
plot, where a failed one cannot leave the last one's figures behind, and every measured figure starts at 1e99. A
run that ends short of its stop time, a sweep that ends short of its last frequency, or a figure still at 1e99
stops the deck with exit 1, and ``make review`` then leaves run.out and no run.log.
``pytest tests/test_review_decks.py`` holds the R13 decks to this. The other eight decks have no committed test;
each of their guards was tried once on a broken copy outside the repository (a run or sweep cut short, a measure
of a missing node or of a crossing that never comes, an analysis removed, the Monte Carlo's ``mc_source``
removed, the ring's search cut to one step and its drift limit tightened), and every copy exited 1 with its
deck's message.

The decks' figures below are from one run of all twelve decks, ``taskset -c 0,1 make -j2 review``, on two cores
that another job may have shared. It took 12 min 41 s, of which ``pres_free_ss`` took 9 min 54 s, each
``pres_duty`` deck 117-152 s, ``stack_lock_3_10mhz_mc`` 104 s and every other deck 11 s or less.


R13: the first filter node against the duty, through the pseudo-resistor pair
-----------------------------------------------------------------------------

**What was run.** The circuit as the case states it: two diode-connected pfet_01v8 W 0.42 L 2 back to back,
each body on its own outer terminal, no diffusion areas, the middle node free, driven by a 0/1.8 V square wave
of 100 ns (10 MHz) with 1 ns edges and duty D. ``pres_duty_tt.sp`` (tt 27 C), ``pres_duty_ss.sp`` (ss -40 C)
and ``pres_duty_ff.sp`` (ff 85 C) share the body ``pres_duty.inc``. A source holds the filter node x; the
node's level for a duty is the x at which that source carries zero mean current. Every run is 60.1 us long and
reads the mean current over two windows of 200 periods, 20.09-40.09 us and 40.09-60.09 us, which start and end
in the low phase, away from the microampere spikes at the edges (windows on the edges moved the mean by 3e-15 A
with the way the bound was written); gmin is 1e-18 S in every run. A run that ends short of its
stop time, or a measure that gives no value, stops the deck with exit 1: ngspice's ``meas avg`` clips its window
to a short run, or reads 0 past its end, with no error (``pytest tests/test_review_decks.py`` holds both decks
to that).

1. The case's own method at ngspice's default tolerances (reltol 1e-3, abstol 1e-12 A): the mean current at
   x = 0.89 and 0.91 V, and the zero of the line through them.
2. The same search at reltol 1e-6, abstol 1e-16 A and chgtol 1e-19: a secant step from 0.89 and 0.91 V,
   then one run at the root, whose current over the pair's conductance is the residual.
3. The roots of (2) run again with gear integration at reltol 1e-6 and abstol 1e-15 A; their currents give
   each root's shift. At abstol 1e-16 A gear stopped on "timestep too small" in one run (ss -40 C, duty 0.5).
4. The pair's .dc current alone: the x at which D I(in = 1.8 V) + (1 - D) I(in = 0) is zero, the middle node
   at its DC level for each x, with x swept over 0.8-1.0 V in 0.5 mV steps.

The second simulation, ``pres_free_ss.sp`` (ss -40 C), leaves x free on an ideal capacitor: the same pair and
drive under the tolerances of (2), x starting at 0.9 V (the level at duty 0.5, neither answer), at duty 0.45
and at duty 0.55. The check is 250 fF for 2.4 ms (C / G about 0.83 ms); 50 fF for 1.2 ms, about what a 1 kHz
first section needs at this conductance, shows what the node's own ripple does. x is read as its mean over
each of the last three eighths of a run, and the exponential through the three (Aitken's extrapolation) gives
the level it settles to.

**Figures.** dx/dD is the node's move per unit of duty, (x(0.55) - x(0.45)) / 0.1.

.. list-table:: dx/dD (V) of the pseudo-resistor pair, W 0.42 L 2, 10 MHz, in pres_duty_tt/ss/ff.sp
   :header-rows: 1

   * - corner
     - \(1) default tolerances
     - \(2) reltol 1e-6
     - \(3) gear
     - \(4) .dc alone
     - \(4) / (2)
     - 1.8 V / (2)
     - duty points a mV, from (2)
   * - tt 27 C
     - 0.0615
     - 0.1617
     - 0.1621
     - 0.1537
     - 0.95
     - 11.1
     - 0.62
   * - ss -40 C
     - 0.0256
     - 0.1330
     - 0.1293
     - 0.1236
     - 0.93
     - 13.5
     - 0.75
   * - ff 85 C
     - 0.1120
     - 0.1892
     - 0.1891
     - 0.1808
     - 0.96
     - 9.5
     - 0.53

- The pair's conductance at duty 0.5, from the same two runs: 2.38 / 1.59 / 3.21 nS at the default tolerances
  against 0.907 / 0.302 / 1.857 nS under (2) (tt / ss / ff): the default runs read the pair 2.6, 5.3 and 1.7
  times stiffer than it is.
- Under (2) the level at duty 0.5 is 0.90000, 0.90007 and 0.90000 V: the pair itself puts no offset on the
  node. The residual at each root is at most 0.024, 0.071 and 0.008 mV, and the two windows of each run
  differ by at most 0.007, 0.16 and 0.003 mV (tt / ss / ff), against a move of 13-19 mV from duty 0.45 to
  0.55.
- Trap and gear (3) agree within 0.3 % at tt and ff; at ss -40 C gear reads 2.8 % lower.
- The second simulation at ss -40 C (``pres_free_ss.sp``): on 250 fF the free node settles at 0.8930 and
  0.9069 V for duty 0.45 and 0.55, so dx/dD is 0.139 V, 4.5 % above the held node's 0.133 V and 5.4 times
  the 0.026 V of (1). Its last windows alone read 0.129 V; the last window-to-window drift is at most 0.47 mV
  and the ripple 7.7 mV peak to peak. On 50 fF the ripple is 37.7 mV and dx/dD 0.167 V, 26 % above the held
  node: the node's own ripple steepens the slope.
- The pair's .dc current alone predicts 0.93-0.96 times the slope of (2), and 4.8 times the slope of (1) at
  ss -40 C.

**Why the default tolerances fail here.** The mean current that sets the level is a few pA: at ss -40 C it is
3.0 pA at 10 mV from the root. ngspice's default abstol is 1 pA, and its reltol of 1e-3 applies to currents
that peak at microamperes at each edge, so the Newton iterations leave errors of the order of the figure
itself. A probe outside the repository (not committed) showed how fragile it is: at the default tolerances,
a pulse width of 48.999999999999995 ns in place of 49 ns moved the mean current at ss -40 C by 1.0 pA, which
is 3 mV of level at the pair's true conductance. The same probe at reltol 1e-4 and 1e-5 gave 0.070 and 0.135 V
at ss -40 C, and at reltol 1e-7 ngspice stopped on "timestep too small".

**Held, in kind and not in figure.** Under the square wave the pair moves the first filter node 9.5 to 13.5
times less than a linear filter's 1.8 V a unit of duty, so a millivolt at the EA's input is 0.53-0.75 points
of duty. The figures of the case (0.026-0.11 V, 0.9-3.9 points a mV) are what ngspice's default tolerances
leave of the mean current; ss -40 C, where the case put the worst slope, is 5.2 times better than stated.
The .dc remark does not hold either: with converged figures the pair's .dc current predicts 0.93-0.96 times
the slope, so the middle node's lag behind the square wave costs 4-7 % of it, not a factor of 5. Against
the divider's 4.3 mV sigma (S1) the worst of 30 samples still leaves 45-55 % without the budget that R13's
fix asks for (hand calculation: at about 2 sigma, 8.6 mV is 6.5 points at ss -40 C).

**What the sizing and the duty bench take from this.** The slope that ``tub size`` budgets against must come
from its own transient calculation under tolerances at which it converges (reltol 1e-6 and abstol 1e-16 A
here), checked against a second method; with the default tolerances it is off by a factor of 1.7 to 5.2. The
duty bench's forward part holds the first section's node with a source, as (2) does, and so reads no ripple
on it; at the pair's 0.3 nS a 1 kHz first section is only about 50 fF, whose ripple moved the slope by 26 %
in ``pres_free_ss.sp``. That bench (step 7 of the order of work) is to weigh its forced node against one
free run at one point, as this study did.

**Not run.** Drawn diffusion areas. A drawn pair has drain and source junctions, and the drain of the device
on the input side, at the middle node's level, faces a well that sits at 0 V in every low phase: that junction
is forward-biased by the middle node's level (0.66 V at ss -40 C and 0.77 V at tt 27 C in the probe's runs
without diffusions) at each low half-period. A probe outside the repository (not committed), with the areas
of a one-contact layout (ad = as = 0.1218, pd = ps = 1.42), gave at tt 27 C a slope of 0.150 V, 7 % below (2);
at ss -40 C the node had not settled in 300 us and its level at duty 0.5 read 44 mV above VDD/2.
This belongs to ``tub_pres`` (step 4 of the order of work): the pseudo-resistor is to be simulated with its
drawn diffusions, and its bodies chosen with this junction in view. Also not run: the filter's later sections,
the 3 MHz drive, and widths or lengths other than W 0.42 L 2.


S1: the four-pfet VDD/2 divider has no defined output at ss -40 C
-----------------------------------------------------------------

**What was run.** Every device is pfet_01v8 W 1 L 1, diode-connected, with the diffusions of a one-contact
layout (ad = as = 0.29, pd = ps = 2.58). (a) is four in series, first with each body on its own source
(its own well), then with all bodies on VDD (one shared well). (b) is two in series, each body on its own
source.

- ``divider_current_ss.sp`` (ss, -40 C) and ``divider_current_tt.sp`` (tt, 27 C): .op with gmin 1e-12
  (the default), 1e-16, 1e-18 and 1e-20 S.
- ``divider_ramp_ss.sp`` (ss, -40 C): VDD ramps from 0 to 1.8 V in 10 us, with 50 fF (ideal) on vhalf.
  One fixed transient of 1 ms, first at gmin 1e-16 S and then at the default.
- ``divider_two_pfet_mc.sp`` (tt_mm, 27 C): (b) over 30 mismatch samples with seeds 1..30 (``setseed`` then
  ``mc_source``), one .op each. Seeds 1, 7 and 30 were checked against runs with ``.option seed=N``.

**Figures.**

.. list-table:: Divider current from VDD (A) and vhalf (V) in divider_current_ss.sp and divider_current_tt.sp
   :header-rows: 1

   * - divider
     - ss -40 C, gmin 1e-12
     - ss -40 C, gmin 1e-16 / 1e-18 / 1e-20
     - tt 27 C, gmin 1e-12
     - tt 27 C, gmin 1e-16 to 1e-20
   * - \(a) four, own wells
     - 452e-15, 0.9000 V
     - 1.71e-15 / 1.64e-15 / 1.64e-15, 0.8994 V
     - 2.87e-12
     - 2.42e-12, 0.9000 V
   * - \(a) four, shared well on VDD
     - 4.29e-12, 1.514 V
     - below 1e-15; vhalf 1.193 / 1.082 / 1.073 V
     - 5.34e-12, 1.261 V
     - 52e-15, 1.081 V
   * - \(b) two, own wells
     - 2.537e-9, 0.9000 V
     - 2.536e-9, 0.9000 V
     - 58.2e-9
     - 58.2e-9, 0.9000 V

- At ss -40 C the default gmin makes the four-pfet divider carry 275 times its own current (452 fA against
  1.64 fA). At tt 27 C the default gmin adds only 19 %.
- Hand calculation: 0.45 V more across each device takes the current from 1.64 fA to 2.54 nA. That is 6.2
  decades, or 73 mV a decade. The case assumed about 65 mV a decade and about 1 fA.
- With one shared well, vhalf is not VDD/2 even in DC (1.07-1.08 V), and the figure keeps moving with gmin
  down to 1e-20 S.
- Ramp, gmin 1e-16 S (``divider_ramp_ss.sp``):

  - (b): vhalf is 0.8345 V at 10 us (the end of the ramp) and 0.9000 V at 20 us and at 1 ms. It is within
    10 mV of 0.9 V from 10.92 us on.
  - (a): vhalf is 0.0595 V at 10 us and 0.498 V at 1 ms. It never gets within 10 mV of 0.9 V in the 1 ms span
    (0.402 V off at the end, its closest).
  - The default gmin gives 0.502 V for (a) at 1 ms and the same figures for (b).
  - Hand calculation: 50 fF x 0.9 V / 1.64 fA = 27 s, against the second review's estimate of 45 s. For (b), 1/tau is about 2 gm / C, with
    gm = 2.54 nA / 31.7 mV and C about 70 fF with the device capacitances. That gives tau of about 0.44 us,
    and the run's 0.9 us from 66 mV down to 10 mV corresponds to tau of about 0.48 us.

- Mismatch of (b) (``divider_two_pfet_mc.sp``): vhalf has mean 0.8988 V and sigma 4.29 mV, from 0.8912 to
  0.9067 V. Hand calculation: the kit's pfet_01v8 threshold slope is 5.86 mV um at W 1 L 1, and divided by sqrt(2) that
  gives 4.14 mV.

**Not run.** The kit's combined library has no model of the n-well-to-substrate junction. So the leakage of
the lower well of (b), which sits at vhalf, was not simulated. The drain and source junctions inside the
device model were simulated (ad and pd given). ff 85 C was not run.

**Held.** At ss -40 C the four-pfet divider carries 1.6 fA and does not reach VDD/2 within 1 ms of power-up.
The default gmin hides this by a factor of 275. The two-pfet divider settles 0.9 us after the ramp.


S2: the duty bench starts at the answer, so a dead loop can pass
----------------------------------------------------------------

**What was done.** This is a hand calculation only, because the bench, the EA and the block do not exist.
An EA that delivers 10 pA into the 5 pF on vref moves it by 10 pA x 0.5 ms / 5 pF = 1.0 mV in 0.5 ms. A
duty moved to 52 % by the step therefore still reads 52 % at the end of the run. Nothing in the plan
requires the step to leave the 45-55 % band.

**Held** as arithmetic. The failure itself was not shown on a bench, because there is no bench.


S3: the duty loop is unstable with the plan's filter and EA figures
-------------------------------------------------------------------

**What was run.** These are ideal elements only, a study of the plan's figures and not of the block: a
vref-to-duty stage of gain 1, two RC sections at 1 kHz with unity buffers between them (independent poles),
and an EA of DC gain K with one pole at 10 kHz.

- ``loop_critical_gain.sp``: .ac from 10 Hz to 1 MHz (200 points a decade) of the loop opened at vref, with
  K = 1. The continuous phase is used.
- ``loop_limit_cycle.sp``: the closed loop, with the EA output clamped to the rails 0..1.8 V, vhalf an ideal
  0.9 V, and vref starting 10 mV off. Transient of 20 ms (0.1 us step) at K = 71, then at K = 12.

**Figures.**

- Critical gain 24.20 by .ac against 24.2 by Routh. The phase crosses -180 degrees at 4.583 kHz; the hand calculation gives
  sqrt(21) kHz = 4.583 kHz.
- At K = 71 the phase margin is -21.5 degrees and the gain margin -9.35 dB. The largest K with 60 degrees of
  margin at these poles is 3.20.
- K = 71, transient: the duty swing grows from the 10 mV kick over successive 0.25 ms windows as 1.80, 10.45,
  55.0 and 97.7 % peak to peak. Over 18-20 ms it is a steady cycle of 0.17-99.83 % at 4.483 kHz. Duty
  averaged over 2 us windows (20 periods at 10 MHz) starting at 19.000, 19.060 and 19.120 ms reads 0.18 %,
  95.6 % and 90.6 %.
- K = 12: the swing is 0.69 % in the first 0.25 ms and 0.00 % over 18-20 ms (settled at 50.00 %).

The vref-to-duty gain of about 1 was the second review's assumption and was not simulated, because there is no starved
inverter. With any gain of 1 or more the figures above apply.

**Held** for the plan's figures.


S4: Monte Carlo never tests the 3 MHz end
-----------------------------------------

**What was run.**

- ``ring_voltage_3_10mhz.sp`` (tt, 27 C): one current-fed three-inverter ring with the sizes of "A sub-uW
  3-10 MHz Stacked Oscillator with a Duty-Cycle Calibrated Level Shifter", section III (pfet_01v8 W 7 L 0.8,
  nfet_01v8 W 6.8 L 0.8). The bodies are on the ring's own rails, an ideal current source feeds the top rail,
  and the bottom rail is at 0. The current for each frequency comes from five proportional steps
  (I <- I f_target / f), each a transient of 50 target periods. Node 1 starts at the top rail and nodes 2
  and 3 at 0, so one edge travels from the start. Frequency is read over periods 10-30 and the ring voltage
  is the mean of the top rail over the same window. The last step of each search must end within 1 % of its
  target, with the two halves of its window within 0.5 % of each other, or the deck stops.
- ``stack_lock_3_10mhz_mc.sp`` (tt_mm, 27 C): two such rings in series at the one-ring currents, 16 samples
  with seeds 1..16, each at both currents. Each ring is kicked the same way, node 1 at its top rail and nodes
  2 and 3 at its bottom rail. Periods are read over periods 40-140 of each ring.

Both decks first started with ``.ic`` lines that kicked nothing: under ``uic`` every node of the one ring, and
of the first ring of the pair, started at 0, and the second ring's nodes started below its bottom rail. The
figures below are from the kicked decks. On the netlister's cards, with drawn diffusion areas, the unkicked
ring's 3 MHz search ended at 3.56 MHz, 19 % off; ``pytest tests/test_headroom.py`` runs the kicked deck on
those cards and holds that search within 1 %.

**Figures.**

- One ring:

  - 10 MHz at 1.582 uA (9.9998 MHz), ring voltage 0.9585 V.
  - 3 MHz at 0.3747 uA (3.0000 MHz), 0.8851 V.
  - The current ratio is 4.22 and the ring voltage falls by 73.4 mV, where the second review estimated 3.3
    and 43 mV (n Vt ln 3.3, n Vt about 36 mV). That is 51 mV for each e-fold of current.
  - Hand calculation: f = I / (3 C V) gives 55 fF a node at 10 MHz, against Cox W L of about 90 fF for the next
    gate (toxe 4.23 nm, W 13.8 um, L 0.8 um).

- Two rings in series (16 samples):

  - Periods within 0.5 % (the lock row's definition) in 16 of 16 at 10 MHz, 16 of 16 at 3 MHz, and 16 of 16
    at both.
  - Spread: mean 0.072 % at 10 MHz and 0.079 % at 3 MHz. The largest are 0.312 % and 0.315 %, both in
    seed 7.
  - A sample's spread depends on the start as well as on its mismatch. The kick moved single samples by up to
    0.13 points (seed 2 at 10 MHz, from 0.001 % unkicked to 0.130 %) and the mean at 10 MHz from 0.057 % to
    0.072 %, while the counts and the largest spreads stayed.
  - Mean frequencies 10.018 and 3.012 MHz.
  - The level-2 output midpoint falls by 110 mV from 10 to 3 MHz (mean of the samples). The stack is at
    1.918 V at 10 MHz and 1.772 V at 3 MHz.

**Not run.** Duty at 3 MHz, because there is no starved inverter or loop. The 2 levels x 2 columns
candidate with coupling capacitors ("tubrik: architecture", section 1), whose same-level rings are voltage-fed,
was not run either. The two-ring figures are for rings in series only.

**Held in kind, with a larger figure.** The vref the starved inverter needs does move between the ends: the
level-2 midpoint moves 110 mV, where the second review estimated 65 mV. For two rings in series at these sizes, lock at 3 MHz was no worse
than at 10 MHz beyond a slightly larger mean spread, and no sample left the 0.5 % limit. So the lock half
of the case was not shown here. It remains open for the parallel-ring candidate.

Also seen: at the paper's sizes two rings need 1.92 V at 10 MHz, tt 27 C, even with an ideal source and no
mirror. They do not fit under 1.8 V. This agrees with "tubrik: architecture", section 1: the paper's sizes are
only one trial's start.
