# ------------------------------------------------------------------------------
# lookup.tcl - interpolation in the gm/ID tables
# ------------------------------------------------------------------------------

namespace eval ::kagtune {
    variable table_folder ""
    variable table_cache  [dict create]
    variable curve_cache
    array set curve_cache {}
    variable curve_columns {ID_W gm_id gds_id gm_gds vth vdsat cgg_w cgd_w cdd_w}
    variable length_columns {cgg_w cgd_w cdd_w}
}

# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

proc ::kagtune::default_table_folder {} {
    variable table_folder
    if {$table_folder ne ""} {
        return $table_folder
    }
    return [file join $::kagtune::root build tables]
}

# Fails naming the corner or temperature when no table answers for it.
proc ::kagtune::table_missing {device corner temp folder path} {
    variable corners
    if {$corner ni $corners} {
        return -code error "corner $corner is not known (known: [join $corners {, }])"
    }
    set built {}
    foreach other [glob -nocomplain -directory $folder ${device}_${corner}_*.tsv] {
        if {[regexp "^${device}_${corner}_(-?\[0-9.\]+)\\.tsv\$" [file tail $other] -> value]} {
            lappend built $value
        }
    }
    if {[llength $built] > 0} {
        return -code error "$device: no table at $corner, $temp C in $folder; tables exist at\
            [join [lsort -real $built] {, }] C (temperatures are not interpolated)"
    }
    return -code error "table $path does not exist; run kagtune tables"
}

# Returns the table as a dict: header fields, axes and its data rows.
# Curves are split into columns when first asked for.
proc ::kagtune::table_load {device corner temp {folder ""}} {
    variable table_cache
    if {$folder eq ""} {
        set folder [default_table_folder]
    }
    set temp [temp_name $temp]
    set path [table_path $folder $device $corner $temp]
    if {![file exists $path]} {
        table_missing $device $corner $temp $folder $path
    }
    set stamp [list [file normalize $path] [file mtime $path] [file size $path]]
    if {[dict exists $table_cache $stamp]} {
        set table [dict get $table_cache $stamp]
        table_verify $table $device $corner $temp
        return $table
    }

    set header [table_read $path]
    table_verify $header $device $corner $temp
    set lengths [dict get $header grid l]
    set widths [dict get $header grid w]
    set vds_list [dict get $header grid vds]
    set vsb_list [dict get $header grid vsb]
    lassign [dict get $header grid vgs] start stop step
    set points [expr {int(round(($stop - $start) / $step)) + 1}]
    set expected [expr {[llength $lengths] * [llength $widths] * [llength $vds_list] \
        * [llength $vsb_list] * $points}]
    if {[llength [dict get $header lines]] != $expected} {
        return -code error "table $path holds [llength [dict get $header lines]] rows, its grid needs $expected"
    }
    set width [number "table $path width" [dict get $header width]]
    if {$width < [lindex $widths 0] || $width > [lindex $widths end]} {
        return -code error "table $path: width $width um is outside its grid w $widths"
    }

    set table [dict merge $header [dict create \
        stamp $stamp lengths $lengths widths $widths vds $vds_list vsb $vsb_list \
        vgs_start $start vgs_step $step points $points]]
    dict set table_cache $stamp $table
    return $table
}

# Columns of one curve (fixed L, W, VDS, VSB) along VGS. Every row is
# checked against the grid it should sit on.
proc ::kagtune::table_curve {table il iw id is} {
    variable curve_cache
    variable curve_columns
    set key [list [dict get $table stamp] $il $iw $id $is]
    if {[info exists curve_cache($key)]} {
        return $curve_cache($key)
    }
    set points [dict get $table points]
    set curve [expr {(($il * [llength [dict get $table widths]] + $iw) * [llength [dict get $table vds]] \
        + $id) * [llength [dict get $table vsb]] + $is}]
    set first [expr {$curve * $points}]
    set rows [lrange [dict get $table lines] $first [expr {$first + $points - 1}]]
    set length [lindex [dict get $table lengths] $il]
    set width [lindex [dict get $table widths] $iw]
    set vds [lindex [dict get $table vds] $id]
    set vsb [lindex [dict get $table vsb] $is]
    set start [dict get $table vgs_start]
    set step [dict get $table vgs_step]
    foreach name $curve_columns {
        set data($name) {}
    }
    set point 0
    foreach row $rows {
        set fields [split $row \t]
        if {[llength $fields] != 14
                || [catch {expr {[lindex $fields 0] != $length || [lindex $fields 1] != $width
                    || [lindex $fields 2] != $vds || [lindex $fields 3] != $vsb
                    || abs([lindex $fields 4] - ($start + $point * $step)) > 1e-6}} off] || $off} {
            return -code error "table [dict get $table path] row [expr {$first + $point + 1}] is off\
                the grid: $row"
        }
        foreach name $curve_columns value [lrange $fields 5 end] {
            if {![string is double -strict $value]} {
                return -code error "table [dict get $table path] row [expr {$first + $point + 1}]\
                    has a garbled $name: $row"
            }
            lappend data($name) $value
        }
        incr point
    }
    # ID/W is interpolated along VGS as its logarithm
    set data(log_ID_W) [lmap value $data(ID_W) {expr {log(max($value, 1e-30))}}]
    set curve_cache($key) [array get data]
    return $curve_cache($key)
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

# Index and fraction of x between grid points; outside the grid is an error.
# With inverse set, the fraction is taken in 1/x.
proc ::kagtune::bracket {device axis values x unit {inverse 0}} {
    set first [lindex $values 0]
    set last [lindex $values end]
    set tolerance [expr {1e-9 * max(1.0, abs($last))}]
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        return -code error "$device: $axis $x$unit is outside the table grid $first..$last$unit"
    }
    set count [llength $values]
    if {$count == 1} {
        return [list 0 0.0]
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$x <= [lindex $values [expr {$index + 1}]]} {
            break
        }
    }
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    if {$inverse} {
        set fraction [expr {(1.0 / $x - 1.0 / $low) / (1.0 / $high - 1.0 / $low)}]
    } else {
        set fraction [expr {($x - $low) / double($high - $low)}]
    }
    return [list $index [expr {min(1.0, max(0.0, $fraction))}]]
}

# L bracket inside the stretch of the grid between two model jumps that
# holds L. Above the stretch's last length (less than 0.1% below the jump)
# the last length is read.
proc ::kagtune::bracket_length {device table l inverse} {
    set lengths [dict get $table lengths]
    bracket $device l $lengths $l " um"
    set low 0
    set high [expr {[llength $lengths] - 1}]
    foreach jump [dict get $table grid jumps] {
        set at [lsearch -real $lengths $jump]
        if {$l >= $jump * (1 - 1e-9)} {
            set low $at
        } elseif {$at - 1 < $high} {
            set high [expr {$at - 1}]
        }
    }
    if {$low == $high} {
        return [list $low 0.0]
    }
    set stretch [lrange $lengths $low $high]
    set l [expr {min($l, [lindex $stretch end])}]
    lassign [bracket $device l $stretch $l " um" $inverse] index fraction
    return [list [expr {$low + $index}] $fraction]
}

proc ::kagtune::quantity_column {quantity} {
    variable columns
    foreach name [concat $columns gain] {
        if {[string equal -nocase $name $quantity]} {
            return [expr {$name eq "gain" ? "gm_gds" : $name}]
        }
    }
    return -code error "quantity $quantity is not known (known: [join [lrange $columns 4 end] {, }], gain)"
}

# Monotone cubic (Fritsch-Carlson) through evenly spaced values, at a
# fractional index.
proc ::kagtune::pchip {values position} {
    set count [llength $values]
    set index [expr {min(int(floor($position)), $count - 2)}]
    set t [expr {$position - $index}]
    set y0 [lindex $values $index]
    set y1 [lindex $values [expr {$index + 1}]]
    set slopes {}
    foreach k [list $index [expr {$index + 1}]] {
        set before [expr {$k > 0 ? [lindex $values $k] - [lindex $values [expr {$k - 1}]] : "none"}]
        set after [expr {$k < $count - 1 ? [lindex $values [expr {$k + 1}]] - [lindex $values $k] : "none"}]
        if {$before eq "none"} {
            lappend slopes $after
        } elseif {$after eq "none"} {
            lappend slopes $before
        } elseif {$before * $after <= 0} {
            lappend slopes 0.0
        } else {
            lappend slopes [expr {2.0 / (1.0 / $before + 1.0 / $after)}]
        }
    }
    lassign $slopes d0 d1
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2 * $t3 - 3 * $t2 + 1) * $y0 + ($t3 - 2 * $t2 + $t) * $d0
        + (-2 * $t3 + 3 * $t2) * $y1 + ($t3 - $t2) * $d1}]
}

# Position on the monotone cubic between index and index + 1 where it
# meets the target, by bisection.
proc ::kagtune::pchip_solve {values index target} {
    set low [expr {double($index)}]
    set high [expr {$index + 1.0}]
    set rising [expr {[lindex $values [expr {$index + 1}]] > [lindex $values $index]}]
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set value [pchip $values $middle]
        if {($value < $target) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Position along the VGS axis of one curve where the mode's column meets
# the target. gm/ID is searched from strong inversion down, ID/W from the
# bottom up, so each meets its monotone branch first.
proc ::kagtune::curve_position {table device curve mode target context} {
    set points [dict get $table points]
    switch -- $mode {
        vgs {
            set start [dict get $table vgs_start]
            set step [dict get $table vgs_step]
            set last [expr {$start + ($points - 1) * $step}]
            if {$target < $start - 1e-9 || $target > $last + 1e-9} {
                return -code error "$device: vgs $target V is outside the table grid $start..$last V"
            }
            return [expr {min($points - 1.0, max(0.0, ($target - $start) / $step))}]
        }
        gmid {
            set values [dict get $curve gm_id]
            for {set index [expr {$points - 1}]} {$index > 0} {incr index -1} {
                set high [lindex $values $index]
                set low [lindex $values [expr {$index - 1}]]
                if {($target - $low) * ($target - $high) <= 0 && $low != $high} {
                    return [pchip_solve $values [expr {$index - 1}] $target]
                }
            }
            set top [tcl::mathfunc::max {*}$values]
            return -code error [format "%s: gmid %s 1/V is outside the table range %.4g..%.4g 1/V at %s" \
                $device $target [lindex $values end] $top $context]
        }
        id_w {
            set values [dict get $curve log_ID_W]
            set goal [expr {log($target)}]
            for {set index 1} {$index < $points} {incr index} {
                set high [lindex $values $index]
                set low [lindex $values [expr {$index - 1}]]
                if {($goal - $low) * ($goal - $high) <= 0 && $low != $high} {
                    return [pchip_solve $values [expr {$index - 1}] $goal]
                }
            }
            set currents [dict get $curve ID_W]
            return -code error [format "%s: id_w %s A/um is outside the table range %.4g..%.4g A/um at %s" \
                $device $target [lindex $currents 0] [lindex $currents end] $context]
        }
    }
}

proc ::kagtune::curve_value {table curve column position} {
    if {$column eq "VGS"} {
        return [expr {[dict get $table vgs_start] + $position * [dict get $table vgs_step]}]
    }
    if {$column eq "ID_W"} {
        return [expr {exp([pchip [dict get $curve log_ID_W] $position])}]
    }
    return [pchip [dict get $curve $column] $position]
}

# ------------------------------------------------------------------------------
# Public procs
# ------------------------------------------------------------------------------

# lookup DEVICE CORNER TEMP QUANTITY -l L -vds V -vsb V (-vgs V | -gmid G | -id_w I) [-w W]
# Linear in 1/L (caps per width in L), in 1/W, in VDS and in VSB; monotone
# cubic along each VGS curve, ID/W as its logarithm. The corner and
# temperature name one table.
proc ::kagtune::lookup {device corner temp quantity args} {
    variable length_columns
    set defaults [dict create -l "" -w "" -vds "" -vsb "" -vgs "" -gmid "" -id_w "" -dir ""]
    lassign [options lookup $args $defaults] options positional
    if {[llength $positional] > 0} {
        return -code error "lookup: unexpected argument \"[lindex $positional 0]\""
    }
    foreach key {-l -vds -vsb} {
        if {[dict get $options $key] eq ""} {
            return -code error "lookup: $key is required"
        }
        set value([string range $key 1 end]) [number "lookup $key" [dict get $options $key]]
    }
    set modes {}
    foreach mode {vgs gmid id_w} {
        if {[dict get $options -$mode] ne ""} {
            lappend modes $mode
        }
    }
    if {[llength $modes] != 1} {
        return -code error "lookup: give exactly one of -vgs, -gmid, -id_w"
    }
    set mode [lindex $modes 0]
    set target [number "lookup -$mode" [dict get $options -$mode]]
    if {$mode eq "id_w" && $target <= 0} {
        return -code error "$device: id_w $target A/um must be positive"
    }
    set column [quantity_column $quantity]
    if {$column in {L W VDS VSB}} {
        return -code error "quantity $quantity is an axis of the table, not a result"
    }

    set table [table_load $device $corner $temp [dict get $options -dir]]
    if {[dict get $options -w] eq ""} {
        set value(w) [dict get $table width]
    } else {
        set value(w) [number "lookup -w" [dict get $options -w]]
    }
    set inverse_l [expr {$column ni $length_columns}]
    lassign [bracket_length $device $table $value(l) $inverse_l] il tl
    lassign [bracket $device w [dict get $table widths] $value(w) " um" 1] iw tw
    device_check $device $value(l) $value(w)
    lassign [bracket $device vds [dict get $table vds] $value(vds) " V"] id td
    lassign [bracket $device vsb [dict get $table vsb] $value(vsb) " V"] is ts

    # At a fixed VGS, ID/W is taken between VSB points as its logarithm:
    # below strong inversion it goes as exp(-VT/nUT) and VT moves about
    # linearly with VSB (ff, 125 C, pfet: 3.5% high when linear, 0.6% so).
    set logarithm [expr {$column eq "ID_W" && $mode eq "vgs"}]
    set result 0.0
    foreach {dl wl} [list 0 [expr {1 - $tl}] 1 $tl] {
        foreach {dw ww} [list 0 [expr {1 - $tw}] 1 $tw] {
            foreach {dd wd} [list 0 [expr {1 - $td}] 1 $td] {
                if {$wl * $ww * $wd == 0} {
                    continue
                }
                set along 0.0
                foreach {ds ws} [list 0 [expr {1 - $ts}] 1 $ts] {
                    if {$ws == 0} {
                        continue
                    }
                    set jl [expr {$il + $dl}]
                    set jw [expr {$iw + $dw}]
                    set jd [expr {$id + $dd}]
                    set js [expr {$is + $ds}]
                    set curve [table_curve $table $jl $jw $jd $js]
                    set context [format "L=%g um W=%g um VDS=%g V VSB=%g V" \
                        [lindex [dict get $table lengths] $jl] [lindex [dict get $table widths] $jw] \
                        [lindex [dict get $table vds] $jd] [lindex [dict get $table vsb] $js]]
                    set position [curve_position $table $device $curve $mode $target $context]
                    set point [curve_value $table $curve $column $position]
                    if {$logarithm} {
                        set point [expr {log($point)}]
                    }
                    set along [expr {$along + $ws * $point}]
                }
                if {$logarithm} {
                    set along [expr {exp($along)}]
                }
                set result [expr {$result + $wl * $ww * $wd * $along}]
            }
        }
    }
    return $result
}

# Width (um) and drain current (A) that give gm at the wanted gm/ID. ID/W
# depends on W inside a bin, so W is found by iteration from the table's
# own width.
proc ::kagtune::size_for {device corner temp args} {
    set defaults [dict create -gm "" -gmid "" -l "" -vds "" -vsb "" -dir ""]
    lassign [options size_for $args $defaults] options positional
    foreach key {-gm -gmid -l -vds -vsb} {
        if {[dict get $options $key] eq ""} {
            return -code error "size_for: $key is required"
        }
    }
    set gm [number "size_for -gm" [dict get $options -gm]]
    set gmid [number "size_for -gmid" [dict get $options -gmid]]
    if {$gm <= 0 || $gmid <= 0} {
        return -code error "size_for: gm and gmid must be positive"
    }
    set table [table_load $device $corner $temp [dict get $options -dir]]
    set widths [dict get $table widths]
    set current [expr {$gm / $gmid}]
    set bias [list -gmid $gmid -l [dict get $options -l] -vds [dict get $options -vds] \
        -vsb [dict get $options -vsb] -dir [dict get $options -dir]]

    set width [dict get $table width]
    for {set step 0} {$step < 20} {incr step} {
        set read_at [expr {min([lindex $widths end], max([lindex $widths 0], $width))}]
        set id_w [lookup $device $corner $temp ID_W -w $read_at {*}$bias]
        set next [expr {$current / $id_w}]
        set settled [expr {abs($next - $width) <= 1e-6 * $width}]
        set width $next
        if {$settled} {
            break
        }
    }
    set wmin [dict get [device_limits $device] wmin]
    if {$width < $wmin} {
        return -code error [format "%s: W=%.4g um for gm=%g S at gmid=%g is below Wmin %s um" \
            $device $width $gm $gmid [format_um $wmin]]
    }
    if {$width < [lindex $widths 0] || $width > [lindex $widths end]} {
        return -code error [format "%s: w %.4g um for gm=%g S at gmid=%g is outside the table grid %s..%s um" \
            $device $width $gm $gmid [lindex $widths 0] [lindex $widths end]]
    }
    return [dict create w $width id $current]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc ::kagtune::cmd_lookup {arguments} {
    set usage "usage: kagtune lookup DEVICE QUANTITY|size --l L --vds V --vsb V\
        (--vgs V | --gmid G | --id_w I) \[--w W\] \[--gm GM\] \[--corner tt\] \[--temp 27\] \[--dir DIR\]"
    set defaults [dict create --l "" --w "" --vds "" --vsb "" --vgs "" --gmid "" --id_w "" --gm "" \
        --corner tt --temp 27 --dir ""]
    lassign [options lookup $arguments $defaults] options positional
    if {[llength $positional] != 2} {
        return -code error "lookup: device and quantity expected; $usage"
    }
    lassign $positional device quantity
    set corner [dict get $options --corner]
    set temp [dict get $options --temp]
    if {$quantity eq "size"} {
        set size [size_for $device $corner $temp -gm [dict get $options --gm] \
            -gmid [dict get $options --gmid] -l [dict get $options --l] \
            -vds [dict get $options --vds] -vsb [dict get $options --vsb] -dir [dict get $options --dir]]
        return [format "w_um = %.4g\nid_a = %.4g" [dict get $size w] [dict get $size id]]
    }
    set ask {}
    foreach key {l w vds vsb vgs gmid id_w dir} {
        if {[dict get $options --$key] ne ""} {
            lappend ask -$key [dict get $options --$key]
        }
    }
    return [format %.6g [lookup $device $corner $temp $quantity {*}$ask]]
}
