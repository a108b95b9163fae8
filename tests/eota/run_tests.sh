#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - cases for checks/monotone.py
# ------------------------------------------------------------------------------

# Each case folder holds log.txt (absent for a missing file) and expect: the
# exit code, then lines that must appear in the output. A line "last TEXT"
# must equal the last line printed, "absent TEXT" must not appear.

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases/eota"
python=${PYTHON:-python3}
passed=0
failed=0

[ -f "$root/checks/monotone.py" ] || { echo "no checks/monotone.py"; exit 1; }
ls "$cases"/*/expect > /dev/null 2>&1 || { echo "no cases in $cases"; exit 1; }

for folder in "$cases"/*/; do
    name=$(basename "$folder")
    output=$(cd "$folder" && SIGNOFF_DIR= "$python" "$root/checks/monotone.py" --points 11 log.txt 2>&1)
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

# run.log from the run folder
check() {
    if [ "$1" = "$2" ]; then
        passed=$((passed + 1))
        echo "ok    $3"
    else
        failed=$((failed + 1))
        echo "FAIL  $3: exit $1, wanted $2"
    fi
}
run_folder=$(mktemp -d "${TMPDIR:-/tmp}/monotone.XXXXXX") || { echo "no scratch folder"; exit 1; }
trap 'rm -rf "$run_folder"' EXIT
cp "$cases/falling/log.txt" "$run_folder/run.log"
SIGNOFF_DIR="$run_folder" "$python" "$root/checks/monotone.py" > /dev/null 2>&1
check $? 0 "run.log from SIGNOFF_DIR"
SIGNOFF_DIR= "$python" "$root/checks/monotone.py" > /dev/null 2>&1
check $? 2 "no log and no SIGNOFF_DIR"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
