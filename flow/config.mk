ROTATOR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROTATOR_ROOT := $(patsubst %/,%,$(dir $(ROTATOR_FLOW)))
ROTATOR_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = rotator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROTATOR_ROOT)/rtl/rotator.sv
export SDC_FILE = $(ROTATOR_FLOW)/rotator.sdc
export ROTATOR_SDC = $(SDC_FILE)

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_BLACKBOXES = rotator_drive
export SYNTH_CANONICALIZE_TCL = $(ROTATOR_FLOW)/drivers.tcl

# the kit's Liberty, repaired at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ROTATOR_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(ROTATOR_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(ROTATOR_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# the stock grid's pair of TopMetal1 straps needs a core at least 54 um wide
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export MAKE_TRACKS = $(ROTATOR_FLOW)/tracks.tcl

# place
export PLACE_DENSITY = 0.6
# the outputs already have their kit buffers, so only the inputs are buffered
export BUFFER_PORTS_ARGS = -inputs
# timing-driven placement starts with remove_buffers, which takes out the four output drivers
export GPL_TIMING_DRIVEN = 0

# clock tree
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROTATOR_FLOW)/post_cts.tcl

# route
export FASTROUTE_TCL = $(ROTATOR_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
