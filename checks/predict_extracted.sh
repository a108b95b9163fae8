#!/bin/sh
# ==============================================================
# predict_extracted.sh -- extracted kag_eota against the tool
# ==============================================================
# Usage: sh checks/predict_extracted.sh [EXTRACTED.spice]
# Without an argument the netlist comes from signoff extract, which needs
# the layouts built (make layouts).
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
python=${PYTHON:-python3}
predicted=$root/build/sizing/kag_eota.predicted.tsv
schematic=$root/netlist/kag_eota.spice
run=$root/build/predict_extracted
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

fail() {
    echo "predict_extracted: $1"
    exit 2
}

[ $# -le 1 ] || fail "usage: sh checks/predict_extracted.sh [EXTRACTED.spice]"
if [ $# -eq 1 ]; then
    case "$1" in
        /*) extracted=$1 ;;
        *) extracted=$(pwd)/$1 ;;
    esac
    [ -f "$extracted" ] || fail "$extracted is missing"
    grep -q '^\.subckt kag_eota ' "$extracted" || fail "$extracted holds no .subckt kag_eota"
fi
[ -f "$predicted" ] || fail "$predicted is missing; run tclsh sizing/kag_eota.tcl"

# VC points of the sizing's prediction, VC_hi last
vc_points=$(sed -n 's/^R@VC=\([0-9.]*\)\tr\t.*/\1/p' "$predicted" | tr '\n' ' ')
vc_hi=$(printf '%s\n' $vc_points | tail -n 1)
[ "$(printf '%s\n' $vc_points | wc -l)" -eq 11 ] || fail "$predicted does not hold R at 11 VC points"
[ -f "$schematic" ] || fail "$schematic is missing"
if [ $# -eq 0 ]; then
    extracted=$root/build/extracted/kag_eota.spice
    rm -f "$extracted"
    (cd "$root" && signoff extract signoff/kagtune.toml kag_eota) || fail "signoff extract failed"
fi
[ -f "$extracted" ] || fail "$extracted is missing"
grep -q '^\.subckt kag_eota ' "$extracted" || fail "$extracted holds no .subckt kag_eota"
rm -rf "$run"
mkdir -p "$run"

# operating point at VC_hi
{
    echo "* extracted kag_eota operating point"
    echo ".lib $lib tt"
    echo ".temp 27"
    grep -v '^\.include' "$extracted"
    echo "XDUT VDD 0 X XR VC PD kag_eota"
    echo "VDD VDD 0 1.6"
    echo "VPD PD 0 0"
    echo "VC VC 0 $vc_hi"
    echo ".end"
} > "$run/op.spice"
tclsh "$root/tool/kagtune" opdump --deck "$run/op.spice" --out "$run/devices.txt" \
    --run "$run/opdump" --quantities id,gm,gmbs || fail "opdump of the extracted netlist failed"

# schematic names
"$python" "$root/checks/predict_extracted.py" --schematic "$schematic" --extracted "$extracted" \
    --op "$run/devices.txt" --cell kag_eota --prefix xdut --rails VDD,VSS \
    --out "$run/op.txt" --map "$run/map.txt" || exit 2

# R at each VC point, 1 MHz
sh "$root/checks/r_sweep.sh" "$extracted" tt 27 1.6 "$run/sweep" $vc_points >> "$run/op.txt" || \
    fail "the R sweep failed"

"$python" "$root/checks/predict" "$predicted" "$run/op.txt"
