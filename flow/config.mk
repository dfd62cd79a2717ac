PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = costherm_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

# CORNERS
# The flow times and repairs both corners in one session. The kit has no view at 1.62 V, 1.98 V or
# -20 C. Of its views nearest the range, the -40 C ones leave the least setup slack (1.60 V) and the
# least hold slack (1.95 V) in this block, so both corners sit just outside the range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core keeps the power stripes' via stacks well clear of the pins at the die's edge.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 5.52 5.44 94.76 95.2
export PLACE_DENSITY = 0.6

# Worst setup and hold slack at each corner, after extraction
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_slack.tcl

export NUM_CORES = 2
