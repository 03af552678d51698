# Clovane control logic, stock flow configuration

CLOVANE := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = clovane_ctrl
export DESIGN_NICKNAME = clovane_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CLOVANE)/rtl/clovane_ctrl.sv
export SDC_FILE      = $(CLOVANE)/flow/clovane_ctrl.sdc

# Repair and time both corners. The slow library is the cold one, because at 1.6 V the kit's cells
# are slower at -40 C than at 100 C (temperature inversion).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Size the die by hand: sized by utilisation, a core of about 20 cells would be narrower than one
# 27 um pitch of the met4 and met5 power straps.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.30

# No adder extraction: a decode has no arithmetic, and a half adder's unused SUM output left an
# unrouted driver once the low-gain term (MODE1 and not MODE0) sat beside the mode's XOR.
export ADDER_MAP_FILE =
