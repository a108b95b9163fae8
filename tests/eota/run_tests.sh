#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - cases for checks/monotone.py
# ------------------------------------------------------------------------------

# Each case folder holds log.txt (absent for a missing file) and expect, read
# by tests/lib/cases.sh.

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases/eota"
python=${PYTHON:-python3}

[ -f "$root/checks/monotone.py" ] || { echo "no checks/monotone.py"; exit 1; }
ls "$cases"/*/expect > /dev/null 2>&1 || { echo "no cases in $cases"; exit 1; }
. "$root/tests/lib/cases.sh"

run_cases "$cases" env SIGNOFF_DIR= "$python" "$root/checks/monotone.py" --points 11 log.txt

# run.log from the run folder
exit_check() {
    if [ "$1" = "$2" ]; then
        tally "$3" ""
    else
        tally "$3" " exit $1, wanted $2"
    fi
}
run_folder=$(mktemp -d "${TMPDIR:-/tmp}/monotone.XXXXXX") || { echo "no scratch folder"; exit 1; }
trap 'rm -rf "$run_folder"' EXIT
cp "$cases/falling/log.txt" "$run_folder/run.log"
SIGNOFF_DIR="$run_folder" "$python" "$root/checks/monotone.py" > /dev/null 2>&1
exit_check $? 0 "run.log from SIGNOFF_DIR"
SIGNOFF_DIR= "$python" "$root/checks/monotone.py" > /dev/null 2>&1
exit_check $? 2 "no log and no SIGNOFF_DIR"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
