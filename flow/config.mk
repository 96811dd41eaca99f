export DESIGN_NAME = bif_trim
export PLATFORM = sky130hd

# PROJECT_ROOT and WORK_HOME are given by flow/run.sh, which runs the flow in build/flow.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bif_trim.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/bif_trim.sdc

# CORNERS
# The slowest and fastest views within 1.62 to 1.98 V and -40 to 105 C. At 1.95 V the cold view is the
# faster one, so it takes the hold checks.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A fixed die, because the utilisation of a few cells would leave no room for the met4 and met5 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

export NUM_CORES = 2
