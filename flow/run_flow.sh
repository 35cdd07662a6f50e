#!/usr/bin/env bash
# Calibration logic through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

# Work in the bench's own folder under signoff, else in build/
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$(cd "$SIGNOFF_DIR" && pwd)/flow
else
  work=$root/build/flow
fi
results=$work/results/ihp-sg13g2/doolim_cal/base
logs=$work/logs/ihp-sg13g2/doolim_cal/base
reports=$work/reports/ihp-sg13g2/doolim_cal/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check tools and inputs
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "missing tool $tool"
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the flow's Makefile"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/ihp-sg13g2" ]] || fail "PDK_ROOT does not hold ihp-sg13g2"
[[ -f rtl/doolim_cal.sv ]] || fail "missing rtl/doolim_cal.sv"

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work"

# One thread, since CI runs the flow beside many simulations.
# Yosys's abc hangs with a long TMPDIR.
orfs=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
export TMPDIR=/tmp

# Run synthesis to the final layout
# The flow's lvs target is left out, since for ihp-sg13g2 it runs no LVS (mk/flow.mk).
echo "flow: synthesis, floorplan, place, CTS, route and finish in $work"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the stock flow failed (log in $work/flow.log)"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s "$results/$file" ]] || fail "missing $results/$file"
done

# Count violations of the final route
# The detailed router's DRC count and the antenna check after it both come from
# its metrics, and a missing key fails.
echo "flow: reading route violations from $logs/5_2_route.json"
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
missing = [key for key in keys if not isinstance(metrics.get(key), int)]
if missing:
    sys.exit("missing metrics " + " ".join(missing))
print(metrics[keys[0]], metrics[keys[1]])
PY
) || fail "route metrics unreadable"
read -r drc_errors antenna_nets <<< "$violations"
[[ -f "$reports/5_route_drc.rpt" ]] || fail "missing $reports/5_route_drc.rpt"
echo "flow: $drc_errors routing DRC violations, $antenna_nets nets with antenna violations"

# Time the routed design at the slow and fast Liberty
echo "flow: timing the routed design at the slow and fast Liberty with a 5% derate"
"${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing > "$work/timing.log" 2>&1 || true
slack_slow=$(sed -n 's/^FIGURE slack_slow_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/timing.log")
slack_fast=$(sed -n 's/^FIGURE slack_fast_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/timing.log")
if [[ -z "$slack_slow" || -z "$slack_fast" ]] || grep -q "^\(\[ERROR\|Error\)" "$work/timing.log"; then
  tail -n 30 "$work/timing.log" >&2
  fail "timing gave no slack (log in $work/timing.log)"
fi
grep "^setup_" "$work/timing.log"

# Print the figures
echo "violations = $((drc_errors + antenna_nets))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
