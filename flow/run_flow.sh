#!/bin/sh
# ==============================================================================
# run_flow.sh : pll_ctrl through OpenROAD-flow-scripts
# ==============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow/run}

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"

# fresh work folder
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "run_flow.sh: the flow failed, log in $work/flow.log" >&2
  exit 1
}
