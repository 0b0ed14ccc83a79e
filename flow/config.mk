FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = khasm_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/khasm_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)khasm_trim.sdc
export KHASM_SDC = $(SDC_FILE)

# slow and fast corners from the kit, both a little outside the channel's 1.71 V to 1.89 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# two code pairs with their port buffers fill about half of a core 50 um a side; the power straps need 30 um at least (PDN-0185)
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.40

# hold repair would otherwise pick this delay buffer, which has drc trouble inside a macro
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# port budgets count from the built tree, so timing is repaired after the sdc is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
