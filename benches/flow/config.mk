# lna_wake on sky130hd, RTL to a routed and finished layout

export DESIGN_NAME = lna_wake
export PLATFORM    = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/lna_wake.sv
export SDC_FILE           = $(PROJECT_ROOT)/benches/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the SDC's period in ns as a target in ps, so give abc the
# period in ps here.
export ABC_CLOCK_PERIOD_IN_PS = 38461.5

# Timing corners
# The slow view (1.60 V, 100 C) and the fast view (1.95 V, -40 C) lie beyond
# the 1.7 to 1.9 V and -20 to 70 C range. Synthesis maps on the typical view.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The die is fixed because a utilization target would make it too small for
# the 27.2 um pitch of the met5 straps. The design has about 40 cells.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.40

# Repair and routing
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1

# Per-corner slack report, read by benches/flow/flow_report.py
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/benches/flow/corner_slack.tcl
