#!/bin/sh
# ------------------------------------------------------------------------------
# eota_share.test.sh - cases for checks/eota_share.py
# ------------------------------------------------------------------------------

# Each case folder holds log.txt (absent for a missing file) and expect, read
# by tests/lib/cases.sh.

root=$(cd "$(dirname "$0")/.." && pwd)
cases="$root/tests/cases/flatness/share"
python=${PYTHON:-python3}
script="$root/checks/eota_share.py"

[ -f "$script" ] || { echo "no checks/eota_share.py"; exit 1; }
ls "$cases"/*/expect > /dev/null 2>&1 || { echo "no cases in $cases"; exit 1; }
. "$root/tests/lib/cases.sh"

# ------------------------------------------------------------------------------
# Case folders
# ------------------------------------------------------------------------------

run_cases "$cases" env SIGNOFF_DIR= "$python" "$script" --points 11 log.txt

# ------------------------------------------------------------------------------
# Closed form for a constant angle
# ------------------------------------------------------------------------------

# With theta = 0 and Cx = 0, |H|^2 = (1 + g s) / (1 - g s), g = 2x / (1 + x^2),
# s = sin(phi). g peaks at x = 1, inside the window, so the deviation is the
# gain there less the gain at the end with the smaller g.
hand=$(awk '
    /^r_ohm_/ { x = 2 * 3.141592653589793 * 50e6 * 1e-12 * $3
                if (lo == "" || x < lo) lo = x
                if (hi == "" || x > hi) hi = x }
    END {
        s = sin(-2 * 3.141592653589793 / 180)
        g_lo = 2 * lo / (1 + lo * lo); g_hi = 2 * hi / (1 + hi * hi)
        g_end = g_lo < g_hi ? g_lo : g_hi
        peak = 10 * log((1 + s) / (1 - s)) / log(10)
        end = 10 * log((1 + g_end * s) / (1 - g_end * s)) / log(10)
        printf "%.4f\n", end - peak
    }' "$cases/capacitive_2deg/log.txt")
figure=$(cd "$cases/capacitive_2deg" && SIGNOFF_DIR= "$python" "$script" log.txt 2>&1 | sed -n 's/^eota_share_db = //p')
check "$figure" "$hand" "constant -2 deg against the closed form ($hand dB)"

# ------------------------------------------------------------------------------
# Angle file in the run folder
# ------------------------------------------------------------------------------

run_folder=$(mktemp -d "${TMPDIR:-/tmp}/eota_share.XXXXXX") || { echo "no scratch folder"; exit 1; }
trap 'rm -rf "$run_folder"' EXIT

cp "$cases/sign_change/log.txt" "$run_folder/run.log"
output=$(SIGNOFF_DIR="$run_folder" "$python" "$script" --points 11 2>&1)
check "$?" 0 "run.log from SIGNOFF_DIR"
angles="$run_folder/eota_share_phi.txt"

# Points paired here from the log, then sorted by x, against the file.
awk '
    /^r_ohm_/     { split($1, name, "_"); r[name[3]] = $3 }
    /^phi_r_deg_/ { split($1, name, "_"); phi[name[4]] = $3 }
    END { for (i in r) printf "%.12e %.12e\n", 2 * 3.141592653589793 * 50e6 * 1e-12 * r[i], phi[i] }
' "$run_folder/run.log" | sort -g > "$run_folder/paired.txt"
grep -v '^#' "$angles" | awk '{ printf "%.12e %.12e\n", $1, $2 }' > "$run_folder/written.txt"
if cmp -s "$run_folder/paired.txt" "$run_folder/written.txt"; then
    check same same "angle file pairs each x with its own angle, sorted by x"
else
    check differs same "angle file pairs each x with its own angle, sorted by x"
    diff "$run_folder/paired.txt" "$run_folder/written.txt" | sed 's/^/      /'
fi
check "$(grep -vc '^#' "$angles")" 11 "angle file holds 11 points"
check "$(grep -v '^#' "$angles" | head -n 1 | awk '{ print $2 }')" -2.0 "angle at the least x is the last VC point's"

# The figure equals the tool's on the same file and window.
x_lo=$(grep -v '^#' "$angles" | head -n 1 | awk '{ print $1 }')
x_hi=$(grep -v '^#' "$angles" | tail -n 1 | awk '{ print $1 }')
direct=$(tclsh "$root/tool/kagtune" flatness --theta 0 --cx 0 --phi "$angles" --x "$x_lo" "$x_hi" --digits 4 \
    | sed 's/^gain_dev_db/eota_share_db/')
check "$output" "$direct" "figure equals kagtune flatness on the angle file"

# ------------------------------------------------------------------------------
# No log, no tool
# ------------------------------------------------------------------------------

post_failures "$python" "$script" "$cases/capacitive_2deg"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
