#!/usr/bin/env bash
# Logic bench of the calibration logic: compiles rtl/onecim_ctrl.sv with the
# self-checking bench and the reset test (Icarus, -g2012), runs both, and
# prints their figures:
#   failures = N              tb_onecim_ctrl.sv, failed checks
#   unknown_after_reset = N   tb_reset.sv, unknown output bits after reset
# Exits non-zero when a compile or a run fails, or a figure line is missing.
# Run from the project's root; works in build/logic/.
set -u
cd "$(dirname "$0")/../.."
out=build/logic
mkdir -p "$out"
rtl=rtl/onecim_ctrl.sv
status=0

run() {   # run NAME FIGURE: compile tests/logic/NAME.sv, run it, print FIGURE
    local name=$1 figure=$2 line
    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$rtl" "tests/logic/$name.sv" >"$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log"
        echo "$name: compile failed" >&2
        status=1
        return
    fi
    # bounded by count inside the bench; the timeout only catches a hang
    if ! timeout 300 vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; then
        echo "$name: simulation failed" >&2
        status=1
    fi
    grep -E '^(FAIL|UNKNOWN)' "$out/$name.log" | head -20
    line=$(grep -E "^$figure = [0-9]+$" "$out/$name.log" | tail -1)
    if [ -z "$line" ]; then
        echo "$name: no '$figure' line" >&2
        status=1
    else
        echo "$line"
    fi
}

run tb_onecim_ctrl failures
run tb_reset unknown_after_reset
exit $status
