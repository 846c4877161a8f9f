#!/usr/bin/env bash
# Runs the stock ORFS flow on rangectl in the folder given: flow/run.sh RUN_DIR
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
[ $# -eq 1 ] || { echo "usage: flow/run.sh RUN_DIR" >&2; exit 2; }
mkdir -p "$1"
run="$(cd "$1" && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"

# At most two cores, because other runs share the machine
cores="${NUM_CORES:-$(nproc)}"
[ "$cores" -le 2 ] || cores=2

# ORFS does not see a changed configuration, so every run starts afresh
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/report" "$run/flow.log"

# Yosys's abc hangs with a long TMPDIR and no terminal
export TMPDIR=/tmp

if ! make -C "$run" -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES="$cores" \
        finish > "$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    echo "flow: ORFS failed, see $run/flow.log" >&2
    exit 1
fi
