FLOW_PROJECT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = cutos_logic
export DESIGN_NICKNAME = cutos_logic
export PLATFORM        = ihp-sg13g2

# Every file of rtl/, which holds only the logic; slang reads them whole and finds the top by name.
export VERILOG_FILES = $(sort $(wildcard $(FLOW_PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(FLOW_PROJECT)/flow/constraint.sdc

# Both corners are timed and repaired in every step: the slow library sets setup, the fast
# one hold. The lists are the platform's own (stdcells, and the pad cells, which are unused).
export CORNERS = slow fast

# Floorplan: the synthesised logic is about 0.1 mm2 of cells; 45 % leaves the router room
# for the 250 wide buses (samples, trims, counts) without a congestion pass.
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# Liberty caps fanout at 8, clocks included: leaves of 8 sinks at most, and buffers every
# 50 um from the root (the word clock has about 800 sinks; at 100 um ck4's root drove 16).
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 50
# The tree's buffers: the builder skips a clock net that already drives one of its buffers,
# and the word clock's net drives the port buffer (a buf_1) of port word_clock.
export CTS_BUF_LIST      = sg13g2_buf_8 sg13g2_buf_16

# Hold is repaired to 50 ps past zero, so that the figure judged at each corner alone keeps
# its sign; setup to zero.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a
# global-route layer adjustment of 0.3: the platform's own tracks miss the grid.
export MAKE_TRACKS   = $(FLOW_PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# Fill without the decap cells: put in as fill, after detailed routing, they are not clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export TNS_END_PERCENT = 100
