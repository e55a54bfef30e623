PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = lna_wake_seq
export DESIGN_NICKNAME = lna_wake_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lna_wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/lna_wake_seq.sdc

# The flow reads the period from the SDC in ns but hands it to ABC as ps.
export ABC_CLOCK_PERIOD_IN_PS = 31250
export ABC_AREA = 1

# TIMING CORNERS
# The kit's nearest libraries to the 1.62 to 1.98 V supply are ss at 1.60 V, just below it,
# and ff at 1.95 V, just inside it. At 1.60 V the cold ss library is slower than the hot one
# (temperature inversion), and at 1.95 V the cold ff library is the faster one, so both
# corners sit at -40 C. The kit has no library above 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
# Large enough for one met4 and one met5 strap of the stock power grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.4

# CLOCK TREE REPAIR
# Timing is repaired after the tree in our own step, once the SDC has been read again with
# the tree's latencies. The flow drops SDC_FILE before that step, so the path goes under
# its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl

export NUM_CORES = 2
