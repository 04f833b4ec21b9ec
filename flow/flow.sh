#!/bin/sh
# =====================================================================
# flow.sh : conv_ctrl through the stock OpenROAD flow, then its figures
# =====================================================================
# Synthesis, floorplan, placement, clock tree, global and detailed
# routing of $FLOW_HOME on ihp-sg13g2 (flow/orfs.mk, flow/conv_ctrl.sdc),
# in build/flow with a run-time copy of the platform's files; then
# flow/flow_figures.py reads the flow's own reports. One thread.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=$work/platforms/ihp-sg13g2

mkdir -p "$work/platforms"
rsync -a --delete --exclude 'RM_IHPSG13_*' --exclude 'sg13g2_io*' --exclude 'bondpad_*' \
  "$FLOW_HOME/platforms/ihp-sg13g2/" "$platform/"

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/orfs.mk" FLOW_DIR="$root/flow" \
     WORK_HOME="$work" PLATFORM_DIR="$platform" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow.sh: the flow stopped; build/flow/flow.log has its log" >&2
  exit 1
fi

base=ihp-sg13g2/conv_ctrl/base
python3 "$root/flow/flow_figures.py" \
  --finish "$work/reports/$base/6_finish.rpt" --drc "$work/reports/$base/5_route_drc.rpt" \
  --route-log "$work/logs/$base/5_2_route.log" --report-log "$work/logs/$base/6_report.log"
