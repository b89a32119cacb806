#!/usr/bin/env bash
# Trim search flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd -P)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base
cores=${NUM_CORES:-2}
started=$(date +%s)

# Start from an empty build
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the routed and filled layout
echo "sar_flow: running the stock flow on $cores cores, log in build/flow/flow.log"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        PROJECT_ROOT="$root" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "error: the flow failed, see build/flow/flow.log"
    exit 1
fi
if grep -h "^\[ERROR" "$logs"/*.log; then
    echo "error: the flow logged errors"
    exit 1
fi
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    if [ ! -s "$results/$file" ]; then
        echo "error: the flow wrote no $file"
        exit 1
    fi
done

# Count the violations left after detailed routing
echo "sar_flow: reading the routing metrics"
python3 - "$logs/5_2_route.json" "$logs/5_2_route.log" <<'PYTHON'
import json
import re
import sys

metrics_path, log_path = sys.argv[1:3]
with open(metrics_path) as handle:
    metrics = json.load(handle)
key = "detailedroute__route__drc_errors"
if key not in metrics:
    sys.exit(f"error: {metrics_path} lacks {key}")
drc = int(metrics[key])

# Take the antenna checker's last run on the routed nets
with open(log_path) as handle:
    log = handle.read()
nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
if not nets or not pins:
    sys.exit(f"error: no antenna check in {log_path}")
antenna = int(nets[-1]) + int(pins[-1])

print(f"sar_flow: {drc} DRC violations after detailed routing, "
      f"{nets[-1]} antenna nets and {pins[-1]} antenna pins")
print(f"route_violations = {drc + antenna}")
PYTHON

# Time the routed layout one corner at a time
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$(make -s -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        PROJECT_ROOT="$root" "print-$variable" | sed -n "s/^$variable: *//p")
    if [ -z "$liberty" ] || [ ! -f "$liberty" ]; then
        echo "error: no Liberty file for the $corner corner"
        exit 1
    fi
    echo "sar_flow: timing the routed layout at the $corner corner"
    if ! SAR_CORNER=$corner SAR_LIBERTY=$liberty SAR_RESULTS=$results \
            SAR_SDC=$root/flow/constraint.sdc SAR_REPORT=$work/timing_$corner.rpt \
            sta -no_init -no_splash -exit "$root/flow/sar_timing.tcl" > "$work/timing_$corner.log" 2>&1; then
        cat "$work/timing_$corner.log"
        echo "error: timing at the $corner corner failed"
        exit 1
    fi
    # Accept exactly the two slack lines and no error or warning
    # OpenSTA can leave a script that stopped on an error with status 0.
    log=$work/timing_$corner.log
    slack_lines=$(grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9.]+$" "$log" || true)
    if [ "$(echo "$slack_lines" | grep -c .)" -ne 2 ] || grep -qiE "^(error|warning)" "$log"; then
        cat "$log"
        echo "error: no clean slack at the $corner corner"
        exit 1
    fi
    echo "$slack_lines"
done

# Report the run time
ended=$(date +%s)
times > "$work/times.txt"
cpu_s=$(tail -n 1 "$work/times.txt" | sed -E 's/([0-9]+)m([0-9.]+)s/\1 \2/g' |
    awk '{printf "%.0f", $1 * 60 + $2 + $3 * 60 + $4}')
echo "sar_flow: $((ended - started)) s of wall time and $cpu_s s of CPU time"
