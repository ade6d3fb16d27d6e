# Nerquad calibration logic on sky130hd

export DESIGN_NAME = nerquad_logic
export DESIGN_NICKNAME = nerquad_logic
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(NERQUAD_ROOT)/rtl/*.sv))
export SDC_FILE = $(NERQUAD_ROOT)/flow/nerquad_logic.sdc

# Corners
LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
