export DESIGN_NAME = boclin_tune
export PLATFORM    = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT ?= /opt/pdk

# the netlist that the transistor benches simulate, with its sized output drivers, so the flow does not synthesise
# its own; the drivers are kept as they are and no port gets a buffer of the flow's
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/boclin_tune.sv
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/rtl/boclin_tune.v
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_drivers.tcl
export DONT_BUFFER_PORTS = 1

# the kit's ss library at 1.60 V, nearest below 1.62 V, and its fastest ff library, at 1.95 V, as none is higher
# at 1.60 V the cells are slower at -40 C than at 100 C, so the slow corner is cold too
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# timing repair once the tree is built, so that port budgets count from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export TUNE_SDC_FILE = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# the flow's own metrics give one worst slack over both corners, so each corner is reported apart
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
