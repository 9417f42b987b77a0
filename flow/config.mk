export DESIGN_NAME = kotrx_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(KOTRX_ROOT)/rtl/kotrx_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KOTRX_ROOT)/flow/constraint.sdc
export KOTRX_SDC          = $(SDC_FILE)

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The die is wider than the design needs so that the met4 and met5 straps of
# the stock grid fall inside it.
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5.52 5.44 54.28 54.4
export PLACE_DENSITY  = 0.45

# REPAIR
# Timing repair after the clock tree runs in post_cts.tcl, against the
# constraints read again with the tree built.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KOTRX_ROOT)/flow/post_cts.tcl
