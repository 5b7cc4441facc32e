# pll_ctrl on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = sky130hd

# Read the RTL as make synth does
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time both corners that sign-off uses
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45

# Build the trees without latency balancing. The stock flow treats the fbq clock gates as macros
# and delays the gate's three flip-flops to match the gated trees, by 1.2 ns, which leaves the
# enables less than the half period they have to reach their gates.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# Repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CONSTRAINT_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Report each corner's worst slack
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

# Give the mapping period outright. The stock flow takes the first -period in the SDC, which
# names its periods by variable.
export ABC_CLOCK_PERIOD_IN_PS = 3300

# Leave the adders to ABC. The kit's map makes ripple chains of half and full adders, which
# missed the 3.3 ns counters and the divider's cycle at the slow corner.
export ADDER_MAP_FILE :=

# Map each module but the synchronisers on its own. Flat, ABC shapes the whole logic around the
# divider's long path and leaves the short fb paths deep, which missed 3.3 ns at the slow corner.
export SYNTH_HIERARCHICAL = 1
export SYNTH_MINIMUM_KEEP_SIZE = 50
