# config: devarc_seq in OpenROAD-flow-scripts' stock flow, platform ihp-sg13g2
DEVARC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DEVARC_ROOT := $(abspath $(DEVARC_FLOW)/../..)

export DESIGN_NAME     = devarc_seq
export DESIGN_NICKNAME = devarc_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DEVARC_ROOT)/rtl/devarc_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DEVARC_FLOW)/constraint.sdc
# SDC_FILE is unset by the time the post-CTS hook runs: the hook reads this name
export DEVARC_SDC         = $(SDC_FILE)

# Liberty from the kit (revision 0.1.4; the platform holds 0.1.3). Slow: the kit's only
# 1.08 V view, ss 125 C; fast: ff 1.32 V -40 C. Synthesis maps onto typical, tt 1.2 V 25 C.
DEVARC_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(DEVARC_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(DEVARC_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(DEVARC_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# u_pin_gate (sg13g2_and3_1 on clk32) is a kit cell in the RTL: kept as it is, dont_touch
export POST_SYNTH_TCL = $(DEVARC_FLOW)/dont_touch.tcl

# 101 cells, 1780 um2 after synthesis: 35 % of the core leaves the tree and hold buffers room;
# the platform's 17.5 um margin holds its TopMetal core ring
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# tracks on the cells' grid (site 0.48 um, row 3.78 um = 9 x 0.42 um) and a global-routing
# layer adjustment of 0.3
export MAKE_TRACKS   = $(DEVARC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DEVARC_FLOW)/fastroute.tcl

# the Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of 8 at most, and
# buffers along the root's run every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# timing repair after the tree is the hook's, with the port budgets of the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DEVARC_FLOW)/post_cts.tcl
# hold repaired at both corners to 50 ps beyond the SDC's 0.1 ns hold uncertainty
export HOLD_SLACK_MARGIN      = 0.05

# fillers only: the platform's list adds the kit's decaps, which as fill after detailed
# routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread: the flow shares the machine with the analog benches
export NUM_CORES = 1
