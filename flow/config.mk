FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pg_digital
export DESIGN_NICKNAME = pg_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(FLOW_DIR)/../rtl/,tm_counter.sv decimator.sv pg_digital.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Slow is ss at -40 C and 1.60 V, below the lowest supply and at the cold end, where these cells
# are slowest. Fast is ff at -40 C and 1.95 V, where the flops are quickest, which binds hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns, so that the margin survives the final extraction. Every input but
# BIT_IN has no minimum delay, so those input paths get delay cells.
export HOLD_SLACK_MARGIN = 0.1

# CELLS
# The router reaches the Y pin of nor3_1 with a via whose li1 pad leaves a 15 nm sliver against the
# pin, which drt::check_drc reports as NS Metal on the routed block although the router counted none.
export DONT_USE_CELLS = sky130_fd_sc_hd__nor3_1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
