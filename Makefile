# Rowsa: build every view from design/ and sign it off
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
# the project's own sources come first, so that a patched copy runs its own code
ROWSA := PYTHONPATH=$(CURDIR) $(PY) -m rowsa.cli
MAGIC := magic -dnull -noconsole
SHELL := bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all install committed netlists fresh layout signoff test clean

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

# netlists and decks alone, which is what a fault in design/pixel.toml rebuilds
netlists: install
	$(ROWSA) netlist pixel -o cells/pixel.spice
	$(ROWSA) bench logslope -o benches/logslope.sp
	$(ROWSA) bench ladder -o benches/ladder.sp
	$(ROWSA) bench fpn -o benches/fpn.sp
	$(ROWSA) bench settle -o benches/settle.sp
	$(ROWSA) bench grid -o benches/grid.sp

# fresh copies for the rebuilt check
fresh: install
	mkdir -p build/fresh
	$(ROWSA) fit --corners tt ss ff -o build/fresh/fit.toml
	$(ROWSA) netlist pixel -o build/fresh/pixel.spice
	$(ROWSA) bench logslope -o build/fresh/logslope.sp
	$(ROWSA) bench ladder -o build/fresh/ladder.sp
	$(ROWSA) bench fpn -o build/fresh/fpn.sp
	$(ROWSA) bench settle -o build/fresh/settle.sp
	$(ROWSA) bench grid -o build/fresh/grid.sp

layout: install
	mkdir -p build/layout
	rm -f build/mag/pixel.mag build/gds/pixel.gds
	$(ROWSA) layout pixel | $(MAGIC) > build/layout/pixel.magic.log 2>&1
	test -s build/mag/pixel.mag && test -s build/gds/pixel.gds

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs whole, and any that fails fails the target
signoff: fresh layout
	status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

test: install
	PYTHONPATH=$(CURDIR) $(PY) -m pytest -q

clean:
	rm -rf build
