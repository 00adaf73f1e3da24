export DESIGN_NAME = lulring_control
export DESIGN_NICKNAME = lulring_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(LULRING_ROOT)/rtl/lulring_control.sv
# the pump-code scale of the variant, which flow/run.sh takes from model/control.py
$(if $(LULRING_ICP_SCALE),,$(error LULRING_ICP_SCALE is not set))
export VERILOG_TOP_PARAMS = ICP_SCALE $(LULRING_ICP_SCALE)
export SDC_FILE = $(LULRING_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# without it the adders map to slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(LULRING_ROOT)/flow/corners.tcl
