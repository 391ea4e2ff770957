# caval_ctrl on sky130hd

export DESIGN_NAME = caval_ctrl
export DESIGN_NICKNAME = caval_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CAVAL_ROOT)/rtl/caval_ctrl.sv
export SDC_FILE = $(CAVAL_ROOT)/flow/caval_ctrl.sdc

# the SDC again after the tree, under a name of its own because SDC_FILE is unset by then
export CAVAL_SDC = $(CAVAL_ROOT)/flow/caval_ctrl.sdc

# repair at both ends of 1.62 V to 1.98 V and -40 C to 80 C
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Fix a die of 60 um, on the site grid, so that the platform's met4 and met5 straps (27 um pitch)
# cross the core of so small a block.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAVAL_ROOT)/flow/post_cts.tcl

# reproducible runs
export OR_SEED = 17
export NUM_CORES = 2
