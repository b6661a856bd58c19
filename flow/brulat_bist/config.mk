# ------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings of the self-test controller
# ------------------------------------------------------------------------

# BRULAT_ROOT is set by scripts/bist_flow.sh, since the flow runs from its
# own folder under build/.
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
FOLDER := $(BRULAT_ROOT)/flow/brulat_bist

export DESIGN_NAME     = brulat_bist
export DESIGN_NICKNAME = brulat_bist
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------
export VERILOG_FILES      = $(BRULAT_ROOT)/rtl/brulat_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FOLDER)/constraint.sdc
export BIST_SDC           = $(SDC_FILE)

# The flow looks for a literal period in the SDC, which keeps it in a
# variable. ABC takes it in ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ------------------------------------------------------------------------
# Corners repaired by the flow
# ------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# ------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------
# Port delays count from the mean clock arrival, which exists only once the
# tree is built, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FOLDER)/post_cts.tcl

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
