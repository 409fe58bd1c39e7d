export DESIGN_NAME = seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(WEYQUAD_ROOT)/rtl/seq.sv
export SDC_FILE           = $(WEYQUAD_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# At 1.60 V the cold slow library is slower than the hot one, so both corners sit at -40 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The core spans two pitches of the met4 and met5 power straps.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10.12 10.88 69.92 70.72
export PLACE_DENSITY = 0.4

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
