#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
for tool in openroad yosys klayout; do
    command -v $tool >/dev/null 2>&1 || fail "$tool is not installed"
done

# Yosys's abc hangs with a long TMPDIR when there is no terminal
TMPDIR=/tmp
export TMPDIR

mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

# stock flow, Verilog to GDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 >flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow stopped, see $work/flow.log"
fi
results=results/ihp-sg13g2/test_ctrl/base
reports=reports/ihp-sg13g2/test_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || fail "$file is missing"
done

# The detailed router lists each violation left after its last pass as a
# 'violation type' entry, so an empty report means none. Its log must agree.
violations=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
logged=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' \
    logs/ihp-sg13g2/test_ctrl/base/5_2_route.log | tail -n 1)
[ -n "$logged" ] || fail "no violation count in the detailed router's log"
[ "$violations" = "$logged" ] ||
    fail "the router's report lists $violations violations and its log $logged"
echo "route_violations = $violations"

# each Liberty corner in its own session, on the extracted parasitics
for corner in slow fast; do
    case $corner in
        slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    cat >"sta_$corner.tcl" <<TCL
read_liberty $FLOW_HOME/platforms/ihp-sg13g2/lib/$liberty
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -late 1.05
set_timing_derate -early 0.95
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach check {setup hold} min_max {-max -min} {
    set slack [worst_slack \$min_max]
    if {abs(\$slack) > 1e3} {
        error "no constrained \$check path"
    }
    puts [format "%s_ns = %.4f" \$check \$slack]
}
TCL
    openroad -no_init -no_splash -exit "sta_$corner.tcl" >"sta_$corner.log" 2>&1 ||
        fail "timing at the $corner corner stopped, see $work/sta_$corner.log"
    for check in setup hold; do
        slack=$(sed -n "s/^${check}_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)\$/\1/p" "sta_$corner.log")
        [ -n "$slack" ] || fail "no $check slack in $work/sta_$corner.log"
        echo "${check}_${corner}_ns = $slack"
    done
done
