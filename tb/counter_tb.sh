#!/bin/sh
# ==============================================================================
# counter_tb.sh  compile and run the period counter's testbench
# ==============================================================================
# Runs from the project's root; writes into $SIGNOFF_DIR, or build/counter/tb.

set -eu

out=${SIGNOFF_DIR:-build/counter/tb}
mkdir -p "$out"
log=$out/counter_tb.log

# compile
iverilog -g2012 -Wall -o "$out/counter_tb.vvp" -s counter_tb \
    tb/pulse_model.sv tb/counter_tb.sv rtl/period_counter.sv \
    > "$out/iverilog.log" 2>&1 || { cat "$out/iverilog.log" >&2; exit 1; }

# simulate
vvp -n "$out/counter_tb.vvp" > "$log" 2>&1 || { tail -20 "$log" >&2; exit 1; }

# A run that stopped early prints no figure.
if ! grep -q '^counter_tb finished$' "$log"; then
    echo "error: counter_tb did not finish; see $log" >&2
    exit 1
fi
grep -e '^case ' -e '^  ' -e ' = ' "$log"
