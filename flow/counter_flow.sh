#!/bin/sh
# ==============================================================================
# counter_flow.sh  period counter through the stock OpenROAD flow
# ==============================================================================
# Runs from the project's root; works in $SIGNOFF_DIR, or build/counter/flow.
# The flow runs from the run folder, so nothing is written under $FLOW_HOME.

set -eu

root=$(pwd)
run=${SIGNOFF_DIR:-build/counter/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
design=$run/design
work=$run/work
platform=$FLOW_HOME/platforms/ihp-sg13g2

# fresh design folder and work area
rm -rf "$design" "$work"
mkdir -p "$design" "$work"
cp flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl "$design/"

# stock flow to the final database
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" \
        COUNTER_RTL="$root/rtl" NUM_CORES=2 finish) > "$run/flow.log" 2>&1; then
    tail -30 "$run/flow.log" >&2
    echo "error: the flow failed; see $run/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/period_counter/base
logs=$work/logs/ihp-sg13g2/period_counter/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$logs/6_report.json"; do
    [ -s "$file" ] || { echo "error: the flow left no $file" >&2; exit 1; }
done

# one metric of the flow's own records; a missing one stops the run
metric() {
    python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$1" "$2"
}

violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell)
area=$(metric "$logs/6_report.json" finish__design__instance__area__stdcell)
die=$(metric "$logs/6_report.json" finish__design__die__area)

# worst slack, one corner loaded at a time
corner() {
    COUNTER_ODB=$results/6_final.odb COUNTER_SPEF=$results/6_final.spef \
    COUNTER_SDC=$design/constraint.sdc COUNTER_LIBERTY=$platform/lib/$2 \
        openroad -no_init -no_splash -exit flow/slack.tcl > "$run/slack_$1.log" 2>&1 \
        || { tail -20 "$run/slack_$1.log" >&2; exit 1; }
}

# one slack of a corner's log, in ns; none stops the run
slack() {
    value=$(sed -n "s/^$2 = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p" "$run/slack_$1.log")
    [ -n "$value" ] || { echo "error: no $2 in $run/slack_$1.log" >&2; exit 1; }
    echo "$value"
}

corner slow sg13g2_stdcell_slow_1p08V_125C.lib
corner fast sg13g2_stdcell_fast_1p32V_m40C.lib

slow_setup=$(slack slow slack_setup_ns)
slow_hold=$(slack slow slack_hold_ns)
fast_setup=$(slack fast slack_setup_ns)
fast_hold=$(slack fast slack_hold_ns)

echo "cells = $cells"
echo "cell_area_um2 = $area"
echo "die_area_um2 = $die"
echo "violations = $violations"
echo "setup_slow_ns = $slow_setup"
echo "hold_slow_ns = $slow_hold"
echo "setup_fast_ns = $fast_setup"
echo "hold_fast_ns = $fast_hold"
awk -v a="$slow_setup" -v b="$slow_hold" 'BEGIN { printf "slack_slow_ns = %.3f\n", a < b ? a : b }'
awk -v a="$fast_setup" -v b="$fast_hold" 'BEGIN { printf "slack_fast_ns = %.3f\n", a < b ? a : b }'
