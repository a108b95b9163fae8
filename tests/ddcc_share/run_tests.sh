#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - cases for checks/ddcc_share.py
# ------------------------------------------------------------------------------

# Each case folder holds log.txt (absent for a missing file) and expect: the
# exit code, then lines that must appear in the output. A line "last TEXT"
# must equal the last line printed, "absent TEXT" must not appear.

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases/ddcc_share"
python=${PYTHON:-python3}
script="$root/checks/ddcc_share.py"
passed=0
failed=0

[ -f "$script" ] || { echo "no checks/ddcc_share.py"; exit 1; }
ls "$cases"/*/expect > /dev/null 2>&1 || { echo "no cases in $cases"; exit 1; }

check() {
    if [ "$1" = "$2" ]; then
        passed=$((passed + 1))
        echo "ok    $3"
    else
        failed=$((failed + 1))
        echo "FAIL  $3: got '$1', wanted '$2'"
    fi
}

# ------------------------------------------------------------------------------
# Case folders
# ------------------------------------------------------------------------------

for folder in "$cases"/*/; do
    name=$(basename "$folder")
    output=$(cd "$folder" && SIGNOFF_DIR= "$python" "$script" log.txt 2>&1)
    code=$?
    problems=""

    expected=$(head -n 1 "${folder}expect")
    [ "$code" = "$expected" ] || problems="$problems exit $code, wanted $expected;"

    last=$(printf '%s\n' "$output" | tail -n 1)
    while IFS= read -r line; do
        case "$line" in
            "last "*)
                [ "$last" = "${line#last }" ] || problems="$problems last line '$last';" ;;
            "absent "*)
                printf '%s\n' "$output" | grep -qF -- "${line#absent }" \
                    && problems="$problems unwanted '${line#absent }';" ;;
            *)
                printf '%s\n' "$output" | grep -qF -- "$line" \
                    || problems="$problems missing '$line';" ;;
        esac
    done <<LINES
$(tail -n +2 "${folder}expect")
LINES

    if [ -z "$problems" ]; then
        passed=$((passed + 1))
        echo "ok    $name"
    else
        failed=$((failed + 1))
        echo "FAIL  $name:$problems"
        printf '%s\n' "$output" | sed 's/^/      /'
    fi
done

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

SIGNOFF_DIR= "$python" "$script" > /dev/null 2>&1
check "$?" 2 "no log and no SIGNOFF_DIR"

# Without tclsh on PATH the tool cannot run, and the check must fail.
interpreter=$("$python" -c 'import sys; print(sys.executable)')
output=$(cd "$cases/schematic_tt" && PATH=/nonexistent SIGNOFF_DIR= "$interpreter" "$script" log.txt 2>&1)
check "$?" 2 "no tclsh on PATH"
case "$output" in
    *"kagtune flatness did not run"*) check named named "no tclsh: the message names the tool" ;;
    *) check "$output" "kagtune flatness did not run" "no tclsh: the message names the tool" ;;
esac

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
