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

# About 1470 cells (152 flip-flops: 24-bit sums, sample counts, watchdogs) on a 40 % core: a die
# of 173.5 um square (make flow, this logic). (Measured on the first release's 1300 cells, whole
# run on one thread: a 55 % core at density 0.70 took 558 s CPU, with a
# stubborn-tile pass; a 30 % core at 0.45, 326 s; this one, 323 s.)
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60
# One free site each side of every cell, in global and detailed placement (46 % of the core is
# cells: there is room). No two cells abut, so the router's pin access has no patterns of
# neighbours to solve (182 s CPU then 117 s, one thread), and the detailed route starts with
# fewer met1 shorts between neighbours (244 violations after its first pass, not 343) and is
# clean after 4 passes instead of 7, with no stubborn-tile pass (129 s CPU, not 422 s).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Port budgets count from the clock tree's mean arrival (constraint.sdc): the tree is built
# first, then the SDC is read again and timing repaired in flow/post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KORVANE_FLOW)/post_cts.tcl
# Hold is repaired 0.1 ns beyond zero: flow/timing.tcl times the routed block on extracted
# min/max parasitics, the flow on its estimates.
export HOLD_SLACK_MARGIN      = 0.1

# Fixed seed for the detailed router; the other steps are deterministic.
export OR_SEED = 1

# The detailed router takes the pin access that the global route step computed and stored in
# the database (OpenROAD updates it there for any cell that step changes; here it changed none)
# instead of computing it a second time (-no_pin_access): from the same database the same
# violations pass by pass (343, 145, 135, 37, 4, 4, 0) and 189 s CPU less. DETAILED_ROUTE_ARGS
# replaces the flow's own arguments, which follow: the seed, its 64-pass limit, its verbosity and
# its DRC report every 5 passes. Not exercised (this block has no antenna violation): the flow's
# antenna repair after the route would route again with these arguments, so without pin access
# for a diode it inserts.
export DETAILED_ROUTE_ARGS = -no_pin_access -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
                             -drc_report_iter_step 5

# The flow's per-stage metrics reports (reports/*.rpt, timing and power at each stage) feed none
# of the three figures (1.4 s CPU at the floorplan, 1.1 s at the clock tree, measured). The
# router's DRC count is its own metric and stays.
export SKIP_REPORT_METRICS = 1
