#!/bin/sh
set -u

out=${SIGNOFF_DIR:-build/logic}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
mkdir -p "$out" || exit 1

fail() {
    echo "logic: $1" >&2
    [ -f "$2" ] && cat "$2" >&2
    exit 1
}

run_bench() {
    top=$1
    figure=$2
    shift 2
    log="$out/$top.log"

    "$iverilog" -g2012 -Wall -o "$out/$top.vvp" -s "$top" "$@" rtl/test_ctrl.sv \
        > "$out/$top.compile.log" 2>&1 \
        || fail "$top does not compile" "$out/$top.compile.log"
    "$vvp" -n "$out/$top.vvp" > "$log" 2>&1 \
        || fail "$top stopped with an error" "$log"

    # exactly one count line, a whole number
    [ "$(grep -c "^$figure = " "$log")" = 1 ] \
        || fail "$top printed no single line '$figure = N'" "$log"
    value=$(sed -n "s/^$figure = //p" "$log")
    case $value in
        ''|*[!0-9]*) fail "$top printed '$figure = $value', not a count" "$log" ;;
    esac

    # the bench's own lines go to stderr, apart from the counts
    grep -v "^$figure = " "$log" >&2
    echo "$figure = $value"
}

run_bench test_ctrl_tb failures tb/core_model.sv tb/test_ctrl_tb.sv
run_bench test_ctrl_reset_tb reset_unknowns tb/test_ctrl_reset_tb.sv
