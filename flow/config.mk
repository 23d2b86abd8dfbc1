# Lock detector through the stock flow; tools/lockdet.py flow sets LOCKDET_ROOT and WORK_HOME
export DESIGN_NAME = lockdet
export DESIGN_NICKNAME = lockdet
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOCKDET_ROOT)/rtl/lockdet.sv
export SDC_FILE = $(LOCKDET_ROOT)/flow/lockdet.sdc

# The power grid needs this much room around the core, even for a block this small.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20.16 20.16 129.6 129.36

# both corners repaired at once
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 applies to the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, which slows routing threefold.
export MAKE_TRACKS = $(LOCKDET_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LOCKDET_ROOT)/flow/fastroute.tcl

# fill only: decaps would add leakage behind the switch
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack at each corner into the final report
export POST_FINAL_REPORT_TCL = $(LOCKDET_ROOT)/flow/lockdet_report.tcl

# one core, as every bench
export NUM_CORES = 1
