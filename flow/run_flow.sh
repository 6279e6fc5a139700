#!/usr/bin/env bash
# OpenROAD flow for trim_search
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$root/rtl/trim_search.sv
work=${SIGNOFF_DIR:-}
cores=${NUM_CORES:-$(nproc)}

# options
while [ $# -gt 0 ]; do
  case $1 in
    --rtl) rtl=$2; shift 2 ;;
    --work) work=$2; shift 2 ;;
    *) echo "usage: flow/run_flow.sh [--rtl FILE] [--work FOLDER]" >&2; exit 2 ;;
  esac
done

# check the inputs and the tools
[ -n "$work" ] || { echo "flow: no work folder, set SIGNOFF_DIR or give --work" >&2; exit 2; }
[ -f "$rtl" ] || { echo "flow: RTL $rtl not found" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
rtl=$(cd "$(dirname "$rtl")" && pwd)/$(basename "$rtl")

# start from an empty flow tree, so that no stage is taken from an older run
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# run the stock flow one stage at a time
echo "flow: $rtl in $work on $cores cores" >&2
start=$SECONDS
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage" >&2
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      TRIM_SEARCH_RTL="$rtl" NUM_CORES="$cores" "$stage" > "$work/$stage.log" 2>&1; then
    tail -n 20 "$work/$stage.log" >&2
    echo "flow: stage $stage failed, see $work/$stage.log" >&2
    exit 1
  fi
done
echo "flow: done in $((SECONDS - start)) s" >&2
echo "run_time_s = $((SECONDS - start))"

# figures from the flow's own reports
cd "$root"
python3 -m pixelbench.flow "$work"
