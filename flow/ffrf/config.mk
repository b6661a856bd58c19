# ------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings of the flip-flop register file
# ------------------------------------------------------------------------

# BRULAT_ROOT is set by scripts/ffrf_flow.sh, since the flow runs from its
# own folder under build/.
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
FOLDER := $(BRULAT_ROOT)/flow/ffrf

export DESIGN_NAME     = brulat_ffrf
export DESIGN_NICKNAME = brulat_ffrf
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------
export VERILOG_FILES      = $(FOLDER)/brulat_ffrf.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FOLDER)/constraint.sdc

# The flow looks for a literal period in the SDC, which keeps it in a
# variable. ABC takes it in ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
