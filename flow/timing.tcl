# Korvane trim logic: final timing of the routed block at one corner, run by flow/run.sh as
#   openroad -no_init -exit flow/timing.tcl
# with KORVANE_CORNER (slow or fast), KORVANE_LIB (that corner's Liberty alone), KORVANE_RCX
# (the kit's OpenRCX rules: max at slow, min at fast), KORVANE_ODB (5_route.odb), KORVANE_SDC
# and KORVANE_OUT (a folder for the SPEF and reports). The 5 % derate is the SDC's.
# Prints 'setup_slack_ns = X' and 'hold_slack_ns = X' (ns) for run.sh; any error exits non-zero.
foreach name {KORVANE_CORNER KORVANE_LIB KORVANE_RCX KORVANE_ODB KORVANE_SDC KORVANE_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "timing.tcl: $name is not set" }
}
foreach name {KORVANE_LIB KORVANE_RCX KORVANE_ODB KORVANE_SDC} {
  if {![file readable $::env($name)]} { error "timing.tcl: $::env($name) ($name) not found" }
}
set corner $::env(KORVANE_CORNER)
set out $::env(KORVANE_OUT)
file mkdir $out

read_liberty $::env(KORVANE_LIB)
read_db $::env(KORVANE_ODB)
set_cmd_units -time ns -capacitance pF

# Parasitics of the routed nets at this corner's extreme.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KORVANE_RCX)
write_spef $out/korvane_trim_$corner.spef
read_spef $out/korvane_trim_$corner.spef

# The tree is built: the SDC propagates the clock and counts the port budgets from its mean
# arrival. The SPEF is read again after the SDC's set_load.
set ::clock_tree_built 1
read_sdc $::env(KORVANE_SDC)
read_spef $out/korvane_trim_$corner.spef

# Every endpoint constrained and every clock pin reached, or no figure: check_setup lists what
# is not (an empty report when all is constrained).
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks > $out/check_setup_$corner.rpt
if {[file size $out/check_setup_$corner.rpt] > 0} {
  error "timing.tcl: check_setup at $corner found unconstrained or unclocked parts ($out/check_setup_$corner.rpt)"
}
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $out/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 > $out/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical_$corner.rpt

# The block's size: cells that carry logic, and the physical-only ones (taps, fill, decap).
set logic 0
set flops 0
set physical 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[string match "CORE_*" [$master getType]] || [string match "*__decap_*" [$master getName]]} {
    incr physical
  } else {
    incr logic
    if {[$master isSequential]} { incr flops }
  }
}
puts "cell count at $corner: $logic standard cells ($flops flip-flops), $physical physical-only"
report_design_area

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {label value} [list setup $setup hold $hold] {
  # no constrained path leaves the slack infinite: that is no figure
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "timing.tcl: no $label path timed at $corner (slack $value)"
  }
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
