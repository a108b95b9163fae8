#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - refusals and limits of sizing/kag_bias.tcl
# ------------------------------------------------------------------------------

# Each case runs the sizing without schematics or margins into a scratch
# folder and checks its exit code and texts in its output. A size or VREF
# just inside its limit is shown accepted by the next refusal down, one
# that comes before any simulation. The output and table cases read
# build/tables and run ngspice for the resistors, so they take the time.

root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$root/build/tests/sizing_bias
rm -rf "$scratch"
mkdir -p "$scratch/out" "$scratch/no_tables"
passed=0
failed=0

attempt() {
    # attempt CODE TEXT ... -- ARGS...: sets good and output
    code=$1; shift
    texts=""
    while [ $# -gt 0 ] && [ "$1" != "--" ]; do
        texts="$texts$1
"
        shift
    done
    shift
    output=$(tclsh "$root/sizing/kag_bias.tcl" --schematics 0 --margins 0 --out "$scratch/out" "$@" 2>&1)
    got=$?
    good=1
    [ "$got" = "$code" ] || good=0
    while IFS= read -r text; do
        [ -z "$text" ] || printf '%s\n' "$output" | grep -qF -- "$text" || good=0
    done <<TEXTS
$texts
TEXTS
}

run() {
    # run NAME CODE TEXT ... -- ARGS...
    name=$1; shift
    attempt "$@"
    if [ "$good" = 1 ]; then
        passed=$((passed + 1))
        echo "ok    $name"
    else
        failed=$((failed + 1))
        echo "FAIL  $name: exit $got, wanted $code; output: $output"
    fi
}

# ------------------------------------------------------------------------------
# VREF range
# ------------------------------------------------------------------------------

run "VREF just below 0.40"       2 "VREF 0.399 VDD is outside its range 0.40 to 0.55 VDD" -- --vref 0.399
run "VREF at 0.40"               2 "--corner none is not one of" -- --vref 0.40 --wake --corner none
run "VREF just above 0.55"       2 "VREF 0.551 VDD is outside its range 0.40 to 0.55 VDD" -- --vref 0.551
run "VREF at 0.55"               2 "--corner none is not one of" -- --vref 0.55 --wake --corner none
run "garbled VREF"               2 "--vref is not a number: \"abc\"" -- --vref abc
run "option without a value"     2 "option --vref needs a value" -- --vref
run "stray argument"             2 "unexpected argument \"0.1\"" -- 0.1

# ------------------------------------------------------------------------------
# Kit bins
# ------------------------------------------------------------------------------

run "L below Lmin"               2 "MN1: nfet_01v8_lvt L=0.1 um W=4 um: L below Lmin 0.15 um" -- --override "MN1 {L 0.1}"
run "L at Lmin"                  2 "VREF 0.399 VDD is outside" -- --override "MN1 {L 0.15}" --vref 0.399
run "finger below Wmin"          2 "MN1: nfet_01v8_lvt L=2 um W=0.41 um: W below Wmin 0.42 um" -- --override "MN1 {W 0.82 nf 2}"
run "finger at Wmin"             2 "VREF 0.399 VDD is outside" -- --override "MN1 {W 0.84 nf 2}" --vref 0.399
run "native L at Lmax"           2 "MF2: nfet_03v3_nvt L=0.908 um W=4 um: L not below Lmax 0.908 um" -- --override "MF2 {L 0.908}"
run "native L below Lmax"        2 "VREF 0.399 VDD is outside" -- --override "MF2 {L 0.907}" --vref 0.399
run "unknown device"             2 "--override: no device MZ" -- --override "MZ {L 1}"
run "garbled override"           2 "--override wants NAME {KEY VALUE ...} pairs" -- --override "MN1"

# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

run "wake at an unknown corner"  2 "--corner xx is not one of tt, ss, ff, sf, fs" -- --wake --corner xx
run "wake with a garbled temp"   2 "--temp is not a number: \"abc\"" -- --wake --corner ss --temp abc
run "wake with a garbled VDD"    2 "--vdd is not a number: \"1.6x\"" -- --wake --corner ss --vdd 1.6x
run "wake with unknown passives"  2 "--passives bad is not one of nom, typical, high, low" -- --wake --corner ss --passives bad

# ------------------------------------------------------------------------------
# Outputs and tables
# ------------------------------------------------------------------------------

run "output of three words"      2 "--output wants NAME KIND SENSE CURRENT LEVEL" -- --output "E gm source"
run "output with a garbled current" 2 "--output E: current \"abc\" is no positive number" -- --output "E gm source abc 0.75"
run "missing tables"             2 "MN1: table $scratch/no_tables/nfet_01v8_lvt_tt_-40.tsv does not exist" \
    -- --tables "$scratch/no_tables"
run "15 uA output"               2 "E: 15 uA is no whole number of 10 uA units" -- --output "E gm source 15e-6 0.75"
run "sourced output at 1.45 V"   2 "E: 10 uA with its client at 1.45 V leaves" "of VDS - VDSAT at ss -40 1.52 (bar 50 mV)" \
    -- --output "E gm source 10e-6 1.45"
run "sourced output at 0.75 V"   0 "| E | asked | gm | 10.0 | 1 |" -- --output "E gm source 10e-6 0.75"
run "sunk output at 0.1 V"       2 "E: 10 uA with its client at 0.10 V leaves" "of VDS - VDSAT at ss -40 1.52 (bar 50 mV)" \
    -- --output "E flat sink 10e-6 0.1"

# ------------------------------------------------------------------------------
# Sizes and messages
# ------------------------------------------------------------------------------

# A size that is no number, and a VREF named as given, not rounded
run "override W not a number"   2 "MN1" "is not a number" -- --override "MN1 {W abc}"
run "VREF 0.5505 named exactly" 2 "VREF 0.5505 VDD is outside" -- --vref 0.5505

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
