# Wake-up sequencer on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = sky130hd

# Design sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/wake_sequencer.sdc

# The flow would pass the SDC's period in ns to abc, which takes ps
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Floorplan
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5.06 5.44 34.96 35.36
export PLACE_DENSITY = 0.6

# Port buffers
# buffer_ports picks the clkdlybuf4s15_1 delay cell on its own, which adds 0.8 ns at the slow corner to the clear and to every output
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Corners
# ss_n40C_1v60 and ff_n40C_1v95 are the nearest files beyond 1.71 and 1.89 V, taken at -40 C because they give this block less setup and hold slack than the 100 C files
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the clock tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The flow erases SDC_FILE before the clock tree step, so the hook reads the constraints under a name of its own
export WAKE_SEQUENCER_SDC = $(SDC_FILE)
