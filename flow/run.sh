#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    stock OpenROAD flow and routed timing of sar_control
# ------------------------------------------------------------------------------
set -euo pipefail

fail() {
    echo "sar_flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ]  || fail "PDK_ROOT is not set"

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/sar_control/base
reports=$work/reports/sky130hd/sar_control/base
logs=$work/logs/sky130hd/sar_control/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=3)

# ==============================================================================
# Flow
# ==============================================================================
# Every run starts from an empty folder, so that no stage comes from an
# earlier run.

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
(cd "$work" && "${orfs[@]}") > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log"
    fail "the flow failed, see build/flow/flow.log"
}
echo "flow wall time $(( $(date +%s) - start )) s"

for file in "$results/6_final.v" "$results/6_final.spef" \
            "$logs/5_2_route.log" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || fail "missing ${file#"$root"/}"
done

# No placement padding is set for conb_1, which breaks npc.2 beside some cells.
if grep -q sky130_fd_sc_hd__conb_1 "$results/6_final.v"; then
    fail "the netlist has a conb_1 tie cell, which needs placement padding"
fi

# ==============================================================================
# OpenSTA on the routed netlist
# ==============================================================================
# run_sta NAME LIBERTY WHAT loads the routed design with its parasitics at one
# Liberty, runs the Tcl on standard input, and leaves NAME.tcl and NAME.log.

run_sta() {
    local name=$1 lib=$2 what=$3
    {
        cat <<TCL
read_liberty $lib
read_verilog $results/6_final.v
link_design sar_control
read_sdc $root/flow/sar_control.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
TCL
        cat
    } > "$name.tcl"
    sta -no_splash -exit "$name.tcl" > "$name.log" 2>&1 \
        || fail "OpenSTA failed on $what, see ${name#"$root"/}.log"
    if grep -Eq '^(Error|Warning)' "$name.log"; then
        fail "OpenSTA reported a problem on $what, see ${name#"$root"/}.log"
    fi
}

# ==============================================================================
# Routed timing
# ==============================================================================
# One corner is loaded at a time, with the extracted parasitics and a 5%
# derate.

number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'

for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$(cd "$work" && "${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -f "$lib" ] || fail "no Liberty for the $corner corner"

    log=$work/sta_$corner.log
    run_sta "$work/sta_$corner" "$lib" "the $corner corner" <<TCL
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if { ![check_setup -verbose] } {
    exit 1
}
report_checks -path_delay min_max -group_path_count 5 -digits 3 > $work/timing_$corner.rpt
puts "setup [worst_slack -max]"
puts "hold [worst_slack -min]"
TCL

    for check in setup hold; do
        value=$(grep -E "^$check $number\$" "$log" | cut -d' ' -f2) || true
        [ -n "$value" ] || fail "no $check slack at the $corner corner"
        # An unconstrained design reports 1e30.
        awk -v slack="$value" 'BEGIN { exit !(slack > -1e6 && slack < 1e6) }' \
            || fail "$check slack $value at the $corner corner"
        echo "$corner corner, $check slack $value ns"
        echo "$check $value" >> "$work/slacks.txt"
    done
done

# ==============================================================================
# Leakage
# ==============================================================================
# report_power on the routed netlist at the kit's typical and hot fast
# Liberty, with the same parasitics. The leakage power over the Liberty's
# nominal supply gives the current.

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A liberty=([tt]=tt_025C_1v80 [ff100]=ff_100C_1v95)
declare -A leakage

for name in tt ff100; do
    corner=${liberty[$name]}
    lib=$lib_dir/sky130_fd_sc_hd__$corner.lib
    [ -f "$lib" ] || fail "no Liberty $corner"
    supply=$(sed -n 's/^ *nom_voltage *: *\([0-9.]*\) *;.*/\1/p' "$lib")
    [ -n "$supply" ] || fail "no nom_voltage in the $corner Liberty"

    report=$work/power_$corner.rpt
    run_sta "$work/power_$corner" "$lib" "the power at $corner" <<TCL
report_power -digits 6 > $report
TCL

    # The leakage is the fourth column of the Total row.
    grep -Eq '^Group +Internal +Switching +Leakage +Total' "$report" \
        || fail "no power table in ${report#"$root"/}"
    watts=$(awk '$1 == "Total" { print $4 }' "$report")
    [[ "$watts" =~ ^$number$ ]] || fail "no total leakage in ${report#"$root"/}"
    awk -v watts="$watts" 'BEGIN { exit !(watts > 0) }' \
        || fail "leakage $watts W at $corner"
    leakage[$name]=$(awk -v watts="$watts" -v volts="$supply" \
                     'BEGIN { printf "%.4f", watts / volts * 1e9 }')
    echo "$corner leakage $watts W at $supply V, ${leakage[$name]} nA"
done

# ==============================================================================
# Route violations
# ==============================================================================
# The router's last count must agree with the entries of its report.

counted=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\)\..*/\1/p' \
          "$logs/5_2_route.log" | tail -n 1)
[ -n "$counted" ] || fail "no violation count in the router's log"
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt") || true
[ "$counted" -eq "$listed" ] \
    || fail "the router counted $counted violations and its report lists $listed"

# ==============================================================================
# Figures
# ==============================================================================

awk '{ if (!($1 in worst) || $2 < worst[$1]) worst[$1] = $2 }
     END { printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", worst["setup"], worst["hold"] }' \
    "$work/slacks.txt"
echo "route_violations = $counted"
echo "leakage_tt_na = ${leakage[tt]}"
echo "leakage_ff100_na = ${leakage[ff100]}"
