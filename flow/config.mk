# antclk_logic on sky130hd through the stock OpenROAD flow; flow/run.sh sets LOGIC_ROOT
export DESIGN_NAME = antclk_logic
export DESIGN_NICKNAME = antclk_logic
export PLATFORM = sky130hd

# Yosys's own Verilog reader takes the RTL, so the flow's default front end reads it
export VERILOG_FILES = $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
export SDC_FILE = $(LOGIC_ROOT)/flow/antclk_logic.sdc

# The flow takes ABC's period from the SDC's first -period in the SDC's unit, ns here, and
# reads it as picoseconds, so it is given outright.
export ABC_CLOCK_PERIOD_IN_PS = 16000

# slow and fast corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The tree's repair runs in POST_CTS_TCL, after the SDC is read again with the tree in place,
# since the port budgets count from the registers' mean clock arrival. SDC_FILE is unset by
# then, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export LOGIC_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl

# conb_1 beside some cells breaks the kit's npc.2 rule, so it is padded before each legalisation
export LOGIC_PADDING = $(LOGIC_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(LOGIC_PADDING)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LOGIC_PADDING)
export PRE_CTS_TCL = $(LOGIC_PADDING)
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_PADDING)

# The final report gives the worst slack over both corners; this adds each corner's.
export POST_FINAL_REPORT_TCL = $(LOGIC_ROOT)/flow/corner_slack.tcl

export NUM_CORES ?= 2
