# nailrf_bist on sky130hd at 100 MHz: ORFS design configuration
export NAILRF_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export NAILRF_FLOW := $(NAILRF_ROOT)/flow

export DESIGN_NAME = nailrf_bist
export PLATFORM    = sky130hd

export VERILOG_FILES = $(NAILRF_ROOT)/rtl/nailrf_bist.sv
export SDC_FILE      = $(NAILRF_FLOW)/nailrf_bist.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners nearest the macro's: ss at 1.60 V (macro slow at 1.62 V, 125 C) and ff at 1.95 V
# (macro fast at 1.98 V, -40 C), each at both of the kit's temperatures: at 1.60 V this library
# is slower cold (mid-table, ss_n40C against ss_100C: dfxtp_1 clock-to-Q rise 9 %, xor2_1 fall
# 16 %, inv_1 rise 19 %), and ff_100C beats ff_n40C on some arcs (inv_1 rise 0.094 against
# 0.106 ns); the kit has no hotter ss or higher ff view
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow_cold slow_hot fast_cold fast_hot
export SLOW_COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan for a few hundred cells and about a hundred pins
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# repair with margin, so that the routed parasitics keep both slacks positive
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# fixed seed for the detailed router; two threads
export OR_SEED = 42
export NUM_CORES = 2
