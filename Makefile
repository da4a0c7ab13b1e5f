# Umkeep: every view of every cell in cells/LIBRARY under build/, then sign-off.

PYTHON ?= python3
VENV := .venv
# the package is run from this tree, so a planted fault in a copy of the project is the code that runs
UMKEEP := PYTHONPATH=. $(VENV)/bin/python -m umkeep.cli
CELLS := $(shell cat cells/LIBRARY)
SOURCES := $(wildcard umkeep/*.py umkeep/layout/*.py)

GDS := $(CELLS:%=build/gds/umkeep__%.gds)
LEF := $(CELLS:%=build/lef/umkeep__%.lef)
CDL := $(CELLS:%=build/cdl/umkeep__%.cdl)
VERILOG := $(CELLS:%=build/verilog/umkeep__%.v)

.PHONY: all setup check views unit signoff test clean

all: $(GDS) $(LEF) $(CDL) $(VERILOG)

# environment
setup: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# views
build/gds/umkeep__%.gds build/lef/umkeep__%.lef &: cells/%.prs $(SOURCES) $(VENV)/stamp
	$(UMKEEP) layout $< --gds build/gds/umkeep__$*.gds --lef build/lef/umkeep__$*.lef

build/cdl/umkeep__%.cdl: cells/%.prs $(SOURCES) $(VENV)/stamp
	$(UMKEEP) cdl $< -o $@

build/verilog/umkeep__%.v: cells/%.prs $(SOURCES) $(VENV)/stamp
	$(UMKEEP) verilog $< -o $@

# committed copies, compared with build/ by sign-off's rebuilt check
views: all
	mkdir -p cdl verilog lef
	cp $(CDL) cdl/
	cp $(VERILOG) verilog/
	cp $(LEF) lef/

# checks
check: $(VENV)/stamp
	$(UMKEEP) check

unit: $(VENV)/stamp
	$(VENV)/bin/python -m pytest -q tests

signoff: all
	signoff run signoff/umkeep.toml

test: unit check signoff

clean:
	rm -rf build
