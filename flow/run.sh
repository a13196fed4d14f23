#!/usr/bin/env bash
# nailrf_bist: stock ORFS flow to a finished layout
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

test -s "$root/rtl/nailrf_bist.sv" || { echo "flow: rtl/nailrf_bist.sv missing"; exit 1; }
test -s "$root/flow/macro_timing.sdc" || { echo "flow: flow/macro_timing.sdc missing"; exit 1; }

# start from a clean work area, so that no stage is reused from an older RTL
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

echo "flow: ORFS in $FLOW_HOME, work area $work"
start=$(date +%s)
set +e
make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    finish 2>&1 | tee "$work/flow.log" | grep --line-buffered -E '^(Running |Error|\[ERROR|make.*Error)'
status=${PIPESTATUS[0]}
set -e
echo "flow: $(( $(date +%s) - start )) s, exit $status"
test "$status" = 0
test -s "$work/results/sky130hd/nailrf_bist/base/6_final.odb"
