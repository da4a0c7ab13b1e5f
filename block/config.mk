# ORFS design configuration of the Umkeep block

UMKEEP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
UMKEEP_CELLS := $(shell cat $(UMKEEP_ROOT)/cells/LIBRARY)

export DESIGN_NAME = umkeep_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(UMKEEP_ROOT)/block/umkeep_block.v
export SDC_FILE = $(UMKEEP_ROOT)/block/constraint.sdc

# our cells, from build/ rather than the committed copies
export ADDITIONAL_LEFS = $(UMKEEP_CELLS:%=$(UMKEEP_ROOT)/build/lef/umkeep__%.lef)
export ADDITIONAL_LIBS = $(UMKEEP_ROOT)/build/lib/umkeep__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(UMKEEP_CELLS:%=$(UMKEEP_ROOT)/build/gds/umkeep__%.gds)

# The core is set by hand, because the power grid needs about 29 um of core width
# for its met4 straps (13.6 um offset and 15.2 um of straps, PDN-0185 otherwise).
# The 477 um2 of cells and taps fill 32% of this core, and 42% once the flow has
# added its port buffers and the voter part's clock tree.
export DIE_AREA = 0 0 49.68 48.96
export CORE_AREA = 5.52 5.44 44.16 43.52
