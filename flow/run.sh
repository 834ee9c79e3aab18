#!/usr/bin/env bash
#==============================================================================
# run.sh  cal_sar through the stock OpenROAD flow
#==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}/orfs

# tools
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "missing OpenROAD-flow-scripts: $flow_home" >&2; exit 1; }

# Start from an empty folder, so that no figure can come from an older run.
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The flow's output goes to a log, because signoff reads every line of the
# form "name = number" on stdout as a figure.
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=base NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

# figures
python3 "$root/flow/report.py" "$work/logs/ihp-sg13g2/cal_sar/base"
