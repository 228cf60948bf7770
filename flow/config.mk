# vastapline logic through the stock OpenROAD-flow-scripts flow, platform ihp-sg13g2.
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG (flow/run.sh sets it, with
# WORK_HOME under build/flow/ and VASTAPLINE_ROOT = the project's root).
export DESIGN_NAME     = vastapline_logic
export DESIGN_NICKNAME = vastapline_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(VASTAPLINE_ROOT)/rtl/vastapline_logic.sv \
                       $(VASTAPLINE_ROOT)/rtl/vastapline_seq.sv \
                       $(VASTAPLINE_ROOT)/rtl/vastapline_code.sv
export SDC_FILE      = $(VASTAPLINE_ROOT)/flow/constraint.sdc
# SystemVerilog (enums, casts, always_ff) through Yosys' built-in slang frontend.
export SYNTH_HDL_FRONTEND = slang

# Repair at both library corners, not one: slow 1.08 V 125 C, fast 1.32 V -40 C
# (the platform's SLOW_LIB_FILES and FAST_LIB_FILES).
export CORNERS = slow fast
# Hold repaired to 100 ps over zero, so the 5% early derate and the final
# extraction leave positive hold slack at the fast corner.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# About 90 flip-flops and their decode: a small core at 35% leaves room for the
# 93 pins on the edges and for hold buffers.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
# The platform's power ring (TopMetal1/2, 4.5 um off the core, two 5 um rings
# 2 um apart) has a via stack down to Metal1 at every row rail. With the
# platform's 17.5 um margin the outer ring ends 1 um from the die edge, and the
# access wire of an edge pin next to a rail's height breaks Metal3 spacing to
# that stack's pad (the clock pin did); 25 um leaves 8.5 um for the pins' wires
# to jog between the stacks.
export CORE_MARGIN = 25

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks per
# leaf cluster, and a buffer every 50 um from the root (at 100 um the root
# buffer drove all 16 cluster buffers), three levels for the ~92 flip-flops.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 50

# Routing tracks on the cells' grid (0.48 um sites, 3.78 um rows = 9 x 0.42 um)
# and a global-route layer adjustment of 0.3 (flow/make_tracks.tcl,
# flow/fastroute.tcl).
export MAKE_TRACKS   = $(VASTAPLINE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(VASTAPLINE_ROOT)/flow/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
