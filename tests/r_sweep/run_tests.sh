#!/bin/sh
# ==============================================================
# run_tests.sh -- cases for checks/r_sweep.sh
# ==============================================================
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$root/build/tests/r_sweep
failed=0

expect() {
    want=$1
    shift
    sh "$root/checks/r_sweep.sh" "$@" > /dev/null 2>&1
    got=$?
    if [ "$got" -ne "$want" ]; then
        echo "FAIL r_sweep $*: exit $got, wanted $want"
        failed=$((failed + 1))
    fi
}

# missing or garbled input fails; a real sweep prints one line a point
expect 2 "$root/tests/cases/r_sweep/missing.spice" tt 27 1.6 "$run" 0.6 0.9
expect 2 "$root/tests/cases/r_sweep/no_subckt.spice" tt 27 1.6 "$run" 0.6 0.9
expect 2 "$root/netlist/kag_eota.spice" tt 27 1.6 "$run"
lines=$(sh "$root/checks/r_sweep.sh" "$root/netlist/kag_eota.spice" tt 27 1.6 "$run" 0.6 0.9 | grep -c '^r@vc=')
[ "$lines" = 2 ] || { echo "FAIL r_sweep: $lines lines for two VC points"; failed=$((failed + 1)); }

echo "r_sweep: 4 cases, $failed failed"
[ "$failed" -eq 0 ]
