# chirp_fsm on sky130hd, stock ORFS flow (run with flow/run.sh)

export DESIGN_NAME = chirp_fsm
export PLATFORM    = sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/chirp_fsm.sv
export SDC_FILE      = $(FLOW_CONFIG_DIR)/chirp_fsm.sdc

# Timing corners and repair
SKY130HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The pins need room outside the core. Otherwise a power stripe beside the
# core's edge comes within spacing of them on met3, which the router could not clear.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60

# Threads and router seed
export NUM_CORES = 2
export OR_SEED   = 42
