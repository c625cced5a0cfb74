export DESIGN_NAME = rioma_ctrl
export DESIGN_NICKNAME = rioma_ctrl
export PLATFORM = sky130hd

# SOURCES
# The package comes first, because slang reads every file in one pass. The model of the kit's
# clock gate is left out, so that synthesis takes the cell from the kit's library.
export SYNTH_HDL_FRONTEND = slang
RTL_PACKAGE = $(RIOMA_ROOT)/rtl/rioma_pkg.sv
KIT_MODELS = $(wildcard $(RIOMA_ROOT)/rtl/sky130_fd_sc_hd__*.sv)
export VERILOG_FILES = $(RTL_PACKAGE) $(filter-out $(RTL_PACKAGE) $(KIT_MODELS),$(wildcard $(RIOMA_ROOT)/rtl/*.sv))
export SDC_FILE = $(RIOMA_ROOT)/flow/rioma_ctrl.sdc

# SYNTHESIS
# Adders go to ABC as gates, not to the kit's full-adder cells, whose pins crowd met1.
export ADDER_MAP_FILE :=

# ABC's area script sizes and buffers against the typical library, which left far more for the
# slow view's setup than the speed script (+0.28 against -0.07 ns on the lean logic), at about
# 3 mW more in the power estimate.
export ABC_AREA = 1

# CORNERS
# The flow repairs and reports both corners. Neither library has the specification's exact slow
# and fast points, so the nearest ones outside the supply range are taken.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# REPAIR AND ROUTING
# Setup repair works on the worst tenth of the failing endpoints, to bound its run time.
export TNS_END_PERCENT = 10
export FASTROUTE_TCL = $(RIOMA_ROOT)/flow/fastroute.tcl

# Detailed routing takes the access points that global routing found, in place of a second pin
# access of about the same length. A diode added after detailed routing has none and stops the
# router (DRT-0218), so the antenna repair is made after global routing with a margin, and the
# stock repair after detailed routing is replaced by one whose second pass runs pin access.
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5
export POST_GLOBAL_ROUTE_TCL = $(RIOMA_ROOT)/flow/global_route_post.tcl
# The stock repair after global routing is skipped, because it also places jumpers, which left
# more nets for the repair after detailed routing than diodes alone.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(RIOMA_ROOT)/flow/detail_route_post.tcl

# FLOORPLAN AND PLACEMENT
# A free site on either side of every cell gives the router room to reach the pins on li1. Pin
# access then works on single cells instead of abutting groups, and detailed routing starts with
# fewer shorts on met1.
export CORE_UTILIZATION = 40
# The last met4 strap of the power grid can sit on the core's edge, and with the stock margin its
# via pads on met3 then touch the pins on the die's edge, which the router cannot repair.
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# The tree is built of the smaller clock buffers, because the clkbuf_16 that CTS picks by itself
# drew half of the clock tree's power in the simulated activity. CTS's dummy loads are left out,
# because the 63 inverters that it hung on ref's tree to balance its branches raised the tree's
# power from 1.93 to 2.55 mW. CTS_ARGS replaces the stock arguments, so the buffer list is
# passed in it again.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list {$(CTS_BUF_LIST)}
