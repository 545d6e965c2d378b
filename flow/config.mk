# OpenROAD flow settings for sar_logic on sky130hd

JURVANE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic

export VERILOG_FILES = $(JURVANE_ROOT)/rtl/clock_gate.sv $(JURVANE_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(JURVANE_ROOT)/flow/constraint.sdc

# Timing corners, the same Liberty corners that signoff takes for sky130hd
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis without abc, which keeps yosys's adders fast
export SYNTH_ARGS = -noabc

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Clock tree
# The tree has about 40 sinks. With the default clkbuf_16 the power estimate
# was 20 % higher.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# Repair
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Worst slack of each corner
export POST_FINAL_REPORT_TCL = $(JURVANE_ROOT)/flow/corner_report.tcl
