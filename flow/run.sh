#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base

orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" FLOW_PROJECT="$root" \
        WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" "$@"
}

# FLOW
# Every run starts clean, because the flow's make rules don't see a change
# of config.mk.
rm -rf "$work"
mkdir -p "$work/sta"
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "ORFS flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING
liberty() {
    orfs -s "print-$1" | sed -n "s/^$1: *//p"
}

sign_off() {
    FLOW_CHECK=$1 FLOW_CORNER=$2 FLOW_LIB=$3 \
    FLOW_NETLIST=$results/6_final.v FLOW_SPEF=$results/6_final.spef \
    FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$work/sta/$1.rpt \
        sta -no_splash -exit "$root/flow/sta.tcl" > "$work/sta/$1.log" 2>&1 || {
        cat "$work/sta/$1.log" >&2
        echo "OpenSTA failed at the $2 corner" >&2
        exit 1
    }
}

sign_off setup slow "$(liberty SLOW_LIB_FILES)"
sign_off hold fast "$(liberty FAST_LIB_FILES)"

# FIGURES
python3 "$root/flow/figures.py" "$work"
