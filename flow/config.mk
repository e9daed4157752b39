# karcv_seq on sky130hd, stock ORFS flow
export DESIGN_NAME     = karcv_seq
export DESIGN_NICKNAME = karcv_seq
export PLATFORM        = sky130hd

export KARCV_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES      = $(KARCV_ROOT)/rtl/karcv_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KARCV_ROOT)/flow/constraint.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the hook reads this one.
export KARCV_SDC = $(SDC_FILE)

# slow and fast corners of the 1.8 V core supply
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a few tens of cells; the die is sized for the met4 and met5 straps
export DIE_AREA   = 0 0 80 80
export CORE_AREA  = 10 10 70 70
export PLACE_DENSITY = 0.35

# Port delays count from the built tree, so the SDC is read again after CTS and only then repaired.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KARCV_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

export EQUIVALENCE_CHECK = 0
export REMOVE_CELLS_FOR_EQY = sky130_fd_sc_hd__tapvpwrvgnd*
