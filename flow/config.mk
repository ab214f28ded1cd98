export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/wake_seq.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the SDC is in ns, abc wants ps
export ABC_CLOCK_PERIOD_IN_PS = 10000

# timing corners
# vccd runs from 1.62 to 1.98 V. Slow takes the nearest view below it (1.60 V, 100 C) and
# fast the kit's fastest (1.95 V, -40 C). The kit has no view above 1.95 V or at 105 C, so
# the top 30 mV of vccd and the last 5 C are not covered by a view.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5
