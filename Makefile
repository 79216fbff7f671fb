# tubrik's flow (architecture, section 3). `make` builds the block from its design point; `make test` tests the
# project and signs off what it just built. Steps of the flow not built yet (device tables, tub size, tub measure,
# the datasheet) join `make` as they land; signoff/pending lists them.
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

# The study decks of the second review of the plan (doc/design_review.rst), each in its own run folder.
REVIEW := $(basename $(notdir $(wildcard benches/review/*.sp)))
review: $(REVIEW:%=build/review/%/run.log)

build/review/%/run.log: benches/review/%.sp
	mkdir -p $(@D)
	cd $(@D) && ngspice -b ../../../$< > run.log 2>&1

clean:
	rm -rf build
