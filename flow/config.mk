export DESIGN_NAME = sram_bist
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sram_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# SDC_FILE is gone by the clock tree step, so the hook finds it under this name
export BIST_SDC_FILE = $(SDC_FILE)

# At 35% the router stayed stuck on met3 spacing beside the pins, so the core is kept sparse.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# slow and fast corners
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1

# port delays are measured from the built tree, so the stock repair after it is replaced by the hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# a block this size routes clean within a few passes, so a stuck router stops early
export DETAILED_ROUTE_END_ITERATION = 20
