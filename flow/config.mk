export DESIGN_NAME = boxhold_ctl
export DESIGN_NICKNAME = boxhold_ctl
export PLATFORM = sky130hd

export CTL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(CTL_FLOW_DIR)/../rtl/boxhold_ctl.sv
export SDC_FILE = $(CTL_FLOW_DIR)/constraint.sdc

# slow: ss -40 C at 1.60 V, the nearest library under the 1.7 V supply (slower here than ss 100 C)
# fast: ff -40 C at 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SYNTH_ARGS = -noabc
export OR_SEED = 1
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# a fixed die for a few dozen cells, with room for two power straps each way
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.3
