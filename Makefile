# Rowsa: build every view from design/ and sign it off
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
# the project's own sources come first, so that a patched copy runs its own code
ROWSA := PYTHONPATH=$(CURDIR) $(PY) -m rowsa.cli
MAGIC := magic -dnull -noconsole
SHELL := bash
.SHELLFLAGS := -eo pipefail -c

ARRAY_SIZE := 4x4
ARRAY := pixel_array$(ARRAY_SIZE)
ARRAY_TCL := build/layout/$(ARRAY).tcl

.PHONY: all install committed netlists fresh layout views signoff grid test clean

# plain make leaves the committed netlists and decks alone, so the rebuilt check can catch a stale one
all: install fresh layout signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# rewrite the committed fit, netlists and decks after a change to design/ or the templates
committed: install
	$(ROWSA) fit --corners tt ss ff -o design/fit.toml
	$(MAKE) netlists

# netlists and decks alone, which is what a fault in design/pixel.toml or design/senseamp.toml rebuilds
netlists: install
	mkdir -p build/layout
	$(ROWSA) netlist pixel -o cells/pixel.spice
	$(ROWSA) bench logslope -o benches/logslope.sp
	$(ROWSA) bench ladder -o benches/ladder.sp
	$(ROWSA) bench fpn -o benches/fpn.sp
	$(ROWSA) bench settle -o benches/settle.sp
	$(ROWSA) bench grid -o benches/grid.sp
	$(ROWSA) array $(ARRAY_SIZE) -o cells/$(ARRAY).spice --tcl $(ARRAY_TCL)
	$(ROWSA) netlist senseamp -o cells/senseamp.spice
	$(ROWSA) bench offset -o benches/offset.sp
	$(ROWSA) bench resolve -o benches/resolve.sp

# fresh copies for the rebuilt check
fresh: install
	mkdir -p build/fresh build/layout
	$(ROWSA) fit --corners tt ss ff -o build/fresh/fit.toml
	$(ROWSA) netlist pixel -o build/fresh/pixel.spice
	$(ROWSA) bench logslope -o build/fresh/logslope.sp
	$(ROWSA) bench ladder -o build/fresh/ladder.sp
	$(ROWSA) bench fpn -o build/fresh/fpn.sp
	$(ROWSA) bench settle -o build/fresh/settle.sp
	$(ROWSA) bench grid -o build/fresh/grid.sp
	$(ROWSA) array $(ARRAY_SIZE) -o build/fresh/$(ARRAY).spice --tcl $(ARRAY_TCL)
	$(ROWSA) netlist senseamp -o build/fresh/senseamp.spice
	$(ROWSA) bench offset -o build/fresh/offset.sp
	$(ROWSA) bench resolve -o build/fresh/resolve.sp

# Magic exits 0 after a CIF or GDS error, such as a contact with no room for its cut, which it leaves out of the
# GDS; the check fails on any such line in a log, and on a missing or empty log
MAGIC_LOG := PYTHONPATH=$(CURDIR) $(PY) -m rowsa.layout.magiclog

# the pixel, then the array that places it, then the sense amplifier, then the LEFs for the rebuilt check;
# where Magic fails, the check still prints what its log holds
layout: install
	mkdir -p build/layout build/fresh
	rm -f build/mag/{pixel,$(ARRAY),senseamp}.mag build/gds/{pixel,$(ARRAY),senseamp}.gds
	rm -f build/lef/{pixel,$(ARRAY),senseamp}.lef
	rm -f build/layout/{pixel,$(ARRAY),senseamp,lef}.magic.log
	$(ROWSA) layout pixel | $(MAGIC) > build/layout/pixel.magic.log 2>&1 || { $(MAGIC_LOG) build/layout/pixel.magic.log; exit 1; }
	$(MAGIC_LOG) build/layout/pixel.magic.log
	test -s build/mag/pixel.mag && test -s build/gds/pixel.gds
	$(ROWSA) array $(ARRAY_SIZE) -o build/fresh/$(ARRAY).spice --tcl $(ARRAY_TCL)
	$(MAGIC) < $(ARRAY_TCL) > build/layout/$(ARRAY).magic.log 2>&1 || { $(MAGIC_LOG) build/layout/$(ARRAY).magic.log; exit 1; }
	$(MAGIC_LOG) build/layout/$(ARRAY).magic.log
	test -s build/mag/$(ARRAY).mag && test -s build/gds/$(ARRAY).gds
	$(ROWSA) layout senseamp | $(MAGIC) > build/layout/senseamp.magic.log 2>&1 || { $(MAGIC_LOG) build/layout/senseamp.magic.log; exit 1; }
	$(MAGIC_LOG) build/layout/senseamp.magic.log
	test -s build/mag/senseamp.mag && test -s build/gds/senseamp.gds
	$(ROWSA) lef pixel $(ARRAY) senseamp --to build/lef | $(MAGIC) > build/layout/lef.magic.log 2>&1 || { $(MAGIC_LOG) build/layout/lef.magic.log; exit 1; }
	$(MAGIC_LOG) build/layout/lef.magic.log
	test -s build/lef/pixel.lef && test -s build/lef/$(ARRAY).lef && test -s build/lef/senseamp.lef

# the committed LEFs, after a change to the layout writers or design/
views: layout
	rm -f build/layout/views.magic.log
	$(ROWSA) lef pixel $(ARRAY) senseamp --to lef | $(MAGIC) > build/layout/views.magic.log 2>&1 || { $(MAGIC_LOG) build/layout/views.magic.log; exit 1; }
	$(MAGIC_LOG) build/layout/views.magic.log

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs whole, and any that fails fails the target; then the grid figures
signoff: fresh layout
	status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; \
	$(GRID) || status=1; exit $$status

# The grid bench feeds no row, so signoff run leaves it out; its extracted figures are printed here.
GRID := signoff sim signoff/pixel.toml grid --corner tt,ss,ff --out build/signoff/pixel.grid

grid: layout
	$(GRID)

test: install
	PYTHONPATH=$(CURDIR) $(PY) -m pytest -q

clean:
	rm -rf build
