# Routed block, through the OpenROAD flow scripts (included by the project Makefile)

BLOCK_SOURCES := block/umkeep_block.v block/config.mk block/constraint.sdc block/block.mk
BLOCK_FLOW := build/block/flow
BLOCK_RESULTS := $(BLOCK_FLOW)/results/sky130hd/umkeep_block/base
BLOCK_CORES ?= $(shell nproc)
BLOCK_DEFAULT_GOAL := $(.DEFAULT_GOAL)

.PHONY: block

block: build/block/6_final.odb

# Every run starts from an empty flow folder, because ORFS does not remake a stage
# when only the design configuration has changed. Yosys's abc can hang under a long
# TMPDIR, so the flow gets /tmp. The flow's own make runs its steps one at a time
# (-j1), because under our make -j it asks for a floorplan file before any rule has made it.
build/block/6_final.odb build/block/6_final.gds &: $(BLOCK_SOURCES) $(TYPICAL) $(LEF) $(GDS)
	rm -rf $(BLOCK_FLOW)
	mkdir -p $(BLOCK_FLOW)
	start=$$(date +%s); \
	TMPDIR=/tmp $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
	    WORK_HOME=$(abspath $(BLOCK_FLOW)) NUM_CORES=$(BLOCK_CORES) finish > $(BLOCK_FLOW)/flow.log 2>&1 \
	    || { tail -n 40 $(BLOCK_FLOW)/flow.log; exit 1; }; \
	tail -n 12 $(BLOCK_FLOW)/flow.log; \
	echo "block flow: $$(($$(date +%s) - start)) s wall on $(BLOCK_CORES) cores"
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

# the including Makefile keeps its own first target as the default
.DEFAULT_GOAL := $(BLOCK_DEFAULT_GOAL)
