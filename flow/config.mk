# The trim controller (rtl/ctrl.sv, module ctrl at its silicon parameters) through the kit's
# stock OpenROAD flow on IHP SG13G2:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk
# from the project's root; scripts/flow_bench.py runs it from scratch and reads the reports.
# Every result, report and log goes under build/flow (never committed).

FLOW_PROJECT := $(abspath $(dir $(abspath $(DESIGN_CONFIG)))/..)
FLOW_CFG     := $(FLOW_PROJECT)/flow

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2

export WORK_HOME ?= $(FLOW_PROJECT)/build/flow

# The module's default parameters are the silicon values (FBIT 320, FVOTE 300, ...).
export VERILOG_FILES = $(FLOW_PROJECT)/rtl/ctrl.sv
# Yosys' own Verilog reader rejects the module's SystemVerilog (a ?: in a function's
# return); slang reads it.
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CFG)/constraint.sdc

# Both corners in every step, so that timing repair sees the slow corner's setup and the fast
# corner's hold. SLOW_LIB_FILES and FAST_LIB_FILES are the platform's
# (sg13g2_stdcell_slow_1p08V_125C.lib, sg13g2_stdcell_fast_1p32V_m40C.lib).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# About 500 cells: a small core, room to route.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of 8 at most, and a buffer
# every 60 um so that the root does not drive every leaf buffer itself (at 100 um it drove 16).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# Hold is repaired with a margin, since the final extraction moves it a little.
export HOLD_SLACK_MARGIN = 0.1

# Tracks on the cells' grid (0.48 um sites, 0.42 um rows / 9), and a lighter layer adjustment.
export MAKE_TRACKS   = $(FLOW_CFG)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CFG)/fastroute.tcl

# Filler only: the platform's decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed seed for the detailed router.
export OR_SEED ?= 1
