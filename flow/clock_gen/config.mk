# clock_gen on sky130hd, for the stock OpenROAD-flow-scripts Makefile

export DESIGN_NAME = clock_gen
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../../rtl/clock_gen.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# die
# The block is about 30 cells, but the platform's met5 straps are 27.2 um apart,
# so the core is sized for two of them rather than by utilisation.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65

# corners
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair
export HOLD_SLACK_MARGIN = 0.1
