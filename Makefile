# tubrik's flow: the block built from its design point, its tests, and its sign-off.
# Steps not built yet (device tables, tub size, tub measure, the datasheet) are rows of signoff/pending.
PYTHON ?= python3
VENV := .venv
# the sources of this tree, also in a copy that signoff plants a fault in (the venv's `tub` may point elsewhere)
TUB := PYTHONPATH=src $(VENV)/bin/python -m tubrik.cli
BUILD := build/wakeclk
DESIGN := designs/wakeclk.toml

.PHONY: all venv build test review clean

all: build

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else "tubrik needs Python 3.11, found " + sys.version)'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

# Every layout and netlist from source: the netlister and the tiler from the design point.
build: venv
	$(TUB) compile --design $(DESIGN) --out $(BUILD)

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
