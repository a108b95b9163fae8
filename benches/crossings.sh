#!/bin/sh
# ==============================================================
# crossings.sh -- kag_eota tuning curve at the crossings
# ==============================================================
# Outside CI. Prints R and its angle at 50 MHz and R at 1 MHz for
# each VC point of the window at each crossing of the plan.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
kit=$PDK_ROOT/sky130A/libs.tech/combined/continuous
out=$root/build/crossings
mkdir -p "$out"

# process, temp, vdd, res and cap corner
crossings="ss,-40,1.52,high ff,125,1.52,low ff,-40,1.68,low ss,125,1.68,high ss,-40,1.52,low ff,125,1.52,high sf,-40,1.52,high fs,125,1.52,low tt,27,1.6,nom"

for crossing in $crossings; do
    IFS=, read -r process temp vdd passives <<EOF2
$crossing
EOF2
    name=${process}_${temp}_${vdd}_${passives}
    deck=$out/$name.sp
    {
        echo "* kag_eota at $name"
        echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
        echo ".include $kit/parameters_fet_$process.spice"
        echo ".include $kit/parameters_res_$passives.spice"
        echo ".include $kit/parameters_cap_$passives.spice"
        for models in global fet resistors capacitors diodes; do
            echo ".include $kit/models_$models.spice"
        done
        echo ".include $kit/../rescap/sky130_fd_pr__model__res.model.spice"
        grep -v '^\.include' "$root/netlist/kag_eota.spice"
        grep -q '^\.subckt kag_ota' "$root/netlist/kag_eota.spice" || cat "$root/netlist/kag_ota.spice"
        cat <<EOF3
XDUT VDD 0 X XR VC PD kag_eota
VDD VDD 0 $vdd
VPD PD 0 0
VC VC 0 0.6
VX DRIVE 0 dc 0 ac 1
CX DRIVE X 1
.control
set num_threads=1
set temp=$temp
foreach vc 0.600 0.630 0.660 0.690 0.720 0.750 0.780 0.810 0.840 0.870 0.900
  alter vc dc=\$vc
  op
  let idd = -i(vdd)*1e6
  set current = "$&idd"
  ac lin 1 50meg 50meg
  let z = -1/i(vx)
  let r = mag(z)
  let phi = 180/pi*cph(z)
  set magnitude = "$&r"
  set angle = "$&phi"
  ac lin 1 1meg 1meg
  let z1 = -1/i(vx)
  let r1 = mag(z1)
  echo "point \$vc \$magnitude \$angle \$&r1 \$current"
  destroy all
end
.endc
.end
EOF3
    } > "$deck"
    ngspice -b "$deck" 2> "$out/$name.log" | awk -v name="$name" '$1 == "point" {print name, $2, $3, $4, $5, $6}'
done
