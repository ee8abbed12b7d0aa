#!/usr/bin/env bash
# ONECIM crossings (make crossings), outside CI: each block's shortest bench
# at ss 0 C 1.32 V and ff 100 C 1.08 V; one evaluation (mac1) at thresholds
# 2, 8, 14 with counts one below and one above, at every process corner at
# both supply ends and both temperature ends; the step with mos ss against
# cap bcs and mos ff against cap wcs. Each signoff sim call runs at most 8
# simulations at once; the calls run one after another. Logs go to
# build/crossings/, one a call; the last lines of each are gathered in
# build/crossings/summary.txt. Exits non-zero if any call failed.
set -u
cd "$(dirname "$0")/.."
cfg=benches/crossings.toml
out=build/crossings
mkdir -p "$out"
: > "$out/summary.txt"
status=0

sim() {   # sim LOGNAME ARGS...: one signoff sim call
    local name=$1; shift
    echo "== $name: signoff sim $cfg $*" | tee -a "$out/summary.txt"
    if ! signoff sim "$cfg" "$@" > "$out/$name.log" 2>&1; then
        echo "   failed (signoff sim exit $?)" | tee -a "$out/summary.txt"
        status=1
    fi
    grep -E '^(row |[a-z0-9_]+ [a-z_0-9]+)' "$out/$name.log" | grep -v '^Not a sign-off' \
        | sed 's/^/   /' | tee -a "$out/summary.txt"
}

for c in ss_cold_hi ff_hot_lo; do
    sim "sense_$c" sense --corner "$c"
    sim "trim_$c" trim --corner "$c"
    sim "step_$c" step --corner "$c"
    sim "wake_$c" wake --corner "$c"
done
for c in ss_cap_bcs ff_cap_wcs; do
    sim "step_$c" step --corner "$c"
done
for c in tt ss ff sf fs; do
    for t in 2 8 14; do
        sim "mac1_${c}_t$t" mac1 --corner "$c" --at temp=0,100 --at vdd=1.08,1.32 \
            --at thresh=$t --at count=$((t - 1)),$((t + 1))
    done
done
exit $status
