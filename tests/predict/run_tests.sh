#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - cases for checks/predict
# ------------------------------------------------------------------------------

# Each case folder holds predicted.tsv, op.txt (absent for a missing file) and
# expect: the exit code, then lines that must appear in the output. A line
# "last TEXT" must equal the last line printed, "absent TEXT" must not appear.

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases/predict"
passed=0
failed=0

for folder in "$cases"/*/; do
    name=$(basename "$folder")
    output=$("$root/checks/predict" "${folder}predicted.tsv" "${folder}op.txt" 2>&1)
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

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
