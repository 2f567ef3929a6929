# sar_logic through the stock ORFS flow, sky130hd

export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_weights_pkg.sv \
                       $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_logic.sdc

# repair at both timing corners
# These two bound the specification's 1.71 to 1.89 V and -20 to 85 C. The kit's slowest view is
# the cold one at 1.60 V and its fastest is the cold one at 1.95 V.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# repeatable routing
export OR_SEED = 7

# clock tree
# At 4 MHz the tree needs no strength, so the smallest clock buffers serve and CTS adds no dummy
# loads. Only the free clock and the staging, bank and count clocks get a tree. Each other gated
# clock drives its flops and gates straight from its gating cell, because a tree of three buffers
# on such a net drew more power than the flops it clocked. We also skip balancing the insertion
# delay of the gated clocks, because it adds delay buffers to the branch that toggles in every mode
# to match branches that are quiet in mode 00. The few paths between the two have half a period to
# spare.
export CTS_ARGS = -clk_nets {clk staging_clk bank_clk count_clk} \
                  -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
                  -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2} \
                  -root_buf sky130_fd_sc_hd__clkbuf_1
