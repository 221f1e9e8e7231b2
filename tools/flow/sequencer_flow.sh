#!/usr/bin/env bash
# Runs the stock ORFS flow on sar_sequencer and prints setup_slack_ns, hold_slack_ns and route_violations
set -euo pipefail

usage="usage: sequencer_flow.sh [WORK_FOLDER]   (default: \$SIGNOFF_DIR)"
fail() { echo "sequencer_flow: $*" >&2; exit 1; }

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$flow_dir/../.." && pwd)

# Work folder
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || { echo "$usage" >&2; exit 2; }
work=$(realpath -m "$work")

# Tools and kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
flow_home=$(cd "$FLOW_HOME" && pwd)
case "$work/" in
    "$flow_home"/*) fail "work folder $work lies inside FLOW_HOME" ;;
    "$root"/build/*) ;;
    "$root"/*) fail "work folder $work lies in the source tree; use build/ or a folder outside the project" ;;
esac
mkdir -p "$work"

# Liberty of both corners, as config.mk names them
config_value() {
    make -s --no-print-directory -f "$flow_dir/config.mk" -f <(printf 'print-%%:\n\t@echo $($*)\n') "print-$1"
}
slow_lib=$(config_value SLOW_LIB_FILES)
fast_lib=$(config_value FAST_LIB_FILES)
for lib in "$slow_lib" "$fast_lib"; do
    [ -n "$lib" ] && [ -f "$lib" ] || fail "missing Liberty '$lib' named in config.mk"
done

# Flow
# A fresh work home every run, because the flow's make rules do not track config.mk or the SDC.
orfs_home=$work/orfs
rm -rf "$orfs_home"
mkdir -p "$orfs_home"
flow_log=$work/flow.log
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$orfs_home" NUM_CORES="${NUM_CORES:-1}" \
        finish >"$flow_log" 2>&1; then
    tail -n 30 "$flow_log" >&2
    fail "the flow failed, see $flow_log"
fi
elapsed=$(( $(date +%s) - start ))
echo "sequencer_flow: flow took ${elapsed} s on ${NUM_CORES:-1} core(s), log in $flow_log" >&2

results=$orfs_home/results/sky130hd/sar_sequencer/base
logs=$orfs_home/logs/sky130hd/sar_sequencer/base
reports=$orfs_home/reports/sky130hd/sar_sequencer/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# Slack at each corner
# Read the routed design again with the SDC as written, both corners' Liberty and the extracted parasitics.
sta_log=$work/slack.log
RESULTS_DIR=$results SLOW_LIB=$slow_lib FAST_LIB=$fast_lib SEQUENCER_SDC=$flow_dir/constraint.sdc \
    openroad -no_init -no_splash -exit "$flow_dir/report_slack.tcl" >"$sta_log" 2>&1 \
    || fail "timing run failed, see $sta_log"

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
slack() {
    local value
    value=$(awk -v corner="$1" -v check="$2" '$1 == "slack" && $2 == corner && $3 == check { print $4 }' "$sta_log")
    [[ $value =~ $number ]] && awk -v v="$value" 'BEGIN { exit !(v > -1e3 && v < 1e3) }' \
        || fail "no $2 slack at the $1 corner in $sta_log (read '$value')"
    echo "$value"
}
slow_setup=$(slack slow setup)
fast_setup=$(slack fast setup)
slow_hold=$(slack slow hold)
fast_hold=$(slack fast hold)
setup=$(awk -v a="$slow_setup" -v b="$fast_setup" 'BEGIN { printf "%.3f", (a < b ? a : b) }')
hold=$(awk -v a="$slow_hold" -v b="$fast_hold" 'BEGIN { printf "%.3f", (a < b ? a : b) }')

# Violations after detailed routing
# The router's metric and its last count in the log must agree.
metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"
logged=$(awk '/Number of violations =/ { count = $NF } END { sub(/\.$/, "", count); print count }' "$logs/5_2_route.log")
[[ $metric =~ ^[0-9]+$ ]] || fail "unreadable violation count '$metric' in $logs/5_2_route.json"
[ "$metric" = "$logged" ] || fail "route violations differ: $metric in the metrics, '$logged' in $logs/5_2_route.log"
[ -f "$reports/5_route_drc.rpt" ] || fail "the router left no $reports/5_route_drc.rpt"
listed=$(grep -c "^violation type" "$reports/5_route_drc.rpt" || true)
[ "$listed" = "$metric" ] || fail "route violations differ: $metric counted, $listed listed in 5_route_drc.rpt"

echo "$elapsed" >"$work/flow_seconds"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $metric"
