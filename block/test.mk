# Gate-level test of the block in Icarus Verilog (included by the project Makefile, whose
# VERILOG lists every cell's model)

BLOCK_TEST := build/block/test
BLOCK_TEST_BENCH := tests/cases/block/umkeep_block_test.v
BLOCK_TEST_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
BLOCK_TEST_KIT_MODELS := $(BLOCK_TEST_KIT)/primitives.v $(BLOCK_TEST_KIT)/sky130_fd_sc_hd.v
# the kit's functional models, with unit delay on its sequential cells
BLOCK_TEST_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=\#1
BLOCK_TEST_DEFAULT_GOAL := $(.DEFAULT_GOAL)

.PHONY: block-test

# The run passes only with its PASS line and no FAIL line, because vvp ends with status 0
# after $finish whatever the testbench found.
block-test: $(BLOCK_TEST)/umkeep_block_test.vvp
	vvp -n $< > $(BLOCK_TEST)/result.txt 2>&1; status=$$?; \
	cat $(BLOCK_TEST)/result.txt; \
	if [ $$status -ne 0 ]; then echo "block-test: vvp ended with status $$status"; exit 1; fi; \
	if grep -q FAIL $(BLOCK_TEST)/result.txt; then exit 1; fi; \
	if ! grep -qx 'BLOCK TEST PASS' $(BLOCK_TEST)/result.txt; then echo "block-test: no PASS line"; exit 1; fi

$(BLOCK_TEST)/umkeep_block_test.vvp: $(BLOCK_TEST_BENCH) block/umkeep_block.v $(VERILOG) $(BLOCK_TEST_KIT_MODELS) block/test.mk
	mkdir -p $(@D)
	iverilog -g2012 $(BLOCK_TEST_DEFINES) -s umkeep_block_test -o $@ \
	    $(BLOCK_TEST_KIT_MODELS) $(VERILOG) block/umkeep_block.v $(BLOCK_TEST_BENCH)

# the including Makefile keeps its own first target as the default
.DEFAULT_GOAL := $(BLOCK_TEST_DEFAULT_GOAL)
