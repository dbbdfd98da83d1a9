export DESIGN_NAME = correlator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/correlator.sv
export SDC_FILE = $(PROJECT)/flow/correlator.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the stock flow repairs one corner unless both are named
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# tracks on the cells' grid, which cuts routing time to a third
export MAKE_TRACKS = $(PROJECT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
