#!/bin/sh
# ==============================================================
# crossings_bias.sh -- kag_bias wake bench at the crossings
# ==============================================================
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
kit=$PDK_ROOT/sky130A/libs.tech/combined/continuous
bench=$root/benches/bias_tran.spice
out=$root/build/crossings_bias
workers=4
mkdir -p "$out"

# process, temp, vdd, res and cap corner
crossings="ss,-40,1.52,high ff,125,1.52,low ff,-40,1.68,low ss,125,1.68,high ss,-40,1.52,low ff,125,1.52,high sf,-40,1.52,high fs,125,1.52,low tt,27,1.6,nom"

# --------------------------------------------------------------
# Decks
# --------------------------------------------------------------

for crossing in $crossings; do
    IFS=, read -r process temp vdd passives <<EOF2
$crossing
EOF2
    folder=$out/${process}_${temp}_${vdd}_${passives}
    rm -rf "$folder"
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
    {
        head -n 1 "$bench"
        echo ".param vdd = $vdd"
        echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
        echo ".include $kit/parameters_fet_$process.spice"
        echo ".include $kit/parameters_res_$passives.spice"
        echo ".include $kit/parameters_cap_$passives.spice"
        for models in global fet resistors capacitors diodes; do
            echo ".include $kit/models_$models.spice"
        done
        echo ".include $kit/../rescap/sky130_fd_pr__model__res.model.spice"
        echo ".temp $temp"
        cat "$root/netlist/kag_bias.spice"
        tail -n +2 "$bench"
    } > "$folder/deck.spice"
done

# --------------------------------------------------------------
# Runs, four side by side
# --------------------------------------------------------------

running=0
for crossing in $crossings; do
    IFS=, read -r process temp vdd passives <<EOF2
$crossing
EOF2
    folder=$out/${process}_${temp}_${vdd}_${passives}
    (cd "$folder" && { ngspice -b deck.spice > run.log 2>&1 && echo 0 || echo $?; } > ngspice.status) &
    running=$((running + 1))
    if [ "$running" -ge "$workers" ]; then
        wait
        running=0
    fi
done
wait

# --------------------------------------------------------------
# Figures
# --------------------------------------------------------------

# The checks run one at a time, each predicting the wake with the
# crossing's own passives.
for crossing in $crossings; do
    IFS=, read -r process temp vdd passives <<EOF2
$crossing
EOF2
    name=${process}_${temp}_${vdd}_${passives}
    folder=$out/$name
    echo "$name ngspice_exit $(cat "$folder/ngspice.status")"
    sed -n 's/^\([a-z0-9_]*\) = \([^ ]*\)$/\1 \2/p' "$folder/run.log" | sed "s/^/$name /"

    status=0
    (cd "$root" && SIGNOFF_DIR= SIGNOFF_PROCESS=$process SIGNOFF_TEMP=$temp SIGNOFF_VDD=$vdd \
        python3 checks/bias_tran.py --passives "$passives" "$folder" > "$folder/check.out" 2> "$folder/check.err") || status=$?
    echo "$name check_exit $status"
    sed -n "s/^\([a-z0-9_]*\) = \([^ ]*\)$/$name \1 \2/p" "$folder/check.out"
    sed "s/^/$name says /" "$folder/check.err"
done | tee "$out/figures.txt"
