#!/usr/bin/env tclsh
# ==============================================================
# kag_eota.tcl -- sizes, bias plan, prediction and margins of kag_eota
# ==============================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool lib]
package require kagtune
source [file join $root sizing kag_eota_headroom.tcl]

set options [dict create --out [file join $root build sizing] --schematics 1 --margins 1]
if {[catch {::kagtune::options kag_eota.tcl $argv $options} result]} {
    puts stderr $result
    exit 2
}
lassign $result options positional
if {[llength $positional] > 0} {
    puts stderr "kag_eota.tcl: unexpected argument \"[lindex $positional 0]\""
    exit 2
}
set out [dict get $options --out]
file mkdir $out

# --------------------------------------------------------------
# Window
# --------------------------------------------------------------

# The typical span is wider than the 60 degree row so that the window
# still holds it where R shifts with the corner.
set span      80
set vc_lo     0.60
set vc_hi     0.90
set vc_points 11
set vdd       1.6
set swing     0.216
lassign [::kagtune::arctan_r $span] r_lo_target r_hi_target

# --------------------------------------------------------------
# Sizes
# --------------------------------------------------------------

# The input pair is drawn as common-centroid units of 2 um, so its finger
# count here is the layout's. The tails are drawn as two 2 um units too,
# but stay one 4 um finger: the kit's bin for a 2 um finger at nf = 2 and
# L = 1 um has a negative Pclm, which stops ngspice.
set ota_sizes {
    M1  {W 8  L 0.5  nf 4}
    M2  {W 8  L 0.5  nf 4}
    M3  {W 8  L 0.5  nf 2}
    M4  {W 8  L 0.5  nf 2}
    M5  {W 16 L 0.35 nf 4}
    M6  {W 16 L 0.35 nf 4}
    M7  {W 16 L 0.35 nf 4}
    M8  {W 16 L 0.35 nf 4}
    M9  {W 4  L 1    nf 1}
    M10 {W 4  L 1    nf 1}
    M11 {W 16 L 0.15 nf 4}
    RD  {L 3}
}
set eota_sizes {
    RA   {L 10}
    RB   {L 18.6}
    MRS  {W 20 L 0.15 nf 4}
    R1   {L 17}
    R2   {L 11.8}
    R3   {L 30}
    R4   {L 27.25}
    R5   {L 27.25}
    R6   {L 27.25}
    R7   {L 27.25}
    MBS  {W 2  L 0.15 nf 1}
    MPCB {W 3  L 0.35 nf 1}
    MNCB {W 4  L 1    nf 1}
    MNCS {W 2  L 0.15 nf 1}
    MV   {W 2  L 1    nf 1}
    RS   {L 16}
    MVS  {W 4  L 0.15 nf 1}
    MPV  {W 4  L 1    nf 1}
    MPO  {W 4  L 1    nf 1}
    MNB  {W 2  L 1    nf 1}
    MNBS {W 4  L 0.15 nf 1}
    MIP  {W 1  L 0.35 nf 1}
    MIN  {W 1  L 0.15 nf 1}
    MCXR {W 20 L 6    nf 4}
    MCX  {W 6  L 2    nf 1}
}

proc size {sizes name key} {
    return [dict get [dict get $sizes $name] $key]
}

# sizes into the schematics
proc write_sizes {file sizes} {
    dict for {name values} $sizes {
        ::kagtune::xschem_set $file $name $values
    }
}
if {[dict get $options --schematics]} {
    write_sizes [file join $root xschem kag_ota.sch] $ota_sizes
    set eota_sch [file join $root xschem kag_eota.sch]
    if {[file exists $eota_sch]} {
        write_sizes $eota_sch $eota_sizes
    } else {
        puts "note: $eota_sch is not drawn yet; its sizes stay in netlist/kag_eota.spice"
    }
}

# --------------------------------------------------------------
# Resistors
# --------------------------------------------------------------

# The kit's poly resistors carry head and width corrections, so their
# values come from one ngspice run rather than a sheet figure.
proc run_ngspice {folder deck} {
    file mkdir $folder
    set path [file join $folder deck.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [file join $folder ngspice.log]
    if {[catch {exec ngspice -b $path 2> $log} text]} {
        error "ngspice failed on $path (log $log): $text"
    }
    return $text
}

set lib [file join [::kagtune::pdk_root] sky130A libs.tech combined sky130.lib.spice]
set kit_models [file join [::kagtune::pdk_root] sky130A libs.tech combined continuous]
set resistors {RA RB R1 R2 R3 R4 RS RD}
set cache [dict create]

# resistor values and the MIM's capacitance against nominal, at one
# passive corner and temperature
proc passive_values {passives temp} {
    global cache kit_models resistors ota_sizes eota_sizes out
    if {[dict exists $cache $passives,$temp]} {
        return [dict get $cache $passives,$temp]
    }
    set deck "* passive values, $passives, $temp C\n"
    append deck ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach file [list parameters_fet_tt parameters_res_$passives parameters_cap_$passives \
            models_global models_resistors models_capacitors] {
        append deck ".include [file join $kit_models $file.spice]\n"
    }
    append deck ".include [file join $kit_models .. rescap sky130_fd_pr__model__res.model.spice]\n"
    append deck ".temp $temp\nVt T 0 1\nXC C 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1\nVC C 0 dc 0 ac 1\n"
    set control ".control\nset num_threads=1\nop\n"
    foreach name $resistors {
        set length [expr {$name eq "RD" ? [size $ota_sizes RD L] : [size $eota_sizes $name L]}]
        append deck "X$name T N$name 0 sky130_fd_pr__res_high_po_0p69 L=$length mult=1\nV$name N$name 0 0\n"
        append control "let r = 1/i(v$name)\necho \"res $name \$&r\"\n"
    }
    append control "ac lin 1 1meg 1meg\nlet c = mag(i(vc))/(2*pi*1e6)\necho \"cap \$&c\"\n"
    append deck "$control.endc\n.end\n"
    set text [run_ngspice [file join $out passives $passives$temp] $deck]
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^res (\S+) (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        } elseif {[regexp {^cap (\S+)$} $line -> value] && [string is double -strict $value]} {
            dict set values cap $value
        }
    }
    foreach name [concat $resistors cap] {
        if {![dict exists $values $name]} {
            error "$name: no value at $passives, $temp C in [file join $out passives $passives$temp deck.sp]"
        }
    }
    dict set cache $passives,$temp $values
    return $values
}

# --------------------------------------------------------------
# Bias chain from the tables
# --------------------------------------------------------------

set nfet   nfet_01v8_lvt
set pfet   pfet_01v8_lvt

# one operating point of process, temperature, supply and passives
proc model_setup {process temperature supply passives} {
    global corner temp vdd ohms rconv rd rs xr vcn1 vcn2 i_string i_divider
    set corner $process
    set temp $temperature
    set vdd $supply
    set ohms [passive_values $passives $temperature]
    set rconv [expr {1.0 / (1.0 / [dict get $ohms RA] + 1.0 / [dict get $ohms RB])}]
    set rd [dict get $ohms RD]
    set rs [dict get $ohms RS]
    set total [expr {[dict get $ohms R1] + [dict get $ohms R2] + [dict get $ohms R3] + 4 * [dict get $ohms R4]}]
    set xr   [expr {$vdd * 4 * [dict get $ohms R4] / $total}]
    set vcn1 [expr {$vdd * (1 - [dict get $ohms R1] / $total)}]
    set vcn2 [expr {$vdd * (1 - ([dict get $ohms R1] + [dict get $ohms R2]) / $total)}]
    set i_string [expr {$vdd / $total}]
    set i_divider [expr {$vdd / ([dict get $ohms RA] + [dict get $ohms RB])}]
}

proc clamp {value low high} {
    return [expr {min($high, max($low, $value))}]
}

# VGS of a device carrying current (pfet in magnitudes)
# The tables are read at the device's finger width, W/nf.
proc vgs_for {device l w nf current vds vsb} {
    global corner temp
    return [::kagtune::lookup $device $corner $temp vgs -l $l -w [expr {double($w) / $nf}] \
        -vds [clamp $vds 0.05 1.8] -vsb [clamp $vsb 0 0.6] -id_w [expr {$current / $w}]]
}
proc gm_for {device l w nf current vds vsb} {
    global corner temp
    set gmid [::kagtune::lookup $device $corner $temp gm_id -l $l -w [expr {double($w) / $nf}] \
        -vds [clamp $vds 0.05 1.8] -vsb [clamp $vsb 0 0.6] -id_w [expr {$current / $w}]]
    return [expr {$gmid * $current}]
}
proc id_at {device l w nf vgs vds vsb} {
    global corner temp
    return [expr {$w * [::kagtune::lookup $device $corner $temp ID_W -l $l -w [expr {double($w) / $nf}] \
        -vds [clamp $vds 0.05 1.8] -vsb [clamp $vsb 0 0.6] -vgs $vgs]}]
}
proc geometry {sizes name} {
    return [list [size $sizes $name L] [size $sizes $name W] [size $sizes $name nf]]
}

# devices of the headroom budget
foreach {sizes model names} [list \
        $ota_sizes  $nfet {M1 M2 M3 M4 M9 M10 M11} \
        $ota_sizes  $pfet {M5 M6 M7 M8} \
        $eota_sizes $nfet {MV MNB MNBS MNCB MNCS MVS MRS} \
        $eota_sizes $pfet {MPV MPO MPCB}] {
    foreach name $names {
        ::headroom::shape $name $model {*}[geometry $sizes $name]
    }
}

# the operating point set by model_setup, as the budget reads it
proc headroom_point {} {
    global corner temp vdd xr vcn1 vcn2 rs rd ohms
    return [dict create corner $corner temp $temp vdd $vdd xr $xr vcn1 $vcn1 vcn2 $vcn2 rs $rs rd $rd \
        ra [dict get $ohms RA] rb [dict get $ohms RB]]
}

# Body transconductance from the VSB axis of the tables: the sources of the
# degenerated pair move with the signal, so gmb adds to the degeneration.
proc gmb_for {device l w nf vgs vds vsb} {
    set step 0.05
    set low [clamp [expr {$vsb - $step}] 0 0.6]
    set high [clamp [expr {$vsb + $step}] 0 0.6]
    set id_low [id_at $device $l $w $nf $vgs $vds $low]
    set id_high [id_at $device $l $w $nf $vgs $vds $high]
    return [expr {($id_low - $id_high) / ($high - $low)}]
}

# reference current of the V-to-I: VC = VGS(MV) + I*RS. The residual
# ID(MV) - I falls as I rises; it is solved to 1e-17 A, far below any
# figure printed.
proc reference_residual {vc current} {
    global eota_sizes rs vdd nfet pfet
    lassign [geometry $eota_sizes MV] l w nf
    set source [expr {$current * $rs}]
    set vsg [vgs_for $pfet {*}[geometry $eota_sizes MPV] $current 0.6 0]
    set drain [expr {$vdd - $vsg}]
    set vgs [expr {$vc - $source}]
    if {$vgs <= 0} {
        return [list [expr {-$current}] $vsg]
    }
    return [list [expr {[id_at $nfet $l $w $nf $vgs [expr {$drain - $source}] $source] - $current}] $vsg]
}
proc reference_current {vc} {
    global rs
    set high [expr {$vc / $rs}]
    lassign [::headroom::secant "reference current at VC = $vc V" [list reference_residual $vc] \
        0.0 $high [expr {$high / 2}] 2.0 1e-17 1e-19] current answer
    return [list $current [lindex $answer 1]]
}

# one OTA from the tail gate voltage: each tail device sees the source
# level of its input device, not the diode's VDS, so its current is read
# at that VDS rather than scaled by the width ratio
proc ota_residual {vgs_tail input_level source} {
    global ota_sizes nfet
    lassign [geometry $ota_sizes M1] l w nf
    set tail [id_at $nfet {*}[geometry $ota_sizes M9] $vgs_tail $source 0]
    set vgs [vgs_for $nfet $l $w $nf $tail 0.3 $source]
    return [list [expr {$input_level - $vgs - $source}] $tail $vgs]
}
proc ota_point {vgs_tail input_level} {
    global ota_sizes rd nfet
    lassign [geometry $ota_sizes M1] l w nf
    lassign [::headroom::secant "input pair source at $input_level V" [list ota_residual $vgs_tail $input_level] \
        0.0 $input_level 0.4 1.3 1e-13 1e-15] source answer
    lassign $answer - tail vgs
    set gm [gm_for $nfet $l $w $nf $tail 0.3 $source]
    set gmb [gmb_for $nfet $l $w $nf $vgs 0.3 $source]
    set big_gm [expr {$gm / (1 + ($gm + $gmb) * $rd / 2.0)}]
    return [dict create vgs $vgs source $source gm $gm gmb $gmb big_gm $big_gm tail $tail]
}

# R and supply current along VC at the operating point set by model_setup
proc model_curve {controls} {
    global eota_sizes nfet xr rconv i_string i_divider
    set curve {}
    foreach vc $controls {
        lassign [reference_current $vc] reference vsg_pv
        set vgs_tail [vgs_for $nfet {*}[geometry $eota_sizes MNB] $reference 0.7 0]
        set ota [ota_point $vgs_tail $xr]
        set tail [dict get $ota tail]
        set big_gm [dict get $ota big_gm]
        set r [expr {1.0 / ($rconv * $big_gm * 4 * $big_gm)}]
        set idd [expr {$i_string + $i_divider + 2 * $reference + 5 * 2 * $tail + $tail}]
        lappend curve [dict create vc $vc reference $reference tail $tail ota $ota r $r idd $idd \
            vsg_pv $vsg_pv vgs_tail $vgs_tail]
    }
    return $curve
}

set controls {}
for {set index 0} {$index < $vc_points} {incr index} {
    lappend controls [format %.3f [expr {$vc_lo + ($vc_hi - $vc_lo) * $index / ($vc_points - 1)}]]
}
model_setup tt 27 $vdd nom
set nominal [dict create vdd $vdd rconv $rconv rd $rd xr $xr vcn1 $vcn1 vcn2 $vcn2]
set points [model_curve $controls]
set r_hi_predicted [dict get [lindex $points 0] r]
set r_lo_predicted [dict get [lindex $points end] r]

# --------------------------------------------------------------
# Prediction for checks/predict
# --------------------------------------------------------------

# Device names follow the flat names of an .op on the cell: xdut.xo1.xm1.
# The model's state is the point last set by model_setup.
proc write_prediction {path label curve} {
    global nfet eota_sizes i_divider i_string
    set handle [open $path w]
    puts $handle "# written by sizing/kag_eota.tcl at $label, VC = [dict get [lindex $curve end] vc] V"
    puts $handle "device\tquantity\tvalue"
    set top [lindex $curve end]
    set tail [dict get $top tail]
    set reference [dict get $top reference]
    set ota [dict get $top ota]
    foreach copy {xo1 xo2 xo3 xo4 xo5} {
        foreach device {xm1 xm2} {
            puts $handle [format "xdut.%s.%s\tid\t%.4e" $copy $device $tail]
            puts $handle [format "xdut.%s.%s\tgm\t%.4e" $copy $device [dict get $ota gm]]
            puts $handle [format "xdut.%s.%s\tgmbs\t%.4e" $copy $device [dict get $ota gmb]]
        }
        foreach device {xm9 xm10} {
            puts $handle [format "xdut.%s.%s\tid\t%.4e" $copy $device $tail]
        }
        puts $handle [format "xdut.%s.xm11\tid\t%.4e" $copy [expr {2 * $tail}]]
    }
    foreach device {xmv xmpv xmpo xmnb} {
        puts $handle [format "xdut.%s\tid\t%.4e" $device $reference]
    }
    puts $handle [format "xdut.xmnb\tgm\t%.4e" [gm_for $nfet {*}[geometry $eota_sizes MNB] $reference 0.6 0]]
    puts $handle [format "xdut.xmncb\tid\t%.4e" $tail]
    puts $handle [format "xdut.xmrs\tid\t%.4e" $i_divider]
    puts $handle [format "xdut.xmbs\tid\t%.4e" $i_string]
    foreach point $curve {
        puts $handle [format "R@VC=%.3f\tr\t%.1f" [dict get $point vc] [dict get $point r]]
    }
    close $handle
}
write_prediction [file join $out kag_eota.predicted.tsv] "tt, 27 C, $vdd V" $points

# The two headroom crossings with nominal passives, which is what a .lib
# corner section of the kit gives the prediction check.
set crossing_predictions {
    {ss -40 1.52 nom}
    {ff 125 1.52 nom}
}
set crossing_curves {}
foreach crossing $crossing_predictions {
    lassign $crossing process temperature supply passives
    model_setup $process $temperature $supply $passives
    set curve [model_curve $controls]
    write_prediction [file join $out kag_eota.predicted.[join $crossing _].tsv] \
        "$process, $temperature C, $supply V, $passives passives" $curve
    lappend crossing_curves $crossing $curve
}

# --------------------------------------------------------------
# Range margin and current over the 45 points
# --------------------------------------------------------------

# Passives follow the transistors as in the specification's corners. The
# range is the tool's R alone in the arctan law; the angle of Z is left out.
set pairing {tt nom ss high ff low sf high fs low}
set omega [expr {2 * acos(-1) * 50e6}]
set nominal_cap [dict get [passive_values nom 27] cap]
set range_rows {}
set swings [list -$swing $swing]
set headroom_rows {}
set headroom_time 0
foreach process {tt ss ff sf fs} {
    foreach temperature {-40 27 125} {
        foreach supply {1.52 1.6 1.68} {
            set passives [dict get $pairing $process]
            model_setup $process $temperature $supply $passives
            set ends [model_curve [list [lindex $controls 0] [lindex $controls end]]]
            set cap [expr {1e-12 * [dict get $ohms cap] / $nominal_cap}]
            set x_lo [expr {$omega * $cap * [dict get [lindex $ends end] r]}]
            set x_hi [expr {$omega * $cap * [dict get [lindex $ends 0] r]}]
            set range [expr {2 * (atan($x_hi) - atan($x_lo)) * 180 / acos(-1)}]
            lappend range_rows [list $process $temperature $supply $passives \
                [dict get [lindex $ends 0] r] [dict get [lindex $ends end] r] $range \
                [dict get [lindex $ends end] idd]]
            set start [clock microseconds]
            foreach row [::headroom::budget [headroom_point] $ends $swings] {
                lappend headroom_rows [concat $row [list $process $temperature $supply $passives]]
            }
            incr headroom_time [expr {[clock microseconds] - $start}]
        }
    }
}
set worst_range [lindex [lsort -real -index 6 $range_rows] 0]
set headroom_least [::headroom::least $headroom_rows]
set worst_current [lindex [lsort -real -decreasing -index 7 $range_rows] 0]

# --------------------------------------------------------------
# Leakage in power-down
# --------------------------------------------------------------

# Every branch is cut by an off nfet switch, and the inverter's pfet is off
# too. Each is taken at the full supply across it, which bounds the node
# levels that power-down leaves.
set leak_corner ff
set leak_temp   125
set leak_vdd    1.68
set switches [list \
    {*}[lmap copy {XO1 XO2 XO3 XO4 XO5} {list $copy.M11 $nfet [geometry $ota_sizes M11]}] \
    [list MRS  $nfet [geometry $eota_sizes MRS]] \
    [list MBS  $nfet [geometry $eota_sizes MBS]] \
    [list MVS  $nfet [geometry $eota_sizes MVS]] \
    [list MNBS $nfet [geometry $eota_sizes MNBS]] \
    [list MNCS $nfet [geometry $eota_sizes MNCS]] \
    [list MIP  $pfet [geometry $eota_sizes MIP]]]
set leak_rows {}
set leak_total 0.0
foreach switch $switches {
    lassign $switch name device shape
    lassign $shape l w nf
    set off [::kagtune::off_current $device $leak_corner $leak_temp -l $l -w $w -nf $nf -vds $leak_vdd]
    lappend leak_rows [list $name $device $w $l $off]
    set leak_total [expr {$leak_total + $off}]
}

# the same cell simulated in power-down
set deck "* kag_eota in power-down\n.lib $lib $leak_corner\n"
set cell [exec grep -v {^\.include} [file join $root netlist kag_eota.spice]]
append deck $cell \n
if {![regexp -line {^\.subckt kag_ota } $cell]} {
    append deck [::kagtune::read_text [file join $root netlist kag_ota.spice]] \n
}
append deck "XDUT VDD 0 X XR VC PD kag_eota\nVdd VDD 0 $leak_vdd\nVpd PD 0 $leak_vdd\nVc VC 0 $vc_hi\n"
append deck ".control\nset num_threads=1\nset temp=$leak_temp\nop\nlet ipd = -i(vdd) - i(vpd) - i(vc)\necho \"ipd \$&ipd\"\n.endc\n.end\n"
set text [run_ngspice [file join $out leakage] $deck]
if {![regexp -line {^ipd (\S+)$} $text -> leak_simulated] || ![string is double -strict $leak_simulated]} {
    error "leakage: no current in [file join $out leakage deck.sp]"
}

# --------------------------------------------------------------
# Margins at the crossings
# --------------------------------------------------------------

set crossings {
    {ss -40  1.52}
    {ff 125  1.52}
    {sf -40  1.52}
    {fs 125  1.52}
}

proc device_paths {} {
    set paths {}
    foreach copy {xo1 xo2} {
        foreach device {xm1 xm2 xm3 xm4 xm9 xm10} {
            lappend paths "xdut.$copy.$device" n
        }
        foreach device {xm5 xm6 xm7 xm8} {
            lappend paths "xdut.$copy.$device" p
        }
    }
    foreach {device kind} {xmv n xmnb n xmncb n xmpv p xmpo p xmpcb p} {
        lappend paths "xdut.$device" $kind
    }
    return $paths
}

proc margin_deck {corner temp supply} {
    global lib root vc_lo vc_hi swing
    set ota [file join $root netlist kag_ota.spice]
    set eota [file join $root netlist kag_eota.spice]
    set deck "* kag_eota margins\n.lib $lib $corner\n"
    set cell [exec grep -v {^\.include} $eota]
    append deck $cell \n
    if {![regexp -line {^\.subckt kag_ota } $cell]} {
        append deck [::kagtune::read_text $ota] \n
    }
    append deck "XDUT VDD 0 X XR VC PD kag_eota\nVdd VDD 0 $supply\nVpd PD 0 0\nVc VC 0 $vc_lo\n"
    append deck "Ex XD 0 XR 0 1\nVx X XD 0\n.control\nset num_threads=1\nset temp=$temp\n"
    append deck "foreach vc $vc_lo $vc_hi\nforeach dx -$swing 0 $swing\n"
    append deck "alter vc dc=\$vc\nalter vx dc=\$dx\nop\necho \"point \$vc \$dx\"\n"
    foreach {path kind} [device_paths] {
        set model [expr {$kind eq "n" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
        set vector "@m.$path.msky130_fd_pr__$model"
        append deck "let vds = $vector\[vds\]\nlet sat = $vector\[vdsat\]\n"
        append deck "echo \"device $path \$&vds \$&sat\"\n"
    }
    append deck "destroy all\nend\nend\n.endc\n.end\n"
    return $deck
}

set margin_rows {}
if {[dict get $options --margins]} {
    foreach crossing $crossings {
        lassign $crossing corner_name temp_value supply
        set text [run_ngspice [file join $out margins $corner_name$temp_value] \
            [margin_deck $corner_name $temp_value $supply]]
        set worst [dict create]
        set point ""
        foreach line [split $text \n] {
            if {[regexp {^point (\S+) (\S+)} $line -> vc dx]} {
                set point "$vc $dx"
            } elseif {[regexp {^device (\S+) (\S+) (\S+)$} $line -> path vds sat]} {
                if {![string is double -strict $vds] || ![string is double -strict $sat]} {
                    error "margins at $crossing: unparsed line \"$line\""
                }
                set margin [expr {abs($vds) - abs($sat)}]
                if {![dict exists $worst $path] || $margin < [lindex [dict get $worst $path] 0]} {
                    dict set worst $path [list $margin $point]
                }
            }
        }
        if {[dict size $worst] != [llength [device_paths]] / 2} {
            error "margins at $crossing: [dict size $worst] devices read, wanted [expr {[llength [device_paths]] / 2}]"
        }
        lappend margin_rows [list $crossing $worst]
    }
}

# --------------------------------------------------------------
# Headroom budget at the crossings
# --------------------------------------------------------------

# The same budget with nominal passives, as the ngspice runs above have
# them, for the side-by-side table. The bias model of ss and ff is the
# one already found for the crossing predictions.
set crossing_budgets {}
set start [clock microseconds]
foreach crossing $crossings {
    lassign $crossing process temperature supply
    model_setup $process $temperature $supply nom
    set key [list $process $temperature $supply nom]
    if {[dict exists $crossing_curves $key]} {
        set curve [dict get $crossing_curves $key]
        set ends [list [lindex $curve 0] [lindex $curve end]]
    } else {
        set ends [model_curve [list $vc_lo $vc_hi]]
    }
    lappend crossing_budgets $crossing [::headroom::least [::headroom::budget [headroom_point] $ends $swings]]
}
incr headroom_time [expr {[clock microseconds] - $start}]

# --------------------------------------------------------------
# Report
# --------------------------------------------------------------

set report [open [file join $out kag_eota.md] w]
puts $report "# kag_eota sizing report\n"
puts $report "Written by sizing/kag_eota.tcl from the corner tables and ngspice runs of netlist/kag_eota.spice.\n"
puts $report "## 1. Window\n"
puts $report "The arctan law for a typical span of $span degrees gives the targets below; the prediction is at tt, 27 C, [dict get $nominal vdd] V.\n"
puts $report "| quantity | target | predicted |"
puts $report "|---|---|---|"
puts $report [format "| R at VC_hi = %.2f V (r_lo) | %.1f ohm | %.1f ohm |" $vc_hi $r_lo_target $r_lo_predicted]
puts $report [format "| R at VC_lo = %.2f V (r_hi) | %.1f ohm | %.1f ohm |" $vc_lo $r_hi_target $r_hi_predicted]
puts $report [format "| Rconv | | %.1f ohm |" [dict get $nominal rconv]]
puts $report [format "| degeneration RD | | %.1f ohm |" [dict get $nominal rd]]
puts $report [format "| XR, VCN1, VCN2 | | %.3f, %.3f, %.3f V |" [dict get $nominal xr] [dict get $nominal vcn1] \
    [dict get $nominal vcn2]]
puts $report [format "\nkag_eota sets XR from its own divider (%.3f V at tt); it must not be tied to kag_bias's XR." \
    [dict get $nominal xr]]
puts $report "\n## 2. Tuning curve\n"
puts $report "Each point is predicted from the V-to-I, the tail mirror and the degenerated input pairs.\n"
puts $report "| VC (V) | reference (uA) | tail device (uA) | gm input (uS) | Gm (uS) | R (ohm) | IDD (uA) |"
puts $report "|---|---|---|---|---|---|---|"
foreach point $points {
    set ota [dict get $point ota]
    puts $report [format "| %.3f | %.2f | %.2f | %.1f | %.1f | %.1f | %.1f |" [dict get $point vc] \
        [expr {[dict get $point reference] * 1e6}] [expr {[dict get $point tail] * 1e6}] \
        [expr {[dict get $ota gm] * 1e6}] [expr {[dict get $ota big_gm] * 1e6}] \
        [dict get $point r] [expr {[dict get $point idd] * 1e6}]]
}
puts $report "\n## 3. Range over the 45 points\n"
puts $report "R at both window ends from the corner tables, with the passives paired to the transistors, and the phase range of the arctan law with the MIM's capacitance at that corner (1 pF nominal). The angle of Z is left out. The bar is 60 degrees.\n"
puts $report "| process | temp (C) | VDD (V) | passives | R(VC_lo) (ohm) | R(VC_hi) (ohm) | range (deg) | margin (deg) | IDD at VC_hi (uA) |"
puts $report "|---|---|---|---|---|---|---|---|---|"
foreach row $range_rows {
    lassign $row process temperature supply passives r_low_vc r_high_vc range idd
    puts $report [format "| %s | %s | %s | %s | %.0f | %.0f | %.1f | %+.1f | %.0f |" $process $temperature \
        $supply $passives $r_low_vc $r_high_vc $range [expr {$range - 60}] [expr {$idd * 1e6}]]
}
puts $report [format "\nThe least range is %.1f degrees at %s, %s C, %s V." [lindex $worst_range 6] \
    [lindex $worst_range 0] [lindex $worst_range 1] [lindex $worst_range 2]]
puts $report "\n## 4. Current\n"
puts $report [format "The EOTA's predicted supply current at VC_hi is greatest at %s, %s C, %s V: %.0f uA. The kag_ddcc and kag_bias shares are not built; the plan's estimates (DDCC2 0.75 mA, DDCC1 0.4 mA) are used for the sum until they are." \
    [lindex $worst_current 0] [lindex $worst_current 1] [lindex $worst_current 2] [expr {[lindex $worst_current 7] * 1e6}]]
set budget_sum [expr {[lindex $worst_current 7] * 1e3 + 0.75 + 0.4}]
puts $report [format "\n| block | current (mA) |\n|---|---|\n| kag_eota, predicted | %.3f |\n| kag_ddcc as DDCC2, estimate | 0.750 |\n| kag_ddcc as DDCC1, estimate | 0.400 |\n| kag_bias | not built |\n| sum | %.3f against 1.8 |" \
    [expr {[lindex $worst_current 7] * 1e3}] $budget_sum]
puts $report "\n## 5. Leakage in power-down\n"
puts $report "Off current of every switch at ff, 125 C, with the full 1.68 V across it, from the tables at VGS = 0. The cell's whole power-down current from ngspice is given below it; the budget for the tile is 20 uA.\n"
puts $report "| switch | device | W (um) | L (um) | off current (nA) |"
puts $report "|---|---|---|---|---|"
foreach row $leak_rows {
    lassign $row name device w l off
    puts $report [format "| %s | %s | %s | %s | %.3f |" $name $device $w $l [expr {$off * 1e9}]]
}
puts $report [format "| sum | | | | %.3f |" [expr {$leak_total * 1e9}]]
puts $report [format "\nThe simulated power-down current of the cell, supply, PD and VC together, is %.3f nA." [expr {$leak_simulated * 1e9}]]
puts $report "\n## 6. Crossing predictions\n"
puts $report "The tool's R along VC at the two headroom crossings, written to build/sizing/kag_eota.predicted.*.tsv for checks/predict_eota.sh.\n"
puts $report "| VC (V) | [join [lmap {crossing curve} $crossing_curves {join $crossing {, }}] { | }] |"
puts $report "|---|---|---|"
for {set index 0} {$index < [llength $controls]} {incr index} {
    set line "| [lindex $controls $index] |"
    foreach {crossing curve} $crossing_curves {
        append line [format " %.0f |" [dict get [lindex $curve $index] r]]
    }
    puts $report $line
}
if {[llength $margin_rows] > 0} {
    puts $report "\n## 7. Headroom at the crossings\n"
    puts $report "The least VDS - VDSAT of each saturated device over VC_lo and VC_hi and X at X0 and X0 +- $swing V, from ngspice .op of the schematic netlist (switches are left out). The budget is 50 mV.\n"
    set header "| device |"
    set rule "|---|"
    foreach row $margin_rows {
        append header " [join [lindex $row 0] { }] |"
        append rule "---|"
    }
    puts $report $header
    puts $report $rule
    set short 0
    foreach {path kind} [device_paths] {
        set line "| $path |"
        foreach row $margin_rows {
            lassign [dict get [lindex $row 1] $path] margin point
            set mark [expr {$margin < 0.05 ? " (short)" : ""}]
            if {$margin < 0.05} {
                incr short
            }
            append line [format " %+.0f mV at %s%s |" [expr {$margin * 1000}] $point $mark]
        }
        puts $report $line
    }
    puts $report "\n$short entries are short of the 50 mV budget."
}

# headroom budget
proc budget_point {row} {
    lassign $row device margin vds vdsat vc dx y process temperature supply passives
    set text "$process, $temperature C, $supply V, $passives, VC $vc"
    if {$dx ne ""} {
        append text [format ", X0 %+.0f mV" [expr {$dx * 1000}]]
    }
    return $text
}
proc millivolts {value} {
    return [format %+.0f [expr {$value * 1000}]]
}
set devices [dict keys $headroom_least]
set short_devices {}
foreach device $devices {
    if {[lindex [dict get $headroom_least $device] 1] < 0} {
        lappend short_devices $device
    }
}
set ys {}
foreach row $headroom_rows {
    if {[lindex $row 6] ne ""} {
        lappend ys [lindex $row 6]
    }
}
set ys [lsort -real $ys]
set stamp [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
puts $report "\n## 8. Headroom budget from the tables\n"
puts $report "This section comes from the run of sizing/kag_eota.tcl (make sizing) on $stamp. The margin of each device is VDS - VDSAT - 50 mV, with every level read from the corner tables at the device's own current, finger width and VSB. The currents come from the bias model of sections 2 and 3. Under a swing the pair's current divides as the tables and RD set it, with S1 - S2 equal to RD times the current in RD. X sits at X0 = XR and at X0 +- [expr {round($swing * 1000)}] mV. Y is the open level of RA and RB moved by OTA1's output current through Rconv, and spans [format %.3f [lindex $ys 0]] to [format %.3f [lindex $ys end]] V over the 45 points. VC takes both ends of the window, and the passives are paired to the transistors as in section 3.\n"
puts $report "M8 shares M7's gate, so the current of M8 and M6 is read at M7's VSG and M8's own VSD instead of being copied from M1, because M7 runs near or in triode. The cascodes and M7 are read at their own VDS, the pair at VDS 0.3 V as in the bias model. MPV and MNB keep the bias model's readings. MPV, MNB and MPCB are diodes, so their VDS is their VGS. Switch drops come from each switch's current at the tables' first VDS line.\n"
puts $report "### 8.1 Least margin over the 45 points\n"
puts $report "The least margin of each device and the point where it occurs are listed below.\n"
puts $report "| device | margin (mV) | VDS (V) | VDSAT (V) | point |"
puts $report "|---|---|---|---|---|"
foreach device $devices {
    set row [dict get $headroom_least $device]
    puts $report [format "| %s | %s | %.3f | %.3f | %s |" $device [millivolts [lindex $row 1]] [lindex $row 2] \
        [lindex $row 3] [budget_point $row]]
}
set worst [lindex [lsort -real -index 1 [dict values $headroom_least]] 0]
puts $report "\n[llength $short_devices] of [llength $devices] devices are short of the budget at one point or more. The least margin is [millivolts [lindex $worst 1]] mV, at [lindex $worst 0] at [budget_point $worst]."
if {[dict size $::headroom::notes] > 0} {
    puts $report "\nSome reads fall outside the tables' grid and are taken as follows.\n"
    puts $report "| device | read |"
    puts $report "|---|---|"
    dict for {name texts} $::headroom::notes {
        puts $report "| $name | [join $texts {; }] |"
    }
}
puts $report "\n### 8.2 Table budget against ngspice at the crossings\n"
set lead "The budget is run again at the four crossings with nominal passives, as the ngspice runs of section 7 have them. Each cell gives the least margin in mV and where it falls (VC, then X about X0 in mV)."
if {[llength $margin_rows] == 0} {
    puts $report "$lead The ngspice runs were left out of this run (--margins 0), so only the table figures are given.\n"
} else {
    puts $report "$lead The ngspice figure is the margin of section 7 less the 50 mV budget. A mark (*) flags a device where the two differ by more than [expr {round($::headroom::tolerance * 1000)}] mV.\n"
}
set header "| device |"
set rule "|---|"
foreach {crossing least} $crossing_budgets {
    append header " [join $crossing { }] table |"
    append rule "---|"
    if {[llength $margin_rows] > 0} {
        append header " [join $crossing { }] ngspice |"
        append rule "---|"
    }
}
puts $report $header
puts $report $rule
set apart {}
set compared 0
foreach device $devices {
    set line "| $device |"
    foreach {crossing least} $crossing_budgets {
        set row [dict get $least $device]
        set where [format "%.2f" [lindex $row 4]]
        if {[lindex $row 5] ne ""} {
            append where [format " %+.0f" [expr {[lindex $row 5] * 1000}]]
        }
        append line " [millivolts [lindex $row 1]] ($where) |"
        if {[llength $margin_rows] == 0} {
            continue
        }
        set spice [dict get [lindex [lsearch -exact -inline -index 0 $margin_rows $crossing] 1] $device]
        lassign $spice spice_margin spice_point
        set spice_margin [expr {$spice_margin - $::headroom::bar}]
        lassign $spice_point spice_vc spice_dx
        set mark ""
        incr compared
        if {![::headroom::agrees [lindex $row 1] $spice_margin]} {
            set mark " *"
            lappend apart "$device at [join $crossing { }]"
        }
        append line [format " %s (%s %+.0f)%s |" [millivolts $spice_margin] $spice_vc [expr {$spice_dx * 1000}] $mark]
    }
    puts $report $line
}
if {[llength $margin_rows] > 0} {
    puts $report "\n[llength $apart] of $compared pairs differ by more than [expr {round($::headroom::tolerance * 1000)}] mV: [join $apart {, }]."
}
close $report
file copy -force [file join $out kag_eota.md] [file join $root doc sizing_kag_eota.md]

puts [format "worst_range_deg = %.1f" [lindex $worst_range 6]]
puts [format "leakage_na = %.2f" [expr {$leak_total * 1e9}]]
puts [format "r_lo_ohm = %.1f" $r_lo_predicted]
puts [format "r_hi_ohm = %.1f" $r_hi_predicted]
puts [format "headroom_least_mv = %s (%s at %s)" [millivolts [lindex $worst 1]] [lindex $worst 0] [budget_point $worst]]
puts "headroom_short_devices = [llength $short_devices] of [llength $devices]"
if {[llength $margin_rows] > 0} {
    puts "headroom_apart = [llength $apart] of $compared"
}
puts [format "headroom_s = %.1f" [expr {$headroom_time / 1e6}]]
puts "report: [file join $out kag_eota.md]"
