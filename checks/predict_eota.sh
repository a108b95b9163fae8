#!/bin/sh
# ==============================================================
# predict_eota.sh -- kag_eota operating point against the tool
# ==============================================================
# Usage: sh checks/predict_eota.sh [PROCESS TEMP VDD]
# Runs the sizing's prediction against ngspice on netlist/kag_eota.spice:
# device gm and ID at VC_hi, and R at 1 MHz at each VC point. Without
# arguments the point is tt, 27 C, 1.6 V; passives are nominal.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
case $# in
    0) process=tt temp=27 vdd=1.6
       predicted=$root/build/sizing/kag_eota.predicted.tsv ;;
    3) process=$1 temp=$2 vdd=$3
       predicted=$root/build/sizing/kag_eota.predicted.${1}_${2}_${3}_nom.tsv ;;
    *) echo "usage: sh checks/predict_eota.sh [PROCESS TEMP VDD]"; exit 2 ;;
esac
run=$root/build/predict/${process}_${temp}_${vdd}
netlist=$root/netlist/kag_eota.spice
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$predicted" ] || { echo "predict_eota: $predicted is missing; run tclsh sizing/kag_eota.tcl"; exit 2; }

fail() {
    echo "predict_eota: $1"
    exit 2
}

# VC points of the sizing's prediction, VC_hi last
vc_points=$(sed -n 's/^R@VC=\([0-9.]*\)\tr\t.*/\1/p' "$predicted" | tr '\n' ' ')
vc_hi=$(printf '%s\n' $vc_points | tail -n 1)
[ "$(printf '%s\n' $vc_points | wc -l)" -eq 11 ] || fail "$predicted does not hold R at 11 VC points"
[ -f "$netlist" ] || { echo "predict_eota: $netlist is missing"; exit 2; }
rm -rf "$run"
mkdir -p "$run"

# operating point at VC_hi
{
    echo "* kag_eota operating point"
    echo ".lib $lib $process"
    echo ".temp $temp"
    grep -v '^\.include' "$netlist"
    echo "XDUT VDD 0 X XR VC PD kag_eota"
    echo "VDD VDD 0 $vdd"
    echo "VPD PD 0 0"
    echo "VC VC 0 $vc_hi"
    echo ".end"
} > "$run/op.spice"
tclsh "$root/tool/kagtune" opdump --deck "$run/op.spice" --out "$run/op.txt" --run "$run/opdump" --quantities id,gm,gmbs

# R at each VC point, 1 MHz
sh "$root/checks/r_sweep.sh" "$netlist" $process $temp $vdd "$run/sweep" $vc_points >> "$run/op.txt" || \
    fail "the R sweep failed"

python3 "$root/checks/predict" "$predicted" "$run/op.txt"
