# PLL control logic on ASAP7

export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SDC_FILE = $(DESIGN_DIR)/pll_ctrl.sdc

# SDC for the post-tree hook, where SDC_FILE is unset
export PLL_CTRL_SDC = $(DESIGN_DIR)/pll_ctrl.sdc

# corners
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
# One site of padding each side leaves the router room to reach the pins.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair
export HOLD_SLACK_MARGIN      = 5
export SKIP_LAST_GASP         = 1
# Repair setup on the worst endpoint alone. The block needs no setup repair once the
# tree is built, and a block that misses on every clk_ref path took about 235 CPU s of
# repair over floorplan, tree and global route (fault flow_clock_ports_swapped).
export TNS_END_PERCENT        = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl

# routing and reports
# Stop at M5. M6 and M7 held 61 of the 20424 um of wire, and every layer the router
# may use adds its tracks to the grid of each detailed-route worker (signoff sim runs
# of bench flow on the work tree).
export MAX_ROUTING_LAYER = M5
export DETAILED_ROUTE_END_ITERATION = 30
export SKIP_REPORT_METRICS = 1

# Keep freed memory in the heap, on huge pages. Each detailed-route worker builds and
# frees its own grids, and with glibc's defaults the router spent 41 to 48 CPU s of
# system time in page faults against 3 s with these settings, for the same routed result.
export GLIBC_TUNABLES = glibc.malloc.mmap_threshold=268435456:glibc.malloc.trim_threshold=1073741824:glibc.malloc.top_pad=268435456:glibc.malloc.hugetlb=1

# No voltages, so the finish step skips its IR drop analysis, which no figure reads
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
