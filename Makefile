# Umkeep: every view of every cell in cells/LIBRARY under build/, then sign-off.

PYTHON ?= python3
VENV := .venv
# the package is run from this tree, so a planted fault in a copy of the project is the code that runs
UMKEEP := PYTHONPATH=. $(VENV)/bin/python -m umkeep.cli
CELLS := $(shell cat cells/LIBRARY)
READER := umkeep/prs.py umkeep/cli.py umkeep/__init__.py
DRAWING := $(READER) umkeep/netlist.py umkeep/rules.py umkeep/lef.py $(wildcard umkeep/layout/*.py)
SCHEMATIC := $(READER) umkeep/netlist.py umkeep/cdl.py
MODEL := $(READER) umkeep/verilog.py umkeep/liberty.py umkeep/characterize/grid.py
CHARACTERISER := $(READER) $(wildcard umkeep/characterize/*.py)
TABLES := $(READER) umkeep/liberty.py umkeep/lef.py umkeep/characterize/grid.py
SHEET := $(READER) umkeep/datasheet.py umkeep/lef.py umkeep/characterize/grid.py
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
TYPICAL := build/lib/umkeep__tt_025C_1v80.lib
# the kit cells that the datasheets are set beside, characterised at the typical corner only
NEAREST := $(sort $(foreach cell,$(CELLS),$(shell sed -n 's/^nearest  *//p' cells/$(cell).prs)))

GDS := $(CELLS:%=build/gds/umkeep__%.gds)
LEF := $(CELLS:%=build/lef/umkeep__%.lef)
CDL := $(CELLS:%=build/cdl/umkeep__%.cdl)
VERILOG := $(CELLS:%=build/verilog/umkeep__%.v)
LIBERTY := $(CORNERS:%=build/lib/umkeep__%.lib)
KIT_RESULTS := $(NEAREST:%=build/characterize/tt_025C_1v80/sky130_fd_sc_hd__%.done)
DATASHEETS := $(CELLS:%=build/datasheets/%.md)
include block/block.mk

.PHONY: all setup check views unit signoff test clean

# Extracted netlists and characterisation stamps are kept, but stay intermediate, so a
# planted fault that holds the typical Liberty with make -o never starts a characterisation.
.PRECIOUS: build/extracted/%.spice build/characterize/%.done

all: $(GDS) $(LEF) $(CDL) $(VERILOG) $(LIBERTY) $(DATASHEETS)

# environment
setup: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# views
build/gds/umkeep__%.gds build/lef/umkeep__%.lef &: cells/%.prs $(DRAWING) $(VENV)/stamp
	$(UMKEEP) layout $< --gds build/gds/umkeep__$*.gds --lef build/lef/umkeep__$*.lef

build/cdl/umkeep__%.cdl: cells/%.prs $(SCHEMATIC) $(VENV)/stamp
	$(UMKEEP) cdl $< -o $@

# The typical Liberty is order-only, so a planted fault that remakes one cell's views
# with make -o on it never starts a characterisation in its copy.
build/verilog/umkeep__%.v: cells/%.prs $(MODEL) $(VENV)/stamp | $(TYPICAL)
	$(UMKEEP) verilog $< --liberty $(TYPICAL) -o $@

# netlists that sign-off simulates, and the tables taken on them
build/extracted/umkeep__%.spice: build/gds/umkeep__%.gds build/cdl/umkeep__%.cdl
	signoff extract signoff/umkeep.toml umkeep__$*

build/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract signoff/umkeep.toml sky130_fd_sc_hd__$*

# One stamp a cell and corner, so that the block's flow, which needs only the typical
# Liberty, runs while the slow and fast corners are characterised (make -j).
define characterisation
build/characterize/$(1)/umkeep__%.done: build/extracted/umkeep__%.spice cells/%.prs $$(CHARACTERISER) $$(VENV)/stamp
	$$(UMKEEP) characterize cells/$$*.prs --corner $(1)
	touch $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call characterisation,$(corner))))

build/characterize/tt_025C_1v80/sky130_fd_sc_hd__%.done: build/extracted/sky130_fd_sc_hd__%.spice cells/kit/%.prs $(CHARACTERISER) $(VENV)/stamp
	$(UMKEEP) characterize cells/kit/$*.prs --corner tt_025C_1v80
	touch $@

build/lib/umkeep__%.lib: $(CELLS:%=build/characterize/\%/umkeep__%.done) $(LEF) $(TABLES)
	$(UMKEEP) liberty $(CELLS:%=cells/%.prs) --corner $* -o $@

build/datasheets/%.md: cells/%.prs $(TYPICAL) $(KIT_RESULTS) build/gds/umkeep__%.gds $(SHEET)
	$(UMKEEP) datasheet $< --out build/datasheets

# committed copies, compared with build/ by sign-off's rebuilt check
views: all
	mkdir -p cdl verilog lef lib doc/datasheets
	cp $(CDL) cdl/
	cp $(VERILOG) verilog/
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	cp build/datasheets/* doc/datasheets/

# checks
check: $(VENV)/stamp
	$(UMKEEP) check

unit: $(VENV)/stamp
	$(VENV)/bin/python -m pytest -q -rxX tests

signoff: all build/block/6_final.odb
	signoff run signoff/umkeep.toml

test: unit check signoff

clean:
	rm -rf build
