#!/usr/bin/env bash
# Sequencer place and route
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
config=$root/flow/config.mk
results=$work/results/sky130hd/llano_seq/base
reports=$work/reports/sky130hd/llano_seq/base
logs=$work/logs/sky130hd/llano_seq/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check the tools and the flow
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"

# Set the flow's environment
# ABC in Yosys can hang when TMPDIR is long, so a short one is forced.
export TMPDIR=/tmp

# Keep the caller's make options and overrides out of the flow
unset MAKEFLAGS MFLAGS
orfs=(make -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$config" "WORK_HOME=$work")

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow one stage at a time, then KLayout's DRC
for stage in synth floorplan place cts route finish drc; do
  echo "flow: $stage"
  "${orfs[@]}" "$stage" >"$work/$stage.log" 2>&1 || fail "$stage failed, see $work/$stage.log"
done

# Count the route, antenna and DRC faults
metric() {
  python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))[sys.argv[2]]))' "$1" "$2" 2>/dev/null ||
    fail "no $2 in $1"
}
echo "flow: counting violations"
[ -f "$reports/5_route_drc.rpt" ] || fail "no router DRC report in $reports"
route_faults=$(grep -c '^violation type' "$reports/5_route_drc.rpt")
route_metric=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || exit 1
[ "$route_faults" -eq "$route_metric" ] ||
  fail "router DRC report lists $route_faults faults where its metrics give $route_metric"
antenna_nets=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets) || exit 1
drc_faults=$(grep -E '^[0-9]+$' "$reports/6_drc_count.rpt" 2>/dev/null) || fail "no count in $reports/6_drc_count.rpt"
violations=$((route_faults + antenna_nets + drc_faults))

# Time the routed block at each corner with that corner's own Liberty
# The flow times both corners in one session and reports only the worse,
# so each corner is read again alone here.
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "no $file in $results"
done
cat >"$work/corner_sta.tcl" <<'EOF'
read_liberty $env(CORNER_LIB)
read_db $env(CORNER_ODB)
read_spef $env(CORNER_SPEF)
read_sdc $env(CORNER_SDC)
set_propagated_clock [all_clocks]
puts "setup_slack [format %.3f [worst_slack -max]]"
puts "hold_slack [format %.3f [worst_slack -min]]"
EOF
declare -A slack
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  variable=${corner^^}_LIB_FILES
  lib=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$lib" ] || fail "the flow gives no single Liberty file for $variable (${lib:-empty})"
  log=$work/sta_$corner.log
  CORNER_LIB=$lib CORNER_ODB=$results/6_final.odb CORNER_SPEF=$results/6_final.spef \
    CORNER_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$work/corner_sta.tcl" >"$log" 2>&1 ||
    fail "OpenSTA failed at the $corner corner, see $log"
  grep -qE '^\[(ERROR|WARNING)' "$log" && fail "OpenSTA complained at the $corner corner, see $log"
  setup=$(sed -n 's/^setup_slack //p' "$log")
  hold=$(sed -n 's/^hold_slack //p' "$log")

  # Reject a corner with no timed path
  # worst_slack gives about 1e30 when nothing is constrained.
  for value in "$setup" "$hold"; do
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] && awk -v v="$value" 'BEGIN { exit !(v < 1e6 && v > -1e6) }' ||
      fail "no timed path at the $corner corner (slack '$value'), see $log"
  done
  slack[$corner]=$(awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.3f", (s < h ? s : h) }')
  echo "flow: $corner corner ($(basename "$lib")), setup $setup ns, hold $hold ns"
done

# Report the figures
echo "violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
