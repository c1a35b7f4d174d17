# gcr_trimctl stock flow

DESIGN_FOLDER := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_FOLDER := $(abspath $(DESIGN_FOLDER)/../..)

export DESIGN_NAME = gcr_trimctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_FOLDER)/rtl/gcr_trimctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_FOLDER)/constraint.sdc

# Repair timing at the slow and the fast corner
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Leave room for the platform's TopMetal ring and straps
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.65

# Keep each clock leaf within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
export MAKE_TRACKS = $(DESIGN_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_FOLDER)/fastroute.tcl

# Fill without decap cells, which break the routed block
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Share the machine with the simulations that CI runs beside the flow
export NUM_CORES = 2
