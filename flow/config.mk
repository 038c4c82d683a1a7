export DESIGN_NAME = jt_window_counter
export DESIGN_NICKNAME = jt_window_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(JT_ROOT)/rtl/jt_window_counter.sv
export SDC_FILE = $(JT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
