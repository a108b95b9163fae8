#!/bin/sh
# ------------------------------------------------------------------------------
# ddcc_thd.sh - THD of the ddcc_thd outputs and their sum at OUT
# ------------------------------------------------------------------------------

# usage: sh checks/ddcc_thd.sh [FOLDER]
# Reads the three waveforms that benches/ddcc_thd.spice writes in FOLDER
# (default $SIGNOFF_DIR), prints each THD, and the in-phase sum of the shares
# referred to OUT at each window end. DDCC2's harmonics reach OUT whole
# against half its swing (x2). The EOTA enters at its budget, -36 dB at X,
# referred by X's swing over OUT's (1 at the low end, 1.88 at the high end),
# since its own bench is another deck.

root=$(cd "$(dirname "$0")/.." && pwd)
tool="$root/tool/kagtune"
folder=${1:-${SIGNOFF_DIR:-}}

fail() {
    echo "ddcc_thd: $*" >&2
    exit 2
}

[ -n "$folder" ] || fail "no folder given and SIGNOFF_DIR is not set"
[ -d "$folder" ] || fail "no folder $folder"
command -v tclsh > /dev/null || fail "tclsh not found"

# thd NAME: the share's THD in dB, or nothing with the refusal on stderr
thd() {
    output=$(tclsh "$tool" thd "$folder/thd_$1.txt" --freq 50e6 --periods 8 --points 64 2>&1)
    status=$?
    value=$(printf '%s\n' "$output" | sed -n 's/^thd_db = //p')
    if [ $status -ne 0 ] || [ -z "$value" ]; then
        echo "ddcc_thd: thd_$1 not measured: $output" >&2
        return 0
    fi
    printf '%s\n' "$value"
}

# total SHARE...: in-phase sum in dB
total() {
    arguments=""
    for share in "$@"; do
        arguments="$arguments --share $share"
    done
    output=$(tclsh "$tool" thd_sum $arguments 2>&1) || fail "thd_sum: $output"
    value=$(printf '%s\n' "$output" | sed -n 's/^thd_sum_db = //p')
    [ -n "$value" ] || fail "thd_sum: no thd_sum_db line in: $output"
    printf '%s\n' "$value"
}

# A refused record (dead, clipped, not coherent, missing) prints no figure,
# so its rows fail as not measured; the others still print.
ddcc2=$(thd ddcc2)
ddcc1_lo=$(thd ddcc1_lo)
ddcc1_hi=$(thd ddcc1_hi)
[ -n "$ddcc2$ddcc1_lo$ddcc1_hi" ] || fail "no record measured in $folder"

[ -z "$ddcc2" ] || echo "thd_ddcc2_db = $ddcc2"
[ -z "$ddcc1_lo" ] || echo "thd_ddcc1_lo_db = $ddcc1_lo"
[ -z "$ddcc1_hi" ] || echo "thd_ddcc1_hi_db = $ddcc1_hi"
if [ -n "$ddcc2" ] && [ -n "$ddcc1_lo" ]; then
    out_lo=$(total "$ddcc2@2" "$ddcc1_lo" "-36@1") || exit 2
    echo "thd_out_lo_db = $out_lo"
fi
if [ -n "$ddcc2" ] && [ -n "$ddcc1_hi" ]; then
    out_hi=$(total "$ddcc2@2" "$ddcc1_hi" "-36@1.88") || exit 2
    echo "thd_out_hi_db = $out_hi"
fi
