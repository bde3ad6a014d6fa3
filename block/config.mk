# ORFS design config for the pinch-shift test block (ihp-sg13g2).
# Driven by block/scripts/run_block.py, which passes BLOCK_DIR, LS_CELLS, LS_LEFS, LS_GDS,
# LS_TYP_LIBS, LS_SLOW_LIBS, LS_FAST_LIBS (our Liberty per corner, named in spec.toml) and
# LS_DONT_USE (every cell name in our Liberty files).  spec.toml states the corners and the SDC
# values; tests/test_block_spec.py compares what ORFS resolves from this file with it.
export DESIGN_NAME     = pinch_block
export DESIGN_NICKNAME = pinch_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/pinch_block.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# our cells beside the kit's
export ADDITIONAL_LEFS      = $(LS_LEFS)
export ADDITIONAL_GDS       = $(LS_GDS)
export ADDITIONAL_TYP_LIBS  = $(LS_TYP_LIBS)
export ADDITIONAL_SLOW_LIBS = $(LS_SLOW_LIBS)
export ADDITIONAL_FAST_LIBS = $(LS_FAST_LIBS)
# STA corners: each reads <CORNER>_LIB_FILES (the platform's kit Liberty plus ours above).
# Without CORNERS, ORFS reads LIB_FILES (typ) only and never times the slow corner.
# Synthesis maps with typ (LIB_FILES).
export CORNERS = typ slow fast
# synthesis and repair never pick a level shifter as a buffer; the instances are dont_touch
export DONT_USE_CELLS += $(LS_DONT_USE)
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/pre_floorplan.tcl

# fixed floorplan: the ring carries VDD, VSS and VDDH (3 x 5 um + 2 x 2 um from 4.5 um)
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 27.5 27.5 82.5 82.5
export PLACE_DENSITY = 0.45

# VDDH power plan (pdn.tcl) and the ties from each cell's Metal3 pin (vddh_connect.tcl)
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export VDDH_TM1_OFFSET = 30.0
export POST_DETAIL_PLACE_TCL = $(BLOCK_DIR)/vddh_connect.tcl

# fill cells only: the kit's decaps broke M1.b next to routed blocks
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
export TNS_END_PERCENT = 100
# a few dozen cells: plain wirelength-driven global placement is enough (saves ~40 s)
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
