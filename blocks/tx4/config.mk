# flintmux_tx4: the demonstrator's 4:1 mux path (issue 7), ihp-sg13g2.
# Driven by flintmux/block/flow.py, which writes the netlist from library.CELLS, builds
# every cell's GDS into build/gds/ and runs
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=blocks/tx4/config.mk BLOCK_GEN=... WORK_HOME=...
# Everything the flow writes goes under build/block/tx4/.
BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = flintmux_tx4
export DESIGN_NICKNAME = tx4
export PLATFORM        = ihp-sg13g2

# Hand-instantiated netlist (generated from library.CELLS): synthesis is skipped,
# so nothing is re-mapped or optimised away.
export SYNTH_NETLIST_FILES = $(BLOCK_GEN)/flintmux_tx4.v
export SDC_FILE            = $(BLOCK_DIR)constraint.sdc

# Our LEF/GDS/Liberty (typ, slow, fast) and the masters CDL: the same include a user's
# design takes (README). cells.mk adds only what `python -m flintmux.block --allow-missing` makes up
# for a cell still without a committed LEF (prototyping; empty otherwise).
export FLINTMUX_HOME ?= $(abspath $(BLOCK_DIR)../..)
include $(FLINTMUX_HOME)/lib/flintmux.mk
include $(BLOCK_GEN)/cells.mk

# The platform's power ring needs a core of ~100 um or more (PDN-0185 below);
# density 0.70 packs the cells so ours abut kit cells (utilisation is ~13 %).
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.70
# ser on the left edge at a fixed place, where the transmitter top joins it (issue 20)
export IO_CONSTRAINTS = $(BLOCK_DIR)io.tcl

# Fill cells only: the kit's decaps break M1.b next to other cells (FLOW_NOTES).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Keep the hand netlist: no port buffers, no gate cloning / re-buffering of our
# cells (instances are dont_touch from POST_SYNTH_TCL).
export DONT_BUFFER_PORTS = 1
export POST_SYNTH_TCL    = $(BLOCK_DIR)post_synth.tcl
export SKIP_GATE_CLONING = 1
export GPL_TIMING_DRIVEN = 0
export TNS_END_PERCENT   = 100
export PRE_CTS_TCL       = $(BLOCK_DIR)pre_cts.tcl
export POST_CTS_TCL      = $(BLOCK_DIR)post_cts.tcl
# The resizer's post-GRT repair tried to buffer an input port (RSZ-3009, fails);
# nothing in this hand-built block is for the resizer to change.
export SKIP_INCREMENTAL_REPAIR = 1
# The global-route step already ran pin_access (ORFS's global_route.tcl) and saved the access
# points in 5_1_grt.odb; without -no_pin_access detailed_route computes them again (41 CPU-s
# for this block, half of the routing time). These are ORFS's default arguments
# (DETAILED_ROUTE_END_ITERATION 64, -verbose 1, -drc_report_iter_step 5) plus that flag;
# measured on 5_1_grt.odb: the same violation count per iteration (26 7 4 1 1 0), 18 s
# instead of 72 s.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
