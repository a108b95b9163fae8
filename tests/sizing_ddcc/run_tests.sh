#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - refusals of sizing/kag_ddcc.tcl
# ------------------------------------------------------------------------------

# Each case runs the sizing's table budget alone (no bench, no margins) and
# checks its exit code and a text on stderr. The swing bound lies between
# 0.235 V (accepted) and 0.24 V (refused): there DDCC2's pair A source
# reaches VSS at tt.

root=$(cd "$(dirname "$0")/../.." && pwd)
passed=0
failed=0

run() {
    # run NAME CODE TEXT ARGS...
    name=$1; code=$2; text=$3; shift 3
    output=$(tclsh "$root/sizing/kag_ddcc.tcl" --schematics 0 --margins 0 --points none "$@" 2>&1 >/dev/null)
    got=$?
    if [ "$got" = "$code" ] && { [ -z "$text" ] || printf '%s\n' "$output" | grep -qF -- "$text"; }; then
        passed=$((passed + 1))
        echo "ok    $name"
    else
        failed=$((failed + 1))
        echo "FAIL  $name: exit $got, wanted $code; output: $output"
    fi
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

run "swing just inside"        0 ""  --swing-in 0.235
run "swing just past"          2 "ddcc2 tail A: the asked swing puts its pair's common source 5 mV below VSS" --swing-in 0.24
run "swing of zero"            2 "--swing-in 0.0 V is outside" --swing-in 0
run "swing at 0.4 V"           2 "--swing-x 0.4 V is outside" --swing-x 0.4
run "garbled swing"            2 "--swing-in" --swing-in abc
run "L below the bin"          2 "M1: nfet_01v8_lvt L=0.1 um W=4 um: L below Lmin 0.15 um" --override "M1 {L 0.1}"
run "finger past the tables"   2 "MP5: pfet_01v8_lvt: w 1000.0 um is outside the table grid" --override "MP5 {W 1000 nf 1}"
run "unknown device"           2 "--override: no device MZ" --override "MZ {L 1}"
run "garbled override"         2 "--override wants NAME" --override "M1"
run "missing tables"           2 "nokit_tables/nfet_01v8_lvt_tt_27.tsv does not exist" --tables "$root/build/tests/nokit_tables"
run "unknown option"           2 "unknown option \"--swing\"" --swing 0.1
run "option without a value"   2 "option --swing-x needs a value" --swing-x
run "stray argument"           2 "unexpected argument \"0.1\"" 0.1

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
