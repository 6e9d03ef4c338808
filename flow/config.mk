# Korvane trim logic (rtl/korvane_trim.sv) through the stock OpenROAD-flow-scripts flow on sky130hd.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.sh sets WORK_HOME outside the sources.
KORVANE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KORVANE_ROOT := $(abspath $(KORVANE_FLOW)/..)

export DESIGN_NAME     = korvane_trim
export DESIGN_NICKNAME = korvane_trim
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(KORVANE_ROOT)/rtl/korvane_trim.sv
export SDC_FILE        = $(KORVANE_FLOW)/constraint.sdc
# OpenROAD's Verilog reader refuses yosys's 'input signed' ports: flow/unsigned_ports.tcl
export SYNTH_CANONICALIZE_TCL = $(KORVANE_FLOW)/unsigned_ports.tcl
# the SDC again after the clock tree (flow/post_cts.tcl), where SDC_FILE is no longer set
export KORVANE_SDC     = $(KORVANE_FLOW)/constraint.sdc

# Timing repair at both ends of the kit (the corners that signoff times a sky130hd block at):
# slow = ss, 100 C, 1.60 V (setup); fast = ff, -40 C, 1.95 V (hold). Synthesis maps on the
# platform's typical Liberty (LIB_FILES).
KORVANE_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KORVANE_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(KORVANE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 10 MHz (100 ns) leaves setup slack to spare: map for area. The period in ps for ABC (the
# flow's own guess from the SDC would read the ns value as ps).
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 100000

# About 1300 cells (117 flip-flops, 24-bit sums) on a 40 % core: a die of 159.5 um square.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

# Port budgets count from the clock tree's mean arrival (constraint.sdc): the tree is built
# first, then the SDC is read again and timing repaired in flow/post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KORVANE_FLOW)/post_cts.tcl
# Hold is repaired 0.1 ns beyond zero: flow/timing.tcl times the routed block on extracted
# min/max parasitics, the flow on its estimates.
export HOLD_SLACK_MARGIN      = 0.1

# Fixed seed for the detailed router; the other steps are deterministic.
export OR_SEED = 1
