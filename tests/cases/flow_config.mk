# a configuration that names all four corners' Liberty
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow_cold slow_hot fast_cold fast_hot
export SLOW_COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
