export DESIGN_NAME = cmult_seq
export DESIGN_NICKNAME = cmult_seq
export PLATFORM = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/cmult_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/cmult_seq.sdc

# CORNERS
# ss at 100 C and 1.60 V covers the slow end of 1.62 V to 1.98 V and -40 C to 85 C, and ff at
# -40 C and 1.95 V the fast end, where hold is tightest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's grid needs about 29 um of core in each direction for its first met4 and met5 pair.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40
export PLACE_DENSITY = 0.5

export OR_SEED = 7
