# pintail_logic on sky130hd
export DESIGN_NAME = pintail_logic
export PLATFORM = sky130hd

RTL_DIR := $(abspath $(dir $(DESIGN_CONFIG))../rtl)
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,pintail_logic.sv ring_decoder.sv cic2.sv test_counters.sv)
export SDC_FILE = $(WORK_HOME)/pintail_logic.sdc

# Kit libraries for the slow (1.5 V, -20 C) and fast (1.98 V, 85 C) ends. ss_n40C_1v44 lies just
# outside the slow end, and the kit has no fast library above 1.95 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# The kit's full adders ripple at about 1.5 ns a bit in the slow library, and the CIC's 16-bit
# integrator2 sum missed the 20 ns period with them. Without the map, ABC builds a prefix adder.
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

export PRE_DETAIL_PLACE_TCL = $(WORK_HOME)/tie_padding.tcl
export PRE_CTS_TCL = $(WORK_HOME)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WORK_HOME)/tie_padding.tcl
