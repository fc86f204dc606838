export DESIGN_NAME = cal_engine
export DESIGN_NICKNAME = cal_engine
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ENGINE_ROOT)/rtl/cal_engine.sv
export SDC_FILE = $(ENGINE_ROOT)/flow/constraint.sdc

# timed and repaired at both ends, as sign-off times it
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# a small block: the power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export SYNTH_ARGS = -noabc
export PLACE_DENSITY = 0.5
