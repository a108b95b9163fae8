#!/bin/sh
# ------------------------------------------------------------------------------
# run_tests.sh - ddcc_ac bench on stand-ins with hand figures
# ------------------------------------------------------------------------------

# Each stand-in in tests/cases/ddcc_ac replaces kag_ddcc in the committed
# bench; the figures are compared with the hand figures in its header.

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases/ddcc_ac"
bench="$root/benches/ddcc_ac.spice"
passed=0
failed=0

command -v ngspice > /dev/null || { echo "no ngspice"; exit 1; }
[ -f "$bench" ] || { echo "no $bench"; exit 1; }

run() {
    folder=$(mktemp -d)
    { head -n 1 "$bench"; echo ".param vdd = 1.6"; echo ".include $cases/$1.spice"
      tail -n +2 "$bench"; } > "$folder/deck.spice"
    (cd "$folder" && ngspice -b deck.spice 2>&1)
    rm -rf "$folder"
}

# expect CASE FIGURE VALUE TOLERANCE
expect() {
    got=$(printf '%s\n' "$output" | sed -n "s/^$2 = //p")
    if [ -n "$got" ] && awk -v g="$got" -v w="$3" -v t="$4" \
        'BEGIN { d = g - w; if (d < 0) d = -d; exit !(d <= t) }'; then
        passed=$((passed + 1))
        echo "ok    $1 $2 = $got"
    else
        failed=$((failed + 1))
        echo "FAIL  $1 $2 = '$got', wanted $3 +- $4"
    fi
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# one pole at 500 MHz: atan(0.1) and 1/sqrt(1.01)
output=$(run lag_pole)
expect lag_pole theta_deg 5.7106 0.001
expect lag_pole lag_ddcc1_deg 5.7106 0.001
expect lag_pole gain_err_ddcc2_pct -0.4963 0.0005
expect lag_pole gain_err_v2_pct 0 0.0005

# the X path 1% high, the others exact
output=$(run gain_high)
expect gain_high gain_err_v2_pct 1.0 0.0005
expect gain_high gain_err_v2_1mhz_pct 1.0 0.0005
expect gain_high gain_err_v3_pct 0 0.0005
expect gain_high gain_err_ddcc2_pct 0 0.0005
expect gain_high theta_deg 0 0.0005

# a railed output: the refusal and no figure
output=$(run dead)
if printf '%s\n' "$output" | grep -q "output does not follow the inputs" \
    && ! printf '%s\n' "$output" | grep -q "^[a-z0-9_]* = "; then
    passed=$((passed + 1))
    echo "ok    dead: refused, no figure"
else
    failed=$((failed + 1))
    echo "FAIL  dead: figures printed or no refusal"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
