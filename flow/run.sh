#!/usr/bin/env bash
# tidysine_ctrl through OpenROAD-flow-scripts

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
reports=$work/reports/ihp-sg13g2/tidysine_ctrl/base
logs=$work/logs/ihp-sg13g2/tidysine_ctrl/base

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work/home" "$work/tmp"

# Run the flow up to the merged GDS
# HOME and TMPDIR point into the work area because Yosys keeps a history under HOME and the image
# step of the final report writes a runtime folder.
echo "flow: OpenROAD-flow-scripts on two threads, log in build/flow/flow.log"
start=$(date +%s)
if ! (cd "$work" && HOME=$work/home XDG_STATE_HOME=$work/home TMPDIR=$work/tmp \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: a step failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Read the worst slack of a report
worst_slack() {
  awk '/ slack \((MET|VIOLATED)\)/ {
         if ($1 !~ /^-?[0-9]+\.[0-9]+$/) bad = 1
         else if (!n++ || $1 + 0 < worst) worst = $1 + 0
       }
       END { if (bad || !n) exit 1; print worst }' "$1" \
    || { echo "flow: no slack in $1" >&2; return 1; }
}

# Read the router's violations
# Antenna violations left after repair are counted with the DRC errors.
route_violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
PY
)

# Take the worse of setup and hold at each corner
declare -A slack
for corner in slow fast; do
  setup=$(worst_slack "$reports/6_finish_${corner}_setup.rpt")
  hold=$(worst_slack "$reports/6_finish_${corner}_hold.rpt")
  echo "flow: $corner corner, setup $setup ns, hold $hold ns"
  slack[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b ? a : b) }')
done

# Print the figures
echo "route_violations = $route_violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
