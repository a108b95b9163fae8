#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - cases for checks/predict_extracted
# ------------------------------------------------------------------------------

# Each case folder holds extracted.spice and devices.txt (either absent for a
# missing file), schematic.spice where the shared one does not fit, and
# expect, read by tests/lib/cases.sh. The output checked is followed by
# "== op.txt" and the file when one was written.

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases/predict_extracted"
python=${PYTHON:-python3}
work=$root/build/tests/predict_extracted

[ -f "$root/checks/predict_extracted.py" ] || { echo "no checks/predict_extracted.py"; exit 1; }
ls "$cases"/*/expect > /dev/null 2>&1 || { echo "no cases in $cases"; exit 1; }
. "$root/tests/lib/cases.sh"
rm -rf "$work"
mkdir -p "$work"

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
