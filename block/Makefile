# pinch-shift test block: `make -C block` places and routes pinch_block (kit flops and gates
# feeding lsup_xc_1 level shifters) with OpenROAD-flow-scripts on ihp-sg13g2, then signs the
# merged GDS off with the kit's run_drc.py and run_lvs.py.  Everything lands in runs/block/.
#   make -C block                      the cells of build/<cell>/, Liberty of build/views or lib/
#   make -C block signoff              redo CDL/DRC/LVS/report on the existing ORFS results
# spec.toml names the Liberty file per corner; PINCH_LIBERTY_DIR=DIR takes them from DIR only.
# NUM_CORES=n caps the flow's threads (default: every core).
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO      := $(abspath $(BLOCK_DIR)/..)
RUN_DIR   ?= $(REPO)/runs/block
CELLS     ?= lsup_xc_1
PYTHON    ?= $(or $(PYTHON_EXE),python3)
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all signoff clean
all:
	$(PYTHON) $(BLOCK_DIR)/scripts/run_block.py --block-dir $(BLOCK_DIR) --run-dir $(RUN_DIR) \
	  --repo $(REPO) --cells $(CELLS)

signoff:
	$(PYTHON) $(BLOCK_DIR)/scripts/run_block.py --block-dir $(BLOCK_DIR) --run-dir $(RUN_DIR) \
	  --repo $(REPO) --cells $(CELLS) --skip-flow

clean:
	rm -rf $(RUN_DIR)
