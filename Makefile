# tubrik's flow: the block built from its design point, its tests, and its sign-off.
# Steps not built yet (tub size, tub measure, the datasheet) are rows of signoff/pending.
PYTHON ?= python3
VENV := .venv
# the sources of this tree, also in a copy that signoff plants a fault in (the venv's `tub` may point elsewhere)
TUB := PYTHONPATH=src $(VENV)/bin/python -m tubrik.cli
BUILD := build/wakeclk
DESIGN := designs/wakeclk.toml
PY := PYTHONPATH=src $(VENV)/bin/python
# ngspice runs at once: make's own -j, else every core of the machine
JOBS ?= $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),$(shell nproc))

.PHONY: all venv build test review tables headroom devices size size-run budget clean

all: tables size build

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else "tubrik needs Python 3.11, found " + sys.version)'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

# Every layout and netlist from source: the netlister and the tiler from the design point.
build: venv
	$(TUB) compile --design $(DESIGN) --out $(BUILD)

# Device tables: one ngspice DC sweep a device, corner and temperature into build/tables; a failed run fails the
# target and leaves no table of its own (doc/devices.md, "Device tables").
tables: build/tables/done

build/tables/done: src/tubrik/devices/sweep.py src/tubrik/devices/table.py | venv
	rm -f $@
	$(PY) -m tubrik.devices.sweep --out $(@D) -j $(JOBS)
	touch $@

# The single-ring headroom study: one current-fed ring a size, corner and temperature.
headroom: build/headroom/headroom.tsv

build/headroom/headroom.tsv: src/tubrik/devices/headroom.py src/tubrik/netlist/cells.py | venv
	$(PY) -m tubrik.devices.headroom --out $(@D) -j $(JOBS)

# doc/devices.md and its plots from the tables, the fits, the kit's mismatch and the ring study.
devices: tables headroom
	$(PY) -m tubrik.devices.report --tables build/tables --headroom build/headroom/headroom.tsv --doc doc

# the studies share the cores given: one after the other
.NOTPARALLEL: all devices size

# tub size: the ring stack sized from the models and its simulated points; writes the design point and doc/sizing.md
# (doc/sizing.md, "Run time"). Its runs go to build/size; the device tables and the ring study come first.
# It runs again only where its inputs' content differs from the hashes in SIZE_STAMP, written after each run (a
# clone's file times say nothing of what changed). The cost probe (budget.py) and the stamp do not feed the point.
SIZE_SOURCES := specs/wakeclk.toml signoff/wakeclk.limits.toml $(wildcard src/tubrik/netlist/*.py) \
	$(filter-out src/tubrik/size/budget.py src/tubrik/size/stamp.py,$(wildcard src/tubrik/size/*.py))
SIZE_STAMP := designs/wakeclk.inputs
size: venv
	@$(PY) -m tubrik.size.stamp check $(SIZE_STAMP) $(SIZE_SOURCES); status=$$?; \
	if [ $$status -eq 1 ]; then $(MAKE) size-run; elif [ $$status -ne 0 ]; then exit $$status; fi

# the cells whose wiring is the layout allowance ([layout] of specs/wakeclk.toml)
LAYOUT_CELLS := tub_level
size-run: | build/tables/done build/headroom/headroom.tsv $(LAYOUT_CELLS:%=build/extracted/%.spice)
	$(TUB) size --spec specs/wakeclk.toml --corners tt,ss,ff --temps -40,27,85 -j $(JOBS)
	$(PY) -m tubrik.size.stamp write $(SIZE_STAMP) $(SIZE_SOURCES)

# a cell of the committed design point, extracted by Magic
build/extracted/%.spice: | venv
	$(TUB) compile --design $(DESIGN) --out $(BUILD)
	signoff extract signoff/wakeclk.toml $* -D build=$(BUILD)

# The cost probe of the CI budget (doc/budget.md): CPU seconds a simulated microsecond of the design point's stack
# with its coupling, one ngspice run a core; its figures in build/budget/budget.txt.
budget: venv
	$(PY) -m tubrik.size.budget --design $(DESIGN) --spec specs/wakeclk.toml -j $(JOBS) --out build/budget

# pytest, then the build and the whole sign-off on it; only its last line SIGNOFF PASS is signed off.
test: venv
	$(VENV)/bin/pytest -q
	$(MAKE) build
	signoff run signoff/wakeclk.toml -D build=$(BUILD)

# The study decks of the design review (doc/design_review.rst), each in its own run folder; the kit from $PDK_ROOT.
# A deck that fails leaves run.out and no run.log, so the next `make review` runs it again.
REVIEW := $(basename $(notdir $(wildcard benches/review/*.sp)))
review: $(REVIEW:%=build/review/%/run.log)

build/review/%/run.log: benches/review/%.sp
	mkdir -p $(@D)
	cd $(@D) && ngspice -b ../../../$< > run.out 2>&1 && mv run.out run.log

# the decks that include a shared body
build/review/pres_duty_tt/run.log build/review/pres_duty_ss/run.log build/review/pres_duty_ff/run.log: \
	benches/review/pres_duty.inc

clean:
	rm -rf build
