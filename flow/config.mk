# Calibration FSM on sky130hd

CAL_FSM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(CAL_FSM_FLOW)/../rtl/cal_fsm.sv $(CAL_FSM_FLOW)/../rtl/edge_counter.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CAL_FSM_FLOW)/cal_fsm.sdc

# Map for area, because the PRESC counters carry one part at a time and the
# reference domain has 31 ns for its arithmetic
export ABC_AREA = 1

# Keep the SDC's path for the step after the clock tree, where SDC_FILE is unset
export CAL_FSM_SDC = $(SDC_FILE)

# Slow and fast corners, repaired together
LIB_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Buffer the outputs only, because TARGET and WINDOW are static during a
# search and come from registers beside the FSM
export BUFFER_PORTS_ARGS = -outputs

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# One clock buffer for up to 40 sinks, because both clock domains are small
export CTS_CLUSTER_SIZE = 40
export CTS_CLUSTER_DIAMETER = 100

# Repair timing after the clock tree, once the port delays follow it
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAL_FSM_FLOW)/after_tree.tcl

# Pad the tie cells before every legalisation
export PRE_DETAIL_PLACE_TCL = $(CAL_FSM_FLOW)/pad_ties.tcl
export PRE_CTS_TCL = $(CAL_FSM_FLOW)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CAL_FSM_FLOW)/pad_ties.tcl
