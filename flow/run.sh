#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-${SIGNOFF_DIR:-build/flow}}" && cd "${1:-${SIGNOFF_DIR:-build/flow}}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform_dir=$flow_home/platforms/ihp-sg13g2
threads=2

# FLOW
# Everything is written under the run's own folder, never under the flow's home.
rm -rf "$out/orfs"
make -C "$flow_home" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" HORMAC_ROOT="$root" \
  WORK_HOME="$out/orfs" NUM_CORES=$threads finish >"$out/flow.log" 2>&1 || {
  tail -n 30 "$out/flow.log"
  echo "the flow failed; its log is $out/flow.log"
  exit 1
}

export RESULTS_DIR=$out/orfs/results/ihp-sg13g2/hormac_ctrl/base
export PLATFORM_DIR=$platform_dir
export REPORT_DIR=$out
export HORMAC_SDC=$root/flow/hormac_ctrl.sdc
cp "$out/orfs/reports/ihp-sg13g2/hormac_ctrl/base/5_route_drc.rpt" "$out/route_drc.rpt"

# TIMING AND CHECKS
openroad -no_init -threads $threads -exit "$root/flow/report.tcl" >"$out/report.log" 2>&1 || {
  tail -n 30 "$out/report.log"
  exit 1
}

# ACTIVITY
# Gate-level simulation of the final netlist gives the switching of a conversion for the power figure.
iverilog -g2012 -o "$out/activity.vvp" -s hormac_ctrl_activity "$root/tb/hormac_ctrl_activity.sv" \
  "$RESULTS_DIR/6_final.v" "$platform_dir/verilog/sg13g2_stdcell.v" >"$out/activity.log" 2>&1 || {
  cat "$out/activity.log"
  exit 1
}
vvp -n "$out/activity.vvp" +vcd="$out/activity.vcd" >>"$out/activity.log" 2>&1 || {
  tail -n 30 "$out/activity.log"
  exit 1
}

# POWER
openroad -no_init -threads $threads -exit "$root/flow/power.tcl" >"$out/power.log" 2>&1 || {
  tail -n 30 "$out/power.log"
  exit 1
}

cd "$root"
python3 -m hormac.post.flow "$out"
