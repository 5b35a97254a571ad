export DESIGN_NAME = porvex_cal
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/porvex_cal.sv)
export SDC_FILE           = $(FLOW_DIR)/porvex_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ORFS would take the SDC's first period, in ns, as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 5882

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100
