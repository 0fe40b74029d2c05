# The flow runs in a work folder under build/ or $SIGNOFF_DIR, so sources are found beside this file.
FLOW_SOURCES := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ppg_seq
export DESIGN_NICKNAME = ppg_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/ppg_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc

# TIMING CORNERS
# ss at 1.60 V and 100 C is slower than the channel's ss_cold and ss_hot, and ff at 1.95 V and -40 C
# faster than its ff_hot, so the two bound every corner of the specification's range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The die must span one met4 and one met5 strap of the stock power grid (27 um pitch).
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corner_slack.tcl
