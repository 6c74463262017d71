# ORFS configuration of the conversion control on sg13g2_stdcell.
# run.sh copies this folder and rtl/ to build/flow/design and points DESIGN_CONFIG here.
DESIGN_COPY := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = converter_control
export DESIGN_NICKNAME = converter_control
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_COPY)/rtl/clock_gate.sv \
                       $(DESIGN_COPY)/rtl/column_code.sv \
                       $(DESIGN_COPY)/rtl/converter_control.sv
export SYNTH_HDL_FRONTEND = slang
# SYNTH_ARGS stays at its default, with ABC, since the widest arithmetic is
# a 10-bit counter and its compares.

# Eight columns, not the 103 that one IREF line serves. Every column is the
# same code register on the shared counter and clock, so eight show all the
# column paths, and the run stays near 5 minutes on 2 cores (16 columns took
# 7 minutes with a denser floorplan). The shared nets' fanout at 103 columns is not timed here.
export VERILOG_TOP_PARAMS = COLUMNS 8

export SDC_FILE     = $(DESIGN_COPY)/constraint.sdc
export CONTROL_SDC  = $(SDC_FILE)

# timing at both library corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_COPY)/make_tracks.tcl
export FASTROUTE_TCL    = $(DESIGN_COPY)/fastroute.tcl

# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL      = $(DESIGN_COPY)/pre_cts.tcl

# Port budgets follow the built tree, so the repair after CTS runs from
# post_cts.tcl once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_COPY)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# Plain fillers only, without the platform's decap cells, as signoff's
# closing notes advise for this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(DESIGN_COPY)/corner_report.tcl

export OR_SEED   = 42
export NUM_CORES = 2
