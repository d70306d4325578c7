export CLADS_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = clads_seq
export DESIGN_NICKNAME = clads_seq
export PLATFORM = ihp-sg13g2

# NETLIST
# The flow places the netlist of make seq, the one that the macro benches simulate, and skips
# its own synthesis. That would map the registers afresh, and the platform marks the
# sequencer's clock gate (sg13g2_lgcp_1) as dont_use.
export SYNTH_NETLIST_FILES = $(CLADS_DIR)/build/syn/clads_seq.v
export VERILOG_FILES = $(CLADS_DIR)/rtl/clads_seq.sv
export SDC_FILE = $(CLADS_DIR)/flow/clads_seq.sdc
export CLADS_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# Core corner and size are whole multiples of the 0.48 um and 0.42 um track pitches, with the
# 17.5 um that the platform's supply ring needs outside the core. The core is about four times
# the cells' area because the platform's grid stops with PDN-0185 on a core under about 54 um
# on a side.
export DIE_AREA = 0 0 100.80 107.10
export CORE_AREA = 20.16 22.68 80.64 86.94
export MAKE_TRACKS = $(CLADS_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(CLADS_DIR)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CLADS_DIR)/flow/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CLADS_DIR)/flow/reload_sdc.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The hold repair on SLEEP found only the delay cells, whose delay at the slow corner is more
# than the setup slack of the release window, and gave up. Without them it chains buffers.
export DONT_USE_CELLS = sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# FILL
# The platform's list includes decap cells, which are left out here.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
