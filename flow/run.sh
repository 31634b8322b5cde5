#!/usr/bin/env bash
# The flow bench: the test controller (rtl/test_ctrl.sv) through the kit's stock OpenROAD flow
# ($FLOW_HOME, platform ihp-sg13g2) with flow/config.mk and flow/test_ctrl.sdc, all of it in the run
# folder ($SIGNOFF_DIR/orfs: logs, results, reports). Prints route_violations after detailed
# routing and the worst setup and hold slacks over the slow and fast corners (5% derates), and the
# same on the paths into the state register (f4_*), from the flow's own final reports.
# Exits non-zero when the flow fails or a figure can't be read.
set -euo pipefail
root="$PWD"
out="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
work="$out/orfs"
rm -rf "$work"
mkdir -p "$work"
# two threads: the machine is shared
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow: the OpenROAD flow failed; its log is $out/flow.log" >&2
  exit 1
fi
base=ihp-sg13g2/test_ctrl/base
cp "$work/reports/$base/6_corners.rpt" "$out/timing_corners.rpt"
python3 -m meas.post flow --route-log "$work/logs/$base/5_2_route.log" \
  --timing "$work/reports/$base/6_corners.rpt"
