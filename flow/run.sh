#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
[ -d "${FLOW_HOME:-}" ] || { echo "flow: FLOW_HOME is not set to the flow scripts" >&2; exit 1; }

# Run the flow from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
echo "running the OpenROAD flow in $work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow run time $(( $(date +%s) - start )) s"

# Read the final reports
python3 "$root/flow/flow_figures.py" "$work"
