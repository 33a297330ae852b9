# Calibration controller through the stock flow
export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Both timing corners, repaired together
export CORNERS = slow fast

# The power ring needs a core of 100 um, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5
export SYNTH_ARGS = -noabc
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
