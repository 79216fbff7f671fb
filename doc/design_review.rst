Second review of the tubrik plan
================================

Four cases were raised by a second review of the plan (issue 12), found by reading the architecture and the
specification. None of the parts they concern exists yet: no divider cell, no error amplifier (EA), no duty
or lock bench. Each case was therefore checked by the shortest study that could show it: a deck of kit devices
where the case is about devices, a deck of ideal elements where it is about the plan's figures, and a hand
calculation where there is nothing to simulate. The decks are in ``benches/review/``. They are study decks of
this review, not benches of the block. ``make review`` runs each in its own folder ``build/review/NAME/`` as

::

    ngspice -b ../../../benches/review/NAME.sp > run.log 2>&1

with ngspice 45, one thread (``set num_threads=1``), and the kit library
``sky130A/libs.tech/combined/sky130.lib.spice``. Every figure below names its deck. Nothing here is
signed off, and no figure was checked on a built block.


Case 1: the four-pfet VDD/2 divider has no defined output at ss -40 C
---------------------------------------------------------------------

**The case.** The architecture, section 2, draws the EA reference as a divider of four pfets (P3-6), as in
"A sub-uW 3-10 MHz Stacked Oscillator with a Duty-Cycle Calibrated Level Shifter", section IV-B. Under 1.8 V
each pfet_01v8 gets 0.45 V, far below its threshold. At ss -40 C that gives femtoamperes. At that current
the EA's gate charges for tens of seconds after power-up, and ngspice's default gmin (1e-12 S) carries far
more current than the devices do, which hides the problem. The suggested divider is two diode-connected
pfets, each in its own n-well with 0.9 V across it.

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
    (0.402 V off at the end).
  - The default gmin gives 0.502 V for (a) at 1 ms and the same figures for (b).
  - Hand calculation: 50 fF x 0.9 V / 1.64 fA = 27 s, against the case's 45 s. For (b), 1/tau is about 2 gm / C, with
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

**Rule the plan takes on.** This belongs to ``tub_div`` (the architecture, sections 2 and 4), which is
**not built yet**. The divider is two diode-connected pfet_01v8, each in its own n-well with its body on its
own source, 0.9 V across each. Its L is set by the current budget: W 1 L 1 draws 58 nA at tt 27 C and 2.5 nA
at ss -40 C. Its check is a VDD ramp at ss -40 C with gmin at 1e-16 S or below and the EA's gate load on
vhalf, and vhalf must be within 10 mV of VDD/2 within a fixed span.

The EA's tail bias (P7) came from the four-pfet divider ("A sub-uW 3-10 MHz Stacked Oscillator with a
Duty-Cycle Calibrated Level Shifter", section IV-B). A two-pfet divider has only the VDD/2 tap, so the EA
sizing must find that bias elsewhere.


Case 2: the duty bench starts at the answer, so a dead loop can pass
--------------------------------------------------------------------

**The case.** The duty bench of the architecture, section 6 ("Loop settling"), forces vref to the 50 %
point, steps it by a fixed amount and releases it. If the step is small and the EA barely conducts, the
last 20 periods read the preset and the row passes. In silicon, vref starts at a rail.

**What was done.** This is a hand calculation only, because the bench, the EA and the block do not exist.
An EA that delivers 10 pA into the 5 pF on vref moves it by 10 pA x 0.5 ms / 5 pF = 1.0 mV in 0.5 ms. A
duty moved to 52 % by the step therefore still reads 52 % at the end of the run. Nothing in the plan
requires the step to leave the 45-55 % band.

**Held** as arithmetic. The failure itself was not shown on a bench, because there is no bench.

**Rule the plan takes on.** This belongs to the duty bench (the architecture, section 6), which is **not
built yet**:

- Step vref both ways, far enough that the open-loop duty measured at the stepped vref lies outside 45-55 %.
- Both runs must return inside the limit.
- The run length is a count of periods of at least three loop time constants, with the time constant taken
  at each corner from the design point.
- A run that reaches its period cap unsettled fails.

The cost of the second run belongs in the budget table of the architecture, section 7.


Case 3: the duty loop is unstable with the plan's filter and EA figures
-----------------------------------------------------------------------

**The case.** The plan's figures give a filter of at least two sections near 1 kHz (the architecture,
sections 2 and 4) and an EA with 37 dB of gain and a 10 kHz bandwidth ("A sub-uW 3-10 MHz Stacked
Oscillator with a Duty-Cycle Calibrated Level Shifter", section IV-B). That makes a three-pole loop that
is unstable above a DC loop gain of about 24, far below the EA's 71. A short duty window would sample one
instant of the resulting slow cycle.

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

The vref-to-duty gain of about 1 is the case's argument and was not simulated, because there is no starved
inverter. With any gain of 1 or more the figures above apply.

**Held** for the plan's figures.

**Rule the plan takes on.** This belongs to the EA and filter sizing in ``tub size`` (the architecture,
section 4), which is **not built yet**. tub size designs the EA, the filter and the vref capacitor together,
with one dominant pole. It checks the whole loop gain before layout, including the starved inverter's
vref-to-mean gain, for at least 60 degrees of phase margin at every corner. A separate .ac of the EA and of
the filter is not that check.


Case 4: Monte Carlo never tests the 3 MHz end
---------------------------------------------

**The case.** The architecture, section 6, runs Monte Carlo duty at 10 MHz only, and names no frequency for
lock. At 3 MHz the ring voltages are lower, so the starved inverter needs another vref, and a sample could
run out of vref range or lose lock there. The case estimated about 43 mV a ring (n Vt ln 3.3) and 65 mV at
a level-2 output midpoint.

**What was run.**

- ``ring_voltage_3_10mhz.sp`` (tt, 27 C): one current-fed three-inverter ring with the sizes of "A sub-uW
  3-10 MHz Stacked Oscillator with a Duty-Cycle Calibrated Level Shifter", section III (pfet_01v8 W 7 L 0.8,
  nfet_01v8 W 6.8 L 0.8). The bodies are on the ring's own rails, an ideal current source feeds the top rail,
  and the bottom rail is at 0. The current for each frequency comes from five proportional steps
  (I <- I f_target / f), each a transient of 50 target periods. Frequency is read over periods 10-30 and the
  ring voltage is the mean of the top rail over the same window.
- ``stack_lock_3_10mhz_mc.sp`` (tt_mm, 27 C): two such rings in series at the one-ring currents, 16 samples
  with seeds 1..16, each at both currents. Periods are read over periods 40-140 of each ring. It took 74 s on
  one core.

**Figures.**

- One ring:

  - 10 MHz at 1.582 uA (9.9996 MHz), ring voltage 0.9585 V.
  - 3 MHz at 0.3747 uA (3.0001 MHz), 0.8851 V.
  - The current ratio is 4.22, not 3.3, and the ring voltage falls by 73.4 mV, not 43 mV. That is 51 mV
    for each e-fold of current, where the case's n Vt is about 36 mV.
  - Hand calculation: f = I / (3 C V) gives 55 fF a node at 10 MHz, against Cox W L of about 90 fF for the next
    gate (toxe 4.23 nm, W 13.8 um, L 0.8 um).

- Two rings in series (16 samples):

  - Periods within 0.5 % (the lock row's definition) in 16 of 16 at 10 MHz, 16 of 16 at 3 MHz, and 16 of 16
    at both.
  - Spread: mean 0.057 % at 10 MHz and 0.081 % at 3 MHz; largest 0.316 % and 0.315 % (the same sample).
  - Mean frequencies 10.018 and 3.012 MHz.
  - The level-2 output midpoint falls by 110 mV from 10 to 3 MHz (mean of the samples). The stack is at
    1.918 V at 10 MHz and 1.772 V at 3 MHz.

**Not run.** Duty at 3 MHz, because there is no starved inverter or loop. The 2 levels x 2 columns
candidate with coupling capacitors (the architecture, section 1), whose same-level rings are voltage-fed,
was not run either. The two-ring figures are for rings in series only.

**Held in kind, with a larger figure.** The vref the starved inverter needs does move between the ends: the
level-2 midpoint moves 110 mV, not 65 mV. For two rings in series at these sizes, lock at 3 MHz was no worse
than at 10 MHz beyond a slightly larger mean spread, and no sample left the 0.5 % limit. So the lock half
of the case was not shown here. It remains open for the parallel-ring candidate.

**Rule the plan takes on.** This belongs to the lock and duty benches (the architecture, section 6), which
are **not built yet**. Every Monte Carlo sample runs lock and duty at both the 3 MHz and the 10 MHz bias. It
reports locked = 1 only if both lock, and it reports the duty farthest from 50 %. The added runs go into the
budget table of the architecture, section 7.

Also seen: at the paper's sizes two rings need 1.92 V at 10 MHz, tt 27 C, even with an ideal source and no
mirror. They do not fit under 1.8 V. This agrees with the architecture, section 1: the paper's sizes are
only one trial's start.
