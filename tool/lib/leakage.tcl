# ------------------------------------------------------------------------------
# leakage.tcl - off current at VGS = 0 from the tables
# ------------------------------------------------------------------------------

# The builder writes currents below 1e-30 A as 1e-30, so a value at this
# floor is no measurement and is refused.
namespace eval ::kagtune {
    variable current_floor 1e-29
}

# ------------------------------------------------------------------------------
# Off current
# ------------------------------------------------------------------------------

# off_current DEVICE CORNER TEMP -l L -w W -vds V [-nf N] [-dir DIR]
# Drain current in A at VGS = 0 and VSB = 0. W is the total width in um;
# the table is read at the finger width W/nf, as the sizing reads it.
# Below threshold ID/W goes as exp((VGS - VT)/nUT), and VT moves about
# linearly with VDS (DIBL), 1/L (roll-off) and 1/W, so log(ID/W) is the
# quantity interpolated between grid points on every axis.
proc ::kagtune::off_current {device corner temp args} {
    variable current_floor
    set defaults [dict create -l "" -w "" -nf 1 -vds "" -dir ""]
    lassign [options off_current $args $defaults] options positional
    if {[llength $positional] > 0} {
        return -code error "off_current: unexpected argument \"[lindex $positional 0]\""
    }
    foreach key {-l -w -vds} {
        if {[dict get $options $key] eq ""} {
            return -code error "off_current: $key is required"
        }
    }
    set length [number "off_current -l" [dict get $options -l]]
    set width [number "off_current -w" [dict get $options -w]]
    set vds [number "off_current -vds" [dict get $options -vds]]
    set fingers [dict get $options -nf]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        return -code error "off_current: -nf must be a whole number of fingers, not \"$fingers\""
    }
    set finger [expr {$width / $fingers}]
    device_check $device $length $finger

    set table [table_load $device $corner $temp [dict get $options -dir]]
    lassign [bracket_length $device $table $length 1] il tl
    lassign [bracket $device w [dict get $table widths] $finger " um" 1] iw tw
    lassign [bracket $device vds [dict get $table vds] $vds " V"] id td
    if {[lindex [dict get $table vsb] 0] != 0} {
        return -code error "$device: table [dict get $table path] has no VSB = 0 curve"
    }

    set logarithm 0.0
    foreach {dl wl} [list 0 [expr {1 - $tl}] 1 $tl] {
        foreach {dw ww} [list 0 [expr {1 - $tw}] 1 $tw] {
            foreach {dd wd} [list 0 [expr {1 - $td}] 1 $td] {
                set weight [expr {$wl * $ww * $wd}]
                if {$weight == 0} {
                    continue
                }
                set jl [expr {$il + $dl}]
                set jw [expr {$iw + $dw}]
                set jd [expr {$id + $dd}]
                set curve [table_curve $table $jl $jw $jd 0]
                set context [format "L=%g um W=%g um VDS=%g V VSB=0 V" \
                    [lindex [dict get $table lengths] $jl] [lindex [dict get $table widths] $jw] \
                    [lindex [dict get $table vds] $jd]]
                set position [curve_position $table $device $curve vgs 0 $context]
                set value [curve_value $table $curve ID_W $position]
                if {$value <= $current_floor} {
                    return -code error "$device: ID/W at VGS=0 V is at the table floor\
                        ($value A/um) at $context"
                }
                set logarithm [expr {$logarithm + $weight * log($value)}]
            }
        }
    }
    return [expr {exp($logarithm) * $width}]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc ::kagtune::cmd_leakage {arguments} {
    set usage "usage: kagtune leakage --device D --corner C --temp T --l L --w W \[--nf N\] --vds V\
        \[--dir DIR\]"
    set defaults [dict create --device "" --corner "" --temp "" --l "" --w "" --nf 1 --vds "" --dir ""]
    lassign [options leakage $arguments $defaults] options positional
    if {[llength $positional] > 0} {
        return -code error "leakage: unexpected argument \"[lindex $positional 0]\"; $usage"
    }
    foreach key {--device --corner --temp --l --w --vds} {
        if {[dict get $options $key] eq ""} {
            return -code error "leakage: $key is required; $usage"
        }
    }
    set current [off_current [dict get $options --device] [dict get $options --corner] \
        [dict get $options --temp] -l [dict get $options --l] -w [dict get $options --w] \
        -nf [dict get $options --nf] -vds [dict get $options --vds] -dir [dict get $options --dir]]
    return [format "off_current_a = %.4g" $current]
}
