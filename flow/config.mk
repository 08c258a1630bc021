# sscg_logic on sky130hd

export DESIGN_NAME = sscg_logic
export DESIGN_NICKNAME = sscg_logic
export PLATFORM = sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)

# Sources in the same order as the Makefile's LOGIC_RTL
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
	profile.sv mash111.sv modulator.sv reset_release.sv synchroniser.sv \
	feedback_gray.sv feedback_count.sv band_search.sv lock_detect.sv \
	duty_trim.sv registers.sv sequencer.sv sscg_logic.sv)
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraints.sdc

# fb at the top of the band search is the tightest clock
export ABC_CLOCK_PERIOD_IN_PS = 12346

# Repair and time at the slow and fast corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree with the SDC read again, see post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export SSCG_SDC = $(SDC_FILE)

# Clock tree
# The tree is built from clkbuf_8 without dummy loads. The clkbuf_16 that it picks by itself and the
# dummy loads that it hangs on light branches cost 0.18 mW at the typical corner for about 35 ps
# less skew. The list is the flow's default with these two added.
# Note that the tree clusters the sinks of a clock first once it has more than 200 flip-flops.
# With 202 on ref its tree had 38 buffers instead of 17, so keep ref at 200 or fewer.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_8 -dont_use_dummy_load

# Die and placement
# A site of padding on each side keeps cells from abutting, which shortens pin access and leaves the
# detailed router fewer violations to clear after its first pass.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Detailed routing
# Global routing runs pin access and writes the access points into the database, so the router
# reuses them instead of spending three CPU minutes on the same search again. The list is the
# flow's default with -no_pin_access added.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
