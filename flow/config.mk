# Sequencer through the stock flow at 100 MHz

here := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = abemux_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(here)/../rtl/abemux_sequencer.sv
export SDC_FILE = $(here)/abemux_sequencer.sdc

# Both extremes
# Without CORNERS the flow loads and repairs the typical corner only.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The stock power grid's TopMetal1 straps need a core about 54 um wide, and at 40% the core is 48 um.
export CORE_UTILIZATION = 25
# The power rings reach 16.5 um outside the core. The platform's margin of 17.5 um put the pins 1 um from the
# rings' via stacks, where the detailed router needed twelve passes to clear one spacing error. 25 um leaves 9 um.
export CORE_MARGIN = 25
export PLACE_DENSITY = 0.60

# Clock tree
# The kit's Liberty allows a fanout of 8, on the clock too, so clusters stay at 8 sinks or fewer.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(here)/make_tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# Fillers
# The platform's list adds its decap cells, which signoff's notes on this kit keep out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
