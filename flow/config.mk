# ---------------------------------------------------------------------------
# config.mk    stock ORFS settings for alnstrobe_logic
# ---------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# Design
export DESIGN_NAME        = alnstrobe_logic
export DESIGN_NICKNAME    = alnstrobe_logic
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/, \
                              alnstrobe_pkg.sv prbs7_generator.sv prbs7_checker.sv \
                              tx_serializer.sv rx_word_fifo.sv register_block.sv \
                              slicer_calibration.sv delay_vref_search.sv word_lock.sv \
                              training_sequencer.sv alnstrobe_logic.sv)
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# SDC_FILE is erased before the CTS hooks run, so they read it by this name
export LOGIC_SDC_FILE     = $(SDC_FILE)

# Timing corners
STDCELL_LIB               = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Synthesis
# ABC reads no period from an SDC that sets it through variables.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# A free site beside every cell eases pin access on Metal2. It cut pin
# access tenfold, and detailed routing now converges in four iterations.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Repair
# The tree is built with the port budgets still ideal, so the stock repair
# after CTS is skipped and rerun from post_cts.tcl with the tree in place.
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# Routing
# The platform's tracks miss the cells' 0.48 by 0.42 um grid.
export MAKE_TRACKS        = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)fastroute.tcl

# Fill cells only, without the platform's decaps
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_report.tcl
