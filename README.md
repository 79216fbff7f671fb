# tubrik

A sizing tool and array compiler for injection-locked stacked ring oscillators on SKY130's 1.8 V devices
(sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8). Its first block, `wakeclk`, is a 3-10 MHz clock with a
duty-cycle calibrated level shifter after "A sub-uW 3-10 MHz Stacked Oscillator with a Duty-Cycle Calibrated
Level Shifter"; its second is a capless LDO that feeds the ring stack.

The block is one level of four rings side by side, fed by one bias mirror from VDD, with a transmission gate
between corresponding nodes of each two neighbouring rings. It is not a stack of levels. For 10 MHz at ss -40 C a
ring needs 0.890 V in the sizing model, with 13.3 fF of layout allowance on each node (more than twice the wiring
extracted from the drawn level), so two levels of it with the mirror and the model's margin take 2.027 V and do not
fit under 1.8 V (doc/sizing.md, "The four-ring decision", from `make -j6 size`). One level gives up the
stacked oscillator's current reuse: the four rings share one rail and draw four times the current of one ring.
Tied node to node, they act as one ring of four times the width. IBIAS takes the bias as a current sunk to VSS.
The block's phase noise is given for a noiseless bias: the mirror passes the bias source's own noise current into
the rings with the bias, so that noise adds to it.

What is built so far: the kit description (`src/tubrik/kit.py`), the MOS generator (`src/tubrik/layout/mos.py`),
the ring inverter `tub_inv`, the ring `tub_ring`, the tie `tub_tie` and `tub_level`, the four rings with their
ties (layout in klayout.db, SPICE from the netlister), and their sign-off; the gm/ID engine (`src/tubrik/devices/`: device tables over corners and temperatures, their lookup,
subthreshold fits, the kit's threshold mismatch, and the single-ring headroom study, written up in doc/devices.md);
`tub size` (`src/tubrik/size/`: the ring model of equations (1) and (2), the lock and phase-noise models with their
simulated points, the noise sources that follow each device's current (`src/tubrik/netlist/noise_sources.py`), the bias mirror sized with its noise term, source degeneration and gate filter, the level shifter's first cut, the optuna search, and the start-mode study that chooses the rings'
coupling from random starts and power-ups), which writes the design point `designs/wakeclk.toml` and doc/sizing.md. Everything the specification still needs is listed, a row each, in
`signoff/pending`.

## Set-up on a fresh machine

    apt-get install -y make patch git         # as root: the Debian packages the flow calls
    make venv                                 # Python 3.11 venv in .venv with the project and its packages

The machine must also have what the project uses but does not install: the SKY130 kit (sky130A) under
`$PDK_ROOT` (which must be set: tubrik has no default folder), ngspice, Magic, Netgen and KLayout, and the sign-off command `signoff`.

## Use

    make          # the main job: the device tables, tub size (the design point), then every cell's layout and netlist
    make test     # the tests: pytest, the build, then `signoff run signoff/wakeclk.toml` on what was built

Plain `make` runs as many ngspice processes at once as the machine has cores; `make -j2` holds them to two.
`make tables` runs the device sweeps into build/tables; `make devices` also runs the ring study and writes
doc/devices.md with its plots. `make size` runs `tub size --spec specs/wakeclk.toml --corners tt,ss,ff --temps
-40,27,85` only where the content of its inputs (the sizing file, the limits, the sizing and netlist code) differs
from the hashes in designs/wakeclk.inputs, which each run writes; its simulations go to build/size, and its time on
2 cores is in doc/budget.md.

`.ci/run` installs what is missing, runs `make test` and prints `signoff/pending`.

## Sign-off

The project needs the tool `signoff` (on PATH): it runs DRC (the kit's KLayout deck and Magic's full rules),
LVS (Magic and Netgen), extraction, the specification's rows on the extracted block, and the project's faults.
Its last line is the verdict, and only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list `signoff/pending`, which is not a sign-off.

Neither DRC deck of `signoff` flags diffusion or tap that its implant encloses by less than psd.5a and nsd.5a
(0.125 um): the kit's KLayout deck has no such rule, and Magic's full rules do not flag a tap that runs to its
implant's edge. The project checks these rules itself (`src/tubrik/layout/implants.py`), and pytest runs the
check on each cell alone, for the committed design point and the tests' design points.

`signoff/wakeclk.limits.toml` is an exact copy of the locked specification and is included by
`signoff/wakeclk.toml`, which lists the cells, benches, faults and views of the implementation.

## Layout

| path | holds |
|---|---|
| `src/tubrik/kit.py` | kit paths, device names, GDS layers read from the kit's layer file, rule values by rule name |
| `src/tubrik/devices/` | device sweeps and tables, gm/ID lookup, subthreshold fits, mismatch from the kit, the ring study |
| `src/tubrik/layout/` | the MOS generator, the cells drawn from it, the implant check |
| `src/tubrik/size/` | tub size: ring, lock and noise models, their simulated points, the search, the design point |
| `src/tubrik/netlist/` | the SPICE subcircuits, written from the design point apart from the layout |
| `specs/wakeclk.toml` | the sizing inputs: search space, trial count, seed; the limits are read from the locked file |
| `designs/wakeclk.toml` | the design point the build reads, written by tub size |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | the design-review table and its study write-ups, the run-time budget, the device tables' write-up |
| `benches/review/` | the design review's study decks, run by `make review`, each in its own folder under build/review/ |
| `tests/` | pytest; `tests/cases/` inputs the project writes, `tests/fixtures/` files from elsewhere |
