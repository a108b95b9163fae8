#!/bin/sh
# ==============================================================
# r_sweep.sh -- kag_eota R at 1 MHz along VC
# ==============================================================
# Usage: sh checks/r_sweep.sh NETLIST PROCESS TEMP VDD RUN VC...
# Prints "r@vc=VC = OHMS" for every VC point, in the form checks/predict
# reads. NETLIST holds .subckt kag_eota; RUN is the folder for the deck.
set -eu
fail() {
    echo "r_sweep: $1" >&2
    exit 2
}
[ $# -ge 6 ] || fail "usage: sh checks/r_sweep.sh NETLIST PROCESS TEMP VDD RUN VC..."
netlist=$1 process=$2 temp=$3 vdd=$4 run=$5
shift 5
[ -f "$netlist" ] || fail "$netlist is missing"
grep -q '^\.subckt kag_eota ' "$netlist" || fail "$netlist holds no .subckt kag_eota"
mkdir -p "$run"
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

{
    echo "* kag_eota R against VC"
    echo ".lib $lib $process"
    grep -v '^\.include' "$netlist"
    echo "XDUT VDD 0 X XR VC PD kag_eota"
    echo "VDD VDD 0 $vdd"
    echo "VPD PD 0 0"
    echo "VC VC 0 $1"
    echo "VX DRIVE 0 dc 0 ac 1"
    echo "CX DRIVE X 1"
    echo ".control"
    echo "set num_threads=1"
    echo "set temp=$temp"
    echo "foreach vc $*"
    echo "  alter vc dc=\$vc"
    echo "  ac lin 1 1meg 1meg"
    echo "  let r = mag(-1/i(vx))"
    echo "  echo \"r@vc=\$vc = \$&r\""
    echo "  destroy all"
    echo "end"
    echo ".endc"
    echo ".end"
} > "$run/r.spice"
(cd "$run" && ngspice -b r.spice 2> r.log > r.out) || fail "ngspice failed, see $run/r.log"
[ "$(grep -c '^r@vc=' "$run/r.out")" -eq $# ] || fail "R was not printed at $# VC points, see $run/r.out"
grep '^r@vc=' "$run/r.out"
