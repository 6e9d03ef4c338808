# Korvane trim logic: the stock flow's POST_CTS_TCL (flow/config.mk, SKIP_CTS_REPAIR_TIMING = 1).
# With the tree built, the SDC is read again so that the port budgets count from the clock's mean
# arrival at the registers; then the flow's own timing repair (setup and hold, at slow and fast)
# and legalisation, as its cts step would have run them.
set ::clock_tree_built 1
read_sdc $::env(KORVANE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
