#!/usr/bin/env bash
# Test-mode register through the stock ORFS flow on sky130hd; prints its slack and route figures
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow/register}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${REGISTER_FLOW_CORES:-1}
start=$(date +%s)

# Stock flow, every file under the work folder
cd "$work"
rm -rf logs objects reports results
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
  DESIGN_CONFIG="$root/logic/flow/config.mk" NUM_CORES="$cores" finish > flow.log 2>&1 || {
  tail -n 40 flow.log >&2
  echo "register flow: ORFS failed, see $work/flow.log" >&2
  exit 1
}

# corner_slack.tcl runs inside the final report and writes register_slack.rpt
echo "flow wall time: $(( $(date +%s) - start )) s"
python3 "$root/logic/flow/flow_figures.py" \
  "$work/reports/sky130hd/test_mode_register/base/register_slack.rpt" \
  "$work/logs/sky130hd/test_mode_register/base/5_2_route.json"
