export DESIGN_NAME = gm_trim
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../gm_trim.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# The slow corner is ss at 1.60 V and -40 C, which is slower in this kit than ss at 100 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The core spans two met4 and met5 strap pitches, so the power grid has straps to land on.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED   = 1
export NUM_CORES = 2

# The stock final report gives the worst slack over both corners only, so this hook
# writes each corner's setup and hold slack to 6_corner_slack.rpt.
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
