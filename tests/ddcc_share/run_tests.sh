#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - cases for checks/ddcc_share.py
# ------------------------------------------------------------------------------

# Each case folder holds log.txt (absent for a missing file) and expect, read
# by tests/lib/cases.sh.

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases/ddcc_share"
python=${PYTHON:-python3}
script="$root/checks/ddcc_share.py"

[ -f "$script" ] || { echo "no checks/ddcc_share.py"; exit 1; }
ls "$cases"/*/expect > /dev/null 2>&1 || { echo "no cases in $cases"; exit 1; }
. "$root/tests/lib/cases.sh"

# ------------------------------------------------------------------------------
# Case folders
# ------------------------------------------------------------------------------

run_cases "$cases" env SIGNOFF_DIR= "$python" "$script" log.txt

# ------------------------------------------------------------------------------
# Same figure as the tool
# ------------------------------------------------------------------------------

# The worst path error goes to the tool as a fraction, theta and Cx as printed.
figure=$(cd "$cases/just_past" && SIGNOFF_DIR= "$python" "$script" log.txt 2>/dev/null \
    | sed -n 's/^ddcc_share_db = //p')
direct=$(tclsh "$root/tool/kagtune" flatness --theta 3.493 --eps -0.004 --cx 26 --x 0.2 5 --digits 4 \
    | sed -n 's/^gain_dev_db = //p')
check "$figure" "$direct" "just_past equals kagtune flatness on theta 3.493, eps -0.004, Cx 26 fF"

# A narrower window gives a smaller share of the same figures.
narrow=$(cd "$cases/just_past" && SIGNOFF_DIR= "$python" "$script" --x 2 5 log.txt 2>/dev/null \
    | sed -n 's/^ddcc_share_db = //p')
direct=$(tclsh "$root/tool/kagtune" flatness --theta 3.493 --eps -0.004 --cx 26 --x 2 5 --digits 4 \
    | sed -n 's/^gain_dev_db = //p')
check "$narrow" "$direct" "--x 2 5 reaches the tool"

# ------------------------------------------------------------------------------
# Run folder, no log, no tool
# ------------------------------------------------------------------------------

run_folder=$(mktemp -d "${TMPDIR:-/tmp}/ddcc_share.XXXXXX") || { echo "no scratch folder"; exit 1; }
trap 'rm -rf "$run_folder"' EXIT

cp "$cases/worst_last/log.txt" "$run_folder/run.log"
output=$(SIGNOFF_DIR="$run_folder" "$python" "$script" 2>/dev/null)
check "$?" 0 "run.log from SIGNOFF_DIR"
check "$(printf '%s\n' "$output" | sed -n 's/^ddcc_share_eps_pct = //p')" -0.62 "run.log from SIGNOFF_DIR: worst error"

post_failures "$python" "$script" "$cases/schematic_tt"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
