#!/bin/sh
# ==============================================================================
# counter_reset.sh  reset test on the RTL and the gate netlist
# ==============================================================================
# Runs from the project's root; writes into $SIGNOFF_DIR, or build/counter/reset.
# Icarus ignores the cells' specify blocks and says 'sorry' about some of
# their paths; the cells' functions are simulated without delays.

set -eu

out=${SIGNOFF_DIR:-build/counter/reset}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
mkdir -p "$out"

# gate netlist from the RTL
yosys -q -l "$out/synth.log" -p "
    read_slang rtl/period_counter.sv
    synth -top period_counter -flatten
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    opt_clean
    write_verilog -noattr -noexpr $out/period_counter_gates.v
" > /dev/null 2>&1 || { tail -20 "$out/synth.log" >&2; exit 1; }

# one reset run on a view, prints its unknown bits
run() {
    view=$1
    shift
    iverilog -g2012 -o "$out/reset_$view.vvp" -s counter_reset tb/counter_reset.sv "$@" \
        > "$out/iverilog_$view.log" 2>&1 || { cat "$out/iverilog_$view.log" >&2; exit 1; }
    vvp -n "$out/reset_$view.vvp" > "$out/reset_$view.log" 2>&1 \
        || { tail -20 "$out/reset_$view.log" >&2; exit 1; }
    if ! grep -q '^counter_reset finished$' "$out/reset_$view.log"; then
        echo "error: counter_reset on the $view view did not finish" >&2
        exit 1
    fi
    sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset_$view.log"
}

rtl=$(run rtl rtl/period_counter.sv)
gates=$(run gates "$out/period_counter_gates.v" \
    "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v")

# both views must print a figure
for value in "$rtl" "$gates"; do
    case $value in
        ''|*[!0-9]*) echo "error: a reset run printed no figure" >&2; exit 1 ;;
    esac
done

sed -n 's/^sample /rtl, /p' "$out/reset_rtl.log"
sed -n 's/^sample /gates, /p' "$out/reset_gates.log"
echo "unknown_outputs_rtl = $rtl"
echo "unknown_outputs_gates = $gates"
echo "unknown_outputs = $((rtl + gates))"
