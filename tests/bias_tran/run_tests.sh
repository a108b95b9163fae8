#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - cases for checks/bias_tran.py
# ------------------------------------------------------------------------------

# Each case folder of tests/cases/bias_tran is a run folder (run.log and the
# two records) with its expect, read by tests/lib/cases.sh. The records are
# written by generate.py there and run to 200 ns, hence --stop 200.
#
# Hand figure of known_settle: IB rises as 1 - exp(-s / 20 ns) from PD's edge
# at 20.5 ns and the other currents with 10 ns, so IB is the last to settle.
# It enters its 2% band when exp(-s / 20 ns) = 0.02, at s = 20 ln 50 =
# 78.24 ns. The stand-in of the cell wakes with the same 20 ns, so the bench
# on it gives the same t_bias.

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases/bias_tran"
python=${PYTHON:-python3}
script="$root/checks/bias_tran.py"
bench="$root/benches/bias_tran.spice"

[ -f "$script" ] || { echo "no checks/bias_tran.py"; exit 1; }
ls "$cases"/*/expect > /dev/null 2>&1 || { echo "no cases in $cases"; exit 1; }
. "$root/tests/lib/cases.sh"
scratch=$(mktemp -d "${TMPDIR:-/tmp}/bias_tran.XXXXXX") || { echo "no scratch folder"; exit 1; }
trap 'rm -rf "$scratch"' EXIT

# outcome NAME CODE TEXT...: exit code and lines of the last run, where
# "absent TEXT" must not appear
outcome() {
    name=$1; wanted=$2; shift 2
    problems=""
    [ "$got" = "$wanted" ] || problems=" exit $got, wanted $wanted;"
    for text in "$@"; do
        case "$text" in
            "absent "*)
                printf '%s\n' "$output" | grep -qF -- "${text#absent }" \
                    && problems="$problems unwanted '${text#absent }';" ;;
            *)
                printf '%s\n' "$output" | grep -qF -- "$text" || problems="$problems missing '$text';" ;;
        esac
    done
    tally "$name" "$problems" "$output"
}

# figure NAME: its value in the last output
figure() {
    printf '%s\n' "$output" | sed -n "s/^$1 = //p" | head -n 1
}

# within NAME GOT WANTED TOLERANCE
within() {
    if [ -n "$2" ] && awk -v got="$2" -v wanted="$3" -v tolerance="$4" \
        'BEGIN { difference = got - wanted; if (difference < 0) difference = -difference; exit !(difference <= tolerance) }'; then
        tally "$1" ""
    else
        tally "$1" " got '$2', wanted $3 +- $4"
    fi
}

# ------------------------------------------------------------------------------
# Case folders
# ------------------------------------------------------------------------------

run_cases "$cases" env SIGNOFF_DIR= "$python" "$script" --predicted 100 --stop 200 .

# t_bias against the hand figures in each record's first line (20 ln 50,
# 25 ln 50, 20 ln(731.8 / 2), 10 ln(0.9802 / 0.0002)), read off 5 ns rows
while read -r name hand; do
    output=$(cd "$cases/$name" && SIGNOFF_DIR= "$python" "$script" --predicted 100 --stop 200 . 2>&1)
    within "$name: t_bias against $hand ns" "$(figure t_bias_ns)" "$hand" 1
done <<CASES
known_settle 78.24
last_first_column 97.80
last_last_column 97.80
columns_reordered 97.80
xr_last 118.05
just_inside 84.97
CASES

"$python" "$cases/generate.py" "$scratch/generated" > /dev/null 2>&1
difference=$(diff -r -x generate.py -x stand_in.spice "$cases" "$scratch/generated" 2>&1)
check "$(printf '%s' "$difference" | head -n 3)" "" "committed cases are what generate.py writes"

# The bench's own stop time: the 200 ns records are short of its 800 ns.
output=$(cd "$cases/known_settle" && SIGNOFF_DIR= "$python" "$script" --predicted 100 . 2>&1); got=$?
outcome "default stop of 800 ns" 2 "short of the bench's 800 ns" "absent t_bias_ns"

output=$(cd "$cases/known_settle" && SIGNOFF_DIR= "$python" "$script" --predicted -5 --stop 200 . 2>&1); got=$?
outcome "negative --predicted" 2 "not a positive time" "absent t_bias_ns"

# ------------------------------------------------------------------------------
# Run folder and prediction
# ------------------------------------------------------------------------------

run_folder="$scratch/run"
cp -r "$cases/known_settle" "$run_folder"
export SIGNOFF_PROCESS=ss SIGNOFF_TEMP=-40 SIGNOFF_VDD=1.52

# stand-ins of sizing/kag_bias.tcl --wake
cat > "$scratch/wake.tcl" <<'EOF'
if {$argv ne {--wake --corner ss --temp -40 --vdd 1.52}} {
    puts stderr "unexpected arguments: $argv"
    exit 1
}
puts "wake: from the table currents"
puts "t_bias_pred_ns = 90"
EOF
cat > "$scratch/silent.tcl" <<'EOF'
puts "wake: from the table currents"
EOF
cat > "$scratch/failing.tcl" <<'EOF'
puts stderr "no table for corner ss"
exit 3
EOF

output=$(SIGNOFF_DIR="$run_folder" "$python" "$script" --sizing "$scratch/wake.tcl" --stop 200 2>&1); got=$?
outcome "prediction from the sizing script, folder from SIGNOFF_DIR" 0 "t_bias_pred_ns = 90" "ib settles last"
measured=$(figure t_bias_ns)
hand=$(awk -v measured="$measured" 'BEGIN { printf "%.4g", 100 * (90 - measured) / measured }')
check "$(figure wake_err_pct)" "$hand" "wake_err_pct = 100 (90 - t_bias) / t_bias"

# a run folder with the simulated netlist passes it on as wiring
cat > "$scratch/wiring.tcl" <<'EOF'
if {[lrange $argv 0 7] ne {--wake --corner ss --temp -40 --vdd 1.52 --wiring}
        || [file tail [lindex $argv 8]] ne "cells.spice"} {
    puts stderr "unexpected arguments: $argv"
    exit 1
}
puts "t_bias_pred_ns = 95"
EOF
wired_folder="$scratch/wired"
cp -r "$cases/known_settle" "$wired_folder"
printf '.subckt kag_bias VDD VSS PD VREF XR VR IB IBT1 IBT2 CB1 CB2\nCw0 NB VSS 1f\n.ends\n' > "$wired_folder/cells.spice"
output=$("$python" "$script" --sizing "$scratch/wiring.tcl" --stop 200 "$wired_folder" 2>&1); got=$?
outcome "the run's cells.spice given to the prediction as wiring" 0 "t_bias_pred_ns = 95"
output=$("$python" "$script" --sizing "$scratch/wiring.tcl" --stop 200 "$run_folder" 2>&1); got=$?
outcome "no cells.spice, no wiring" 2 "unexpected arguments: --wake --corner ss --temp -40 --vdd 1.52" "absent t_bias_ns"

output=$(SIGNOFF_DIR="$run_folder" "$python" "$script" --sizing "$scratch/silent.tcl" --stop 200 2>&1); got=$?
outcome "sizing script without a prediction line" 2 "expected 't_bias_pred_ns = value'" "absent t_bias_ns"

output=$(SIGNOFF_DIR="$run_folder" "$python" "$script" --sizing "$scratch/failing.tcl" --stop 200 2>&1); got=$?
outcome "failing sizing script" 2 "exited 3: no table for corner ss" "absent t_bias_ns"

output=$(SIGNOFF_DIR="$run_folder" "$python" "$script" --sizing "$scratch/none.tcl" --stop 200 2>&1); got=$?
outcome "missing sizing script" 2 "no $scratch/none.tcl, so no wake prediction" "absent t_bias_ns"

output=$(SIGNOFF_PROCESS= SIGNOFF_DIR="$run_folder" "$python" "$script" --sizing "$scratch/wake.tcl" --stop 200 2>&1); got=$?
outcome "no SIGNOFF_PROCESS" 2 "SIGNOFF_PROCESS is not set" "absent t_bias_ns"

output=$(SIGNOFF_DIR= "$python" "$script" --predicted 100 2>&1); got=$?
outcome "no folder and no SIGNOFF_DIR" 2 "SIGNOFF_DIR is not set"

# ------------------------------------------------------------------------------
# Bench on a stand-in
# ------------------------------------------------------------------------------

# The committed deck on tests/cases/bias_tran/stand_in.spice at tt, 1.6 V,
# whose header holds the hand figures: 10 uA each, XR 4.206 mV low with
# 0.3905 mV of tone, 30.001 uA on, 1 nA off, t_bias = 78.24 ns.
models="${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice"
if ! command -v ngspice > /dev/null; then
    output="no ngspice"; got=1
    outcome "bench on a stand-in: ngspice" 0
elif [ ! -f "$models" ]; then
    output="no models at $models"; got=1
    outcome "bench on a stand-in: models" 0
elif [ ! -f "$bench" ]; then
    output="no $bench"; got=1
    outcome "bench on a stand-in: deck" 0
else
    dir="$scratch/bench"
    mkdir "$dir"
    { head -n 1 "$bench"; echo ".param vdd = 1.6"; echo ".lib $models tt"
      echo ".include $cases/stand_in.spice"; tail -n +2 "$bench"; } > "$dir/deck.spice"
    (cd "$dir" && ngspice -b deck.spice > run.log 2>&1)
    output="$(cat "$dir/run.log")
$("$python" "$script" --predicted 80 "$dir" 2>&1)"; got=$?
    outcome "bench on a stand-in" 0 "ib_ua = 10" "ibt1_ua = 10" "ibt2_ua = 10" "cb1_ua = 10" "cb2_ua = 10" \
        "xr_offset_mv = -4.205" "vr_offset_mv = 0" "idd_ua = 30.001" "ipd_na = 1"
    within "bench on a stand-in: t_bias against 78.24 ns" "$(figure t_bias_ns)" 78.24 1
    within "bench on a stand-in: xr_ripple against 0.3905 mV" "$(figure xr_ripple_mv)" 0.3905 0.005
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
