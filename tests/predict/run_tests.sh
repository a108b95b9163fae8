#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - cases for checks/predict
# ------------------------------------------------------------------------------

# Each case folder holds predicted.tsv, op.txt (absent for a missing file) and
# expect, read by tests/lib/cases.sh.

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases/predict"
. "$root/tests/lib/cases.sh"

# case files by their full path
predict_case() {
    "$root/checks/predict" "$PWD/predicted.tsv" "$PWD/op.txt"
}
run_cases "$cases" predict_case

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
