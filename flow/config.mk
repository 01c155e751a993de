export PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)
export FLOW_DIR := $(PROJECT_HOME)/flow

export DESIGN_NAME = pll_ctrl
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_HOME)/rtl/,pll_ctrl.sv band_planner.sv div_counter.sv lock_detector.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# ABC ran for over ten minutes on the Kogge-Stone carry map that ORFS adds when this is empty,
# and the kit's full adders left ripple chains that ABC cannot restructure.
export SYNTH_OPERATIONS_ARGS = -booth
export ADDER_MAP_FILE :=
# Yosys's own ABC pass before the mapping to the kit's cells left longer carry chains, and that
# mapping lets every path grow to the longest one, so the pass is skipped.
export SYNTH_ARGS = -noabc

# slow and fast corners
# ss at 1.60 V and ff at 1.95 V lie outside the analog corners' 1.71 V and 1.89 V, on the pessimistic side.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# timing repair
export TNS_END_PERCENT = 100
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.10

# conb_1 padding before each legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
