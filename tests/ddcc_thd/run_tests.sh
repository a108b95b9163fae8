#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - cases for checks/ddcc_thd.sh
# ------------------------------------------------------------------------------

# Each case copies records of tests/cases/thd into a scratch folder under the
# names that benches/ddcc_thd.spice writes, runs the post script on it, and
# checks its exit code and lines. Hand figures of the sums:
# 20 log10(2 x 10^(-39.03/20) + 10^(-33.99/20) + 10^(-36/20)) = -24.70 and
# 20 log10(2 x 10^(-39.03/20) + 10^(-26.01/20) + 1.88 x 10^(-36/20)) = -19.81.

root=$(cd "$(dirname "$0")/../.." && pwd)
records="$root/tests/cases/thd"
script="$root/checks/ddcc_thd.sh"
. "$root/tests/lib/cases.sh"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# folder DDCC2 DDCC1_LO DDCC1_HI: a scratch folder with those records ("-": none)
folder() {
    dir=$(mktemp -d "$scratch/case.XXXXXX")
    [ "$1" = "-" ] || cp "$records/$1.txt" "$dir/thd_ddcc2.txt"
    [ "$2" = "-" ] || cp "$records/$2.txt" "$dir/thd_ddcc1_lo.txt"
    [ "$3" = "-" ] || cp "$records/$3.txt" "$dir/thd_ddcc1_hi.txt"
    echo "$dir"
}

# check NAME CODE TEXT... : exit code and lines of the last run, in place of
# the check of tests/lib/cases.sh
check() {
    name=$1; code=$2; shift 2
    problems=""
    [ "$got" = "$code" ] || problems="exit $got, wanted $code;"
    for text in "$@"; do
        printf '%s\n' "$output" | grep -qF -- "$text" || problems="$problems missing '$text';"
    done
    [ -z "$problems" ] || problems=" $problems output: $output"
    tally "$name" "$problems"
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

dir=$(folder known_answer past_34 under_26)
output=$(sh "$script" "$dir" 2>&1); got=$?
check "three records" 0 "thd_ddcc2_db = -39.03" "thd_ddcc1_lo_db = -33.99" \
    "thd_ddcc1_hi_db = -26.01" "thd_out_lo_db = -24.70" "thd_out_hi_db = -19.81"

output=$(SIGNOFF_DIR="$dir" sh "$script" 2>&1); got=$?
check "folder from SIGNOFF_DIR" 0 "thd_out_hi_db = -19.81"

# a refused record: its figure and the sums it enters are not printed
# check_absent TEXT: the last output has no such line
absent() {
    if printf '%s\n' "$output" | grep -qF -- "$1"; then
        failed=$((failed + 1))
        echo "FAIL  printed '$1'"
    else
        passed=$((passed + 1))
    fi
}

dir=$(folder known_answer past_34 -)
output=$(sh "$script" "$dir" 2>&1); got=$?
check "missing record" 0 "thd_ddcc1_hi not measured" "thd_out_lo_db = -24.70"
absent "thd_ddcc1_hi_db ="
absent "thd_out_hi_db ="

dir=$(folder known_answer dead under_26)
output=$(sh "$script" "$dir" 2>&1); got=$?
check "dead output" 0 "thd_ddcc1_lo not measured" "dead" "thd_out_hi_db = -19.81"
absent "thd_ddcc1_lo_db ="
absent "thd_out_lo_db ="

dir=$(folder clipped past_34 under_26)
output=$(sh "$script" "$dir" 2>&1); got=$?
check "clipped output" 0 "thd_ddcc2 not measured" "clipped" "thd_ddcc1_lo_db = -33.99"
absent "thd_ddcc2_db ="
absent "thd_out_"

dir=$(folder known_answer non_coherent under_26)
output=$(sh "$script" "$dir" 2>&1); got=$?
check "non-coherent record" 0 "thd_ddcc1_lo not measured"
absent "thd_ddcc1_lo_db ="

dir=$(folder garbled past_34 under_26)
output=$(sh "$script" "$dir" 2>&1); got=$?
check "garbled record" 0 "thd_ddcc2 not measured"
absent "thd_ddcc2_db ="

dir=$(folder - - -)
output=$(sh "$script" "$dir" 2>&1); got=$?
check "no record at all" 2 "no record measured"

# the committed bench on a stand-in with a known second harmonic: its
# levels, the record and the post script together (hand figures in the
# stand-in's header; sums 20 log10(2 x 10^(-18.06/20) + 10^(-24.08/20)
# + r x 10^(-36/20)) = -9.67 dB for r = 1 and -9.31 dB for r = 1.88)
if command -v ngspice > /dev/null; then
    dir=$(mktemp -d "$scratch/bench.XXXXXX")
    bench="$root/benches/ddcc_thd.spice"
    { head -n 1 "$bench"; echo ".param vdd = 1.6"
      echo ".include $root/tests/cases/ddcc_thd/square_law.spice"
      tail -n +2 "$bench"; } > "$dir/deck.spice"
    (cd "$dir" && ngspice -b deck.spice > run.log 2>&1)
    output="$(cat "$dir/run.log")
$(sh "$script" "$dir" 2>&1)"; got=0
    check "bench on a square-law stand-in" 0 "out2_pp_v = 0.49997" "out1_hi_pp_v = 0.250115" \
        "thd_ddcc2_db = -18.06" "thd_ddcc1_lo_db = -24.08" "thd_ddcc1_hi_db = -24.08" \
        "thd_out_lo_db = -9.67" "thd_out_hi_db = -9.31"
else
    output="no ngspice"; got=1
    check "bench on a square-law stand-in: ngspice" 0
fi

output=$(SIGNOFF_DIR= sh "$script" 2>&1); got=$?
check "no folder" 2 "SIGNOFF_DIR is not set"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
