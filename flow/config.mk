# Stock flow settings for alano_seq; flow/alano_seq.tcl sets ALANO_ROOT and WORK_HOME.
export DESIGN_NAME     = alano_seq
export DESIGN_NICKNAME = alano_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ALANO_ROOT)/rtl/alano_seq.sv
export SDC_FILE      = $(ALANO_ROOT)/flow/alano_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS: the slowest and fastest Liberty of the kit within the channel's range
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5

# FLOORPLAN: about 270 cells and 39 pins, a third of the core filled
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.5

export POST_FINAL_REPORT_TCL = $(ALANO_ROOT)/flow/corners.tcl

export NUM_CORES = 2
export OR_SEED   = 7
