FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = nutsa_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES ?= $(PROJECT_ROOT)/rtl/nutsa_bist.sv
export SDC_FILE = $(FLOW_DIR)/nutsa_bist.sdc

# die and core
# the platform's power ring needs a core of 100 um or more, 20 um inside the die; both
# edges sit on 3.36 um, a multiple of the site width and of the row track pitch
export DIE_AREA = 0 0 141.12 141.12
export CORE_AREA = 20.16 20.16 120.96 120.96

# both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# port buffers on the outputs only; each q bit feeds one register of its own
export BUFFER_PORTS_ARGS = -outputs

# clock tree
# every Liberty pin carries a fanout limit of 8, the clock buffers' too, and with a buffer
# every 100 um the root drove 16 leaf buffers
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export NUM_CORES = 2
