# Rowsa: build every view from design/ and sign it off
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
# the project's own sources come first, so that a patched copy runs its own code
ROWSA := PYTHONPATH=$(CURDIR) $(PY) -m rowsa.cli
MAGIC := magic -dnull -noconsole
SHELL := bash
.SHELLFLAGS := -eo pipefail -c

DESIGN := design/pixel.toml
SOURCES := $(wildcard rowsa/*.py rowsa/layout/*.py rowsa/templates/*) $(DESIGN)

.PHONY: all install netlists benches views layout signoff test clean

all: install netlists benches views layout signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# committed netlists and decks
netlists: install
	$(ROWSA) netlist pixel -o cells/pixel.spice

benches: install
	$(ROWSA) bench logslope -o benches/logslope.sp

# fresh copies for the rebuilt check
views: install
	mkdir -p build/views
	$(ROWSA) netlist pixel -o build/views/pixel.spice
	$(ROWSA) bench logslope -o build/views/logslope.sp

layout: install
	mkdir -p build/layout
	rm -f build/mag/pixel.mag build/gds/pixel.gds
	$(ROWSA) layout pixel | $(MAGIC) > build/layout/pixel.magic.log 2>&1
	test -s build/mag/pixel.mag && test -s build/gds/pixel.gds

signoff:
	signoff run signoff/pixel.toml

test: install
	PYTHONPATH=$(CURDIR) $(PY) -m pytest -q

clean:
	rm -rf build
