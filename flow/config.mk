# Horam controller on the IHP SG13G2 flow

export DESIGN_NAME     = horam_ctrl
export DESIGN_NICKNAME = horam_ctrl
export PLATFORM        = ihp-sg13g2

HORAM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(HORAM_FLOW)/../rtl/horam_ctrl.sv
export SDC_FILE      = $(HORAM_FLOW)/constraint.sdc
export HORAM_SDC     = $(HORAM_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Buffer the ports with strength 4
# With the default, smallest port buffers, repair left mem_pd on
# sg13g2_buf_2, beyond the slew limit of its 0.55 pF.
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_4

# Size the core
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Build the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Repair after the tree against the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HORAM_FLOW)/post_cts.tcl

# Route on the cells' grid
export MAKE_TRACKS   = $(HORAM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HORAM_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
