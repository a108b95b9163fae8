#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - cases for checks/predict_extracted
# ------------------------------------------------------------------------------

# Each case folder holds extracted.spice and devices.txt (either absent for a
# missing file), schematic.spice where the shared one does not fit, and
# expect: the exit code, then lines that must appear in the output, which is
# followed by "== op.txt" and the file when one was written. A line
# "absent TEXT" must not appear.

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases/predict_extracted"
python=${PYTHON:-python3}
work=$root/build/tests/predict_extracted
passed=0
failed=0

[ -f "$root/checks/predict_extracted.py" ] || { echo "no checks/predict_extracted.py"; exit 1; }
ls "$cases"/*/expect > /dev/null 2>&1 || { echo "no cases in $cases"; exit 1; }
rm -rf "$work"
mkdir -p "$work"

verdict() {
    name=$1
    folder=$2
    code=$3
    output=$4
    problems=""

    expected=$(head -n 1 "${folder}expect")
    [ "$code" = "$expected" ] || problems="$problems exit $code, wanted $expected;"

    while IFS= read -r line; do
        case "$line" in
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
}

# mapping cases
for folder in "$cases"/*/; do
    name=$(basename "$folder")
    case "$name" in driver_*) continue ;; esac
    schematic="${folder}schematic.spice"
    [ -f "$schematic" ] || schematic="$cases/schematic.spice"
    out="$work/$name.op.txt"
    output=$("$python" "$root/checks/predict_extracted.py" --schematic "$schematic" \
        --extracted "${folder}extracted.spice" --op "${folder}devices.txt" --cell cell \
        --prefix xdut --rails VDD,VSS --out "$out" 2>&1)
    code=$?
    if [ -f "$out" ]; then
        output=$(printf '%s\n== op.txt\n%s' "$output" "$(cat "$out")")
    fi
    verdict "$name" "$folder" "$code" "$output"
done

# driver cases, refused before any simulation
for folder in "$cases"/driver_*/; do
    [ -d "$folder" ] || continue
    name=$(basename "$folder")
    output=$(sh "$root/checks/predict_extracted.sh" "${folder}extracted.spice" 2>&1)
    code=$?
    verdict "$name" "$folder" "$code" "$output"
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
