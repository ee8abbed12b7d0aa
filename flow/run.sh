#!/usr/bin/env bash
# onecim_ctrl through the stock ORFS flow (ihp-sg13g2), repaired and timed
# at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a
# 5 % derate, clock 10 ns on the falling-edge registers. Prints:
#   violations = N       detailed-route DRC + antenna + unrouted nets
#                        + max slew/capacitance/fanout violations
#   setup_slack_ns = X   worst over both corners
#   hold_slack_ns = X    worst over both corners
# Exits non-zero when the flow fails or a figure can't be read.
# Run from the project's root; works in build/flow/.
set -u
cd "$(dirname "$0")/.."
export ONECIM_ROOT=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export WORK_HOME=$ONECIM_ROOT/build/flow
export TMPDIR=/tmp
export NUM_CORES=2
# the flow's own tools run as installed; nothing here is compiled
unset CFLAGS CXXFLAGS

orfs() { make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ONECIM_ROOT/flow/config.mk" "$@"; }

# a fresh run each time: stale results must not stand for this RTL
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"
log=$WORK_HOME/flow.log
if ! timeout 1200 bash -c "$(declare -f orfs); orfs finish" >"$log" 2>&1; then
    tail -30 "$log"
    echo "flow: the ORFS run failed (log: $log)" >&2
    exit 1
fi

results=$WORK_HOME/results/ihp-sg13g2/onecim_ctrl/base
reports=$WORK_HOME/reports/ihp-sg13g2/onecim_ctrl/base
logs=$WORK_HOME/logs/ihp-sg13g2/onecim_ctrl/base
for f in "$results/6_final.odb" "$results/6_final.spef"; do
    [ -s "$f" ] || { echo "flow: $f is missing" >&2; exit 1; }
done

sta_log=$WORK_HOME/sta.log
if ! RESULTS_DIR=$results PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 ONECIM_SDC=$ONECIM_ROOT/flow/constraint.sdc \
     timeout 300 openroad -no_init -exit "$ONECIM_ROOT/flow/sta.tcl" >"$sta_log" 2>&1; then
    tail -30 "$sta_log"
    echo "flow: the timing session failed (log: $sta_log)" >&2
    exit 1
fi

number='^-?[0-9]+(\.[0-9]+)?$'
get() {   # get KEY [CORNER]: the value of a 'KEY [CORNER] VALUE' line of the timing log
    awk -v k="$1" -v c="${2:-}" '$1 == k && (c == "" ? NF == 2 : $2 == c) { print $NF }' "$sta_log" | tail -1
}
fail=0
need() { [[ $2 =~ $number ]] || { echo "flow: can't read $1 ('$2')" >&2; fail=1; }; }

setup_slow=$(get sta_setup_slack_ns slow); need "setup slack, slow" "$setup_slow"
setup_fast=$(get sta_setup_slack_ns fast); need "setup slack, fast" "$setup_fast"
hold_slow=$(get sta_hold_slack_ns slow);   need "hold slack, slow" "$hold_slow"
hold_fast=$(get sta_hold_slack_ns fast);   need "hold slack, fast" "$hold_fast"
electrical=$(get sta_electrical);          need "electrical violations" "$electrical"
antenna=$(get sta_antenna);                need "antenna violations" "$antenna"
unrouted=$(get sta_unrouted);              need "unrouted nets" "$unrouted"

# detailed routing's DRC count, from its metrics
drc=$(python3 - "$logs" <<'PY'
import json, sys, pathlib
for name in ("5_2_route.json", "5_route.json"):
    p = pathlib.Path(sys.argv[1]) / name
    if p.exists():
        m = json.loads(p.read_text())
        v = m.get("detailedroute__route__drc_errors")
        if v is not None:
            print(int(v)); break
PY
)
need "detailed-route DRC errors" "$drc"

# clock to output of the routed logic (slow, latest output) against the
# delay that the column benches give the logic in d_cosim (spice/ctrl.sp)
routed=$(awk '$1 == "sta_outputs" && $2 == "slow" { on = 1; next }
              $1 == "sta_outputs" && $2 == "end" { on = 0 }
              on && $2 == "(output)" && $4 > m { m = $4; n++ }
              END { if (n) print m }' "$sta_log")
need "latest output arrival, slow" "$routed"
modeled=$(sed -n 's/^.*d_cosim .* delay=\([0-9.]*\)p.*$/\1/p; s/^+ *sim_args=.* delay=\([0-9.]*\)p.*$/\1/p' spice/ctrl.sp | head -1)
need "the logic's delay in spice/ctrl.sp (ps)" "$modeled"
[ $fail -eq 0 ] || exit 1
# the outputs are launched by the falling edge, at half the 10 ns period
clk_to_out=$(python3 -c "print(round($routed - 5.0, 3))")

echo "flow: slow setup $setup_slow ns, hold $hold_slow ns; fast setup $setup_fast ns, hold $hold_fast ns"
echo "flow: route DRC $drc, antenna $antenna, unrouted $unrouted, slew/cap/fanout $electrical"
echo "violations = $((drc + antenna + unrouted + electrical))"
echo "setup_slack_ns = $(python3 -c "print(min($setup_slow, $setup_fast))")"
echo "hold_slack_ns = $(python3 -c "print(min($hold_slow, $hold_fast))")"
echo "flow: routed clock fall to output $clk_to_out ns (slow); the benches' logic delay $modeled ps"
echo "clk_to_out_ns = $clk_to_out"
echo "cosim_delay_margin_ns = $(python3 -c "print(round($modeled / 1000 - $clk_to_out, 3))")"
