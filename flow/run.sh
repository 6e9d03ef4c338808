#!/usr/bin/env bash
# Korvane trim logic through the stock OpenROAD-flow-scripts flow on sky130hd, then its final
# timing at slow and fast; prints
#   route_violations = N    the detailed router's final DRC count (the flow's metrics)
#   setup_slack_ns = X      worst setup slack over slow and fast, 5 % derate (flow/timing.tcl)
#   hold_slack_ns = X       worst hold slack over slow and fast, 5 % derate (flow/timing.tcl)
#   gate_failures = N       the synthesised netlist at gate level: the unit bench's failed checks
#                           plus the reset test's unknown output bits (gate_level, below)
# Usage: flow/run.sh [WORK]   from any folder. WORK defaults to $SIGNOFF_DIR/flow under signoff
# (a command bench) and to build/flow/ otherwise; it is emptied first, and every flow output
# stays in it. Exits non-zero if a tool, the flow or a figure is missing, or any step fails.
# flow/run.sh --gate NETLIST [WORK] (make flow_gate) runs the gate-level step alone on NETLIST,
# in WORK/gate/, and prints gate_failures.
# NUM_CORES (default 2) bounds the flow's threads. KORVANE_FLOW_IMAGE=1 (make flow_png) also
# runs the flow's finish stage after the figures, for its image of the routed block.
set -euo pipefail

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
gate_only=
if [ "${1:-}" = --gate ]; then
  [ $# -ge 2 ] || fail "usage: flow/run.sh --gate NETLIST [WORK]"
  gate_only=$(realpath -m "$2")
  shift 2
fi
if [ $# -ge 1 ]; then
  work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
cores=${NUM_CORES:-2}

iverilog=$(command -v iverilog) || fail "iverilog not found"
vvp=$(command -v vvp) || fail "vvp not found"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
         "$root/rtl/tb/korvane_trim_reset_tb.sv" "$root/rtl/tb/korvane_trim_tb.sv"; do
  [ -f "$f" ] || fail "missing $f"
done
if [ -z "$gate_only" ]; then
  openroad=$(command -v openroad) || fail "openroad not found"
  yosys=$(command -v yosys) || fail "yosys not found"
  [ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (the OpenROAD-flow-scripts flow folder)"
  [ -f "$FLOW_HOME/Makefile" ] || fail "no flow at FLOW_HOME=$FLOW_HOME"
  libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
  rcx=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
  for f in "$root/rtl/korvane_trim.sv" "$libs/sky130_fd_sc_hd__ss_100C_1v60.lib" \
           "$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib" "$rcx.max.calibre" "$rcx.min.calibre" \
           /opt/signoff/sdc.tcl; do
    [ -f "$f" ] || fail "missing $f"
  done
fi

work=$(realpath -m "$work")
case "$work/" in
  "$root/build/"*) ;;
  "$root/"*) fail "work folder $work lies in the sources; use build/ or a folder outside" ;;
esac
mkdir -p "$work"

# CPU seconds (user + sys) of this script and every tool it ran so far, from bash's 'times'
# written to FILE (in a pipe or a command substitution it would time a fresh subshell).
cpu_s() {
  awk '{ for (i = 1; i <= 2; i++) { split($i, t, "m"); s += t[1] * 60 + t[2] } }
       END { printf "%.0f", s }' "$1"
}

# The one line 'NAME = N' (N a count) in a bench's log, else a failure.
count_in() {
  local v
  v=$(grep -E "^$2 = " "$1" | awk '{ print $3 }') || true
  [ "$(echo "$v" | grep -c .)" -eq 1 ] && [[ $v =~ ^[0-9]+$ ]] \
    || fail "gate level: not one '$2 = N' line in $1"
  echo "$v"
}

# The netlist through the two Icarus benches of rtl/tb/ with the kit's cell models at zero delay
# (FUNCTIONAL, UNIT_DELAY empty: with UNIT_DELAY=#1 the unit bench's check 1 ns after its
# asynchronous reset mid-run races the flip-flops' 1 ns and fails), GATE_LEVEL leaving out the
# unit bench's peek at an internal register. Sets gate_failures (the unit bench's failed checks
# plus the reset test's unknown output bits) and gate_note. A compile error, a crash, a missing
# or repeated figure line, or a $fatal other than the unit bench's own on failed checks (it
# prints both figure lines first) fails the script.
gate_level() {
  local netlist=$1 out=$2 tb rc log x checks failures
  [ -f "$netlist" ] || fail "missing netlist $netlist"
  rm -rf "$out"
  mkdir -p "$out"
  times > "$out/cpu_before.txt"
  for tb in korvane_trim_reset_tb korvane_trim_tb; do
    "$iverilog" -g2012 -DFUNCTIONAL -DUNIT_DELAY= -DGATE_LEVEL -o "$out/$tb.vvp" \
      "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist" "$root/rtl/tb/$tb.sv" \
      > "$out/$tb.compile.log" 2>&1 \
      || { tail -n 20 "$out/$tb.compile.log" >&2; fail "gate level: $tb does not compile on $netlist"; }
    log=$out/$tb.log
    rc=0
    "$vvp" -n "$out/$tb.vvp" > "$log" 2>&1 || rc=$?
    if [ $rc -ne 0 ] && ! { [ $tb = korvane_trim_tb ] && [ $rc -eq 1 ] && grep -q '^FATAL: ' "$log"; }; then
      tail -n 20 "$log" >&2
      fail "gate level: $tb ended with status $rc (log: $log)"
    fi
  done
  times > "$out/cpu_after.txt"
  x=$(count_in "$out/korvane_trim_reset_tb.log" x_outputs)
  checks=$(count_in "$log" checks)
  failures=$(count_in "$log" failures)
  [ $rc -eq 0 ] || [ "$failures" -gt 0 ] || fail "gate level: \$fatal with no failed check ($log)"
  grep -m 10 '^FAIL' "$log" >&2 || true
  gate_failures=$(( failures + x ))
  gate_note="gate level ($(basename "$netlist"), zero delay): $checks checks, $failures failed,"
  gate_note+=" $x unknown output bits; $(( $(cpu_s "$out/cpu_after.txt") - $(cpu_s "$out/cpu_before.txt") )) s CPU"
}

if [ -n "$gate_only" ]; then
  gate_level "$gate_only" "$work/gate"
  echo "# $gate_note"
  echo "gate_failures = $gate_failures"
  exit 0
fi

# the previous run's outputs alone, so that a mistyped WORK loses nothing else
rm -rf "$work"/{logs,objects,reports,results,timing,gate} \
       "$work"/{flow,flow_finish,timing_slow,timing_fast}.log \
       "$work"/{korvane_trim_routed.png,cpu_times.txt}
start=$(date +%s)

# The stock flow's Makefile on this design, run from the work folder so that any file the
# tools leave in the current folder lands there too.
flow_make() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" \
     WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores" \
     OPENROAD_EXE="$openroad" YOSYS_EXE="$yosys" "$@")
}

# Synthesis, floorplan, placement, clock tree, global and detailed routing: the flow's route
# target (5_route.odb, the routed block with its fill cells). Its finish stage (metal fill, its
# own final report with extraction, IR drop and images, the GDS merge) bears on none of the
# three figures and is not run here; timing.tcl extracts and times the routed block itself.
# KLAYOUT_CMD is left empty for these stages, none of which uses KLayout: the flow's Makefile
# otherwise starts 'klayout -v' in each of its some 25 sub-makes (0.56 s CPU each, measured).
flow_make KLAYOUT_CMD= route > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log" >&2; fail "the flow failed (log: $work/flow.log)"; }

results=$work/results/sky130hd/korvane_trim/base
logs=$work/logs/sky130hd/korvane_trim/base
reports=$work/reports/sky130hd/korvane_trim/base
odb=$results/5_route.odb
[ -f "$odb" ] || fail "the flow left no $odb"

# The detailed router's last DRC count, from its metrics.
metrics=$logs/5_2_route.json
[ -f "$metrics" ] || fail "no router metrics $metrics"
violations=$(python3 -c '
import json, sys
m = json.load(open(sys.argv[1]))
v = m.get("detailedroute__route__drc_errors")
if not isinstance(v, int):
    sys.exit("no detailedroute__route__drc_errors in " + sys.argv[1])
print(v)' "$metrics") || fail "no DRC count from the router"

# Final timing on the routed block, one corner's Liberty and parasitics at a time.
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib; rc=max ;;
    fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib; rc=min ;;
  esac
  KORVANE_CORNER=$corner KORVANE_LIB=$lib KORVANE_RCX=$rcx.$rc.calibre KORVANE_ODB=$odb \
  KORVANE_SDC=$here/constraint.sdc KORVANE_OUT=$work/timing \
    "$openroad" -no_init -threads "$cores" -exit "$here/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing_$corner.log" >&2; fail "timing at $corner failed"; }
done

# The worst of the two corners; a figure line missing at either is a failure.
worst() {
  local name=$1 values
  values=$(grep -h "^$name = " "$work/timing_slow.log" "$work/timing_fast.log" | awk '{print $3}')
  [ "$(echo "$values" | grep -c .)" -eq 2 ] || fail "$name not printed at both corners"
  echo "$values" | sort -g | head -n 1
}
setup=$(worst setup_slack_ns)
hold=$(worst hold_slack_ns)

# The synthesised netlist at gate level: the design as flow/unsigned_ports.tcl left it and yosys
# mapped it, the netlist that the flow's OpenROAD steps read. Their own edits (buffers, sizes,
# the clock tree) are timed by timing.tcl, not simulated here.
gate_level "$results/1_2_yosys.v" "$work/gate"

# On request only (make flow_png): the flow's finish stage on the routed block, for a small
# PNG from the flow's own image of it (written as PNG data).
if [ "${KORVANE_FLOW_IMAGE:-0}" = 1 ]; then
  flow_make finish > "$work/flow_finish.log" 2>&1 \
    || { tail -n 40 "$work/flow_finish.log" >&2; fail "the flow's finish stage failed"; }
  image=$reports/final_routing.webp.png
  [ -f "$image" ] || fail "the finish stage left no image $image"
  if command -v convert > /dev/null; then
    convert "$image" -resize '600x600>' -colors 32 -strip "PNG8:$work/korvane_trim_routed.png"
  else
    cp "$image" "$work/korvane_trim_routed.png"
  fi
fi

# CPU time of this script and every tool it ran.
times > "$work/cpu_times.txt"
cpu=$(cpu_s "$work/cpu_times.txt")
grep -h "^cell count at slow" "$work/timing_slow.log" | sed 's/^/# /' || true
echo "# $gate_note"
echo "# flow, timing and gate level: $(( $(date +%s) - start )) s on $cores cores, $cpu s CPU," \
     "outputs in $work"
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "gate_failures = $gate_failures"
