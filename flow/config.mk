# The control logic (ks_logic) through the stock OpenROAD-flow-scripts flow on sky130hd.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.sh starts it in build/flow.

KS_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = ks_logic
export PLATFORM    = sky130hd

# SystemVerilog through Yosys's read_slang, the flow's own slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(KS_ROOT)/rtl/*.sv))
export SDC_FILE      = $(KS_ROOT)/flow/ks_logic.sdc

# Two corners in one run, repaired together: slow is ss at 1.60 V and 100 C, below the specification's
# 1.71 V; fast is ff at 1.95 V and -40 C, above its 1.89 V (the kit has no Liberty at 1.71 or 1.89 V)
KS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KS_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KS_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repaired to 0.1 ns past the fast corner's need, for the clock tree's spread after routing
export HOLD_SLACK_MARGIN = 0.1

# A few hundred cells: a small core, loosely placed
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
