# ------------------------------------------------------------------------------
# lookup.tcl - interpolation in the gm/ID tables
# ------------------------------------------------------------------------------

namespace eval ::kagtune {
    variable table_folder ""
    variable table_cache  [dict create]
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

# Returns the table as a dict: header fields, axes and one list a column.
proc ::kagtune::table_load {device corner temp {folder ""}} {
    variable table_cache
    variable columns
    if {$folder eq ""} {
        set folder [default_table_folder]
    }
    set path [table_path $folder $device $corner $temp]
    if {![file exists $path]} {
        return -code error "table $path does not exist; run kagtune tables"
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
    set vds_list [dict get $header grid vds]
    set vsb_list [dict get $header grid vsb]
    lassign [dict get $header grid vgs] start stop step
    set points [expr {int(round(($stop - $start) / $step)) + 1}]
    set expected [expr {[llength $lengths] * [llength $vds_list] * [llength $vsb_list] * $points}]
    set lines [dict get $header lines]
    if {[llength $lines] != $expected} {
        return -code error "table $path holds [llength $lines] rows, its grid needs $expected"
    }

    foreach name $columns {
        set data($name) {}
    }
    set row 0
    foreach length $lengths {
        foreach vds $vds_list {
            foreach vsb $vsb_list {
                for {set point 0} {$point < $points} {incr point} {
                    set fields [split [lindex $lines $row] \t]
                    if {[llength $fields] != [llength $columns]
                            || [lindex $fields 0] != $length || [lindex $fields 1] != $vds
                            || [lindex $fields 2] != $vsb
                            || abs([lindex $fields 3] - ($start + $point * $step)) > 1e-6} {
                        return -code error "table $path row [expr {$row + 1}] is off the grid: [lindex $lines $row]"
                    }
                    foreach name $columns value $fields {
                        lappend data($name) $value
                    }
                    incr row
                }
            }
        }
    }

    dict unset header lines
    set table [dict merge $header [dict create \
        lengths $lengths vds $vds_list vsb $vsb_list \
        vgs_start $start vgs_step $step points $points data [array get data]]]
    dict set table_cache $stamp $table
    return $table
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

# Index and fraction of x between grid points; outside the grid is an error.
proc ::kagtune::bracket {device axis values x unit} {
    set first [lindex $values 0]
    set last [lindex $values end]
    set tolerance [expr {1e-9 * max(1.0, abs($last))}]
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        return -code error "$device: $axis $x$unit is outside the table grid $first..$last$unit"
    }
    set count [llength $values]
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$x <= [lindex $values [expr {$index + 1}]]} {
            break
        }
    }
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    set fraction [expr {min(1.0, max(0.0, ($x - $low) / double($high - $low)))}]
    return [list $index $fraction]
}

proc ::kagtune::quantity_column {quantity} {
    variable columns
    foreach name [concat $columns gain] {
        if {[string equal -nocase $name $quantity]} {
            return [expr {$name eq "gain" ? "gm_gds" : $name}]
        }
    }
    return -code error "quantity $quantity is not known (known: [join [lrange $columns 3 end] {, }], gain)"
}

# Position along the VGS axis of one curve where the mode's column meets
# the target. gm/ID is searched from strong inversion down, ID/W from the
# bottom up, so each meets its monotone branch first.
proc ::kagtune::curve_position {table device offset mode target context} {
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
            set curve [lrange [dict get $table data gm_id] $offset [expr {$offset + $points - 1}]]
            for {set index [expr {$points - 1}]} {$index > 0} {incr index -1} {
                set high [lindex $curve $index]
                set low [lindex $curve [expr {$index - 1}]]
                if {($target - $low) * ($target - $high) <= 0 && $low != $high} {
                    return [expr {$index - 1 + ($target - $low) / ($high - $low)}]
                }
            }
            set top [tcl::mathfunc::max {*}$curve]
            return -code error [format "%s: gmid %s 1/V is outside the table range %.4g..%.4g 1/V at %s" \
                $device $target [lindex $curve end] $top $context]
        }
        id_w {
            set curve [lrange [dict get $table data ID_W] $offset [expr {$offset + $points - 1}]]
            for {set index 1} {$index < $points} {incr index} {
                set high [lindex $curve $index]
                set low [lindex $curve [expr {$index - 1}]]
                if {($target - $low) * ($target - $high) <= 0 && $low != $high} {
                    return [expr {$index - 1 + ($target - $low) / ($high - $low)}]
                }
            }
            return -code error [format "%s: id_w %s A/um is outside the table range %.4g..%.4g A/um at %s" \
                $device $target [lindex $curve 0] [lindex $curve end] $context]
        }
    }
}

proc ::kagtune::curve_value {table column offset position} {
    if {$column eq "VGS"} {
        return [expr {[dict get $table vgs_start] + $position * [dict get $table vgs_step]}]
    }
    set index [expr {min(int(floor($position)), [dict get $table points] - 2)}]
    set fraction [expr {$position - $index}]
    set values [dict get $table data $column]
    set low [lindex $values [expr {$offset + $index}]]
    set high [lindex $values [expr {$offset + $index + 1}]]
    return [expr {$low + $fraction * ($high - $low)}]
}

# ------------------------------------------------------------------------------
# Public procs
# ------------------------------------------------------------------------------

# lookup DEVICE CORNER TEMP QUANTITY -l L -vds V -vsb V (-vgs V | -gmid G | -id_w I)
# Linear in L, VDS and VSB, piecewise linear along the VGS curve.
proc ::kagtune::lookup {device corner temp quantity args} {
    set defaults [dict create -l "" -vds "" -vsb "" -vgs "" -gmid "" -id_w "" -dir ""]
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
    set column [quantity_column $quantity]

    set table [table_load $device $corner $temp [dict get $options -dir]]
    lassign [bracket $device l [dict get $table lengths] $value(l) " um"] il tl
    device_check $device $value(l) [dict get $table width]
    lassign [bracket $device vds [dict get $table vds] $value(vds) " V"] id td
    lassign [bracket $device vsb [dict get $table vsb] $value(vsb) " V"] is ts
    set nvds [llength [dict get $table vds]]
    set nvsb [llength [dict get $table vsb]]
    set points [dict get $table points]

    set result 0.0
    foreach {dl wl} [list 0 [expr {1 - $tl}] 1 $tl] {
        foreach {dd wd} [list 0 [expr {1 - $td}] 1 $td] {
            foreach {ds ws} [list 0 [expr {1 - $ts}] 1 $ts] {
                set weight [expr {$wl * $wd * $ws}]
                if {$weight == 0} {
                    continue
                }
                set jl [expr {$il + $dl}]
                set jd [expr {$id + $dd}]
                set js [expr {$is + $ds}]
                set offset [expr {(($jl * $nvds + $jd) * $nvsb + $js) * $points}]
                set context [format "L=%g um VDS=%g V VSB=%g V" [lindex [dict get $table lengths] $jl] \
                    [lindex [dict get $table vds] $jd] [lindex [dict get $table vsb] $js]]
                set position [curve_position $table $device $offset $mode $target $context]
                set result [expr {$result + $weight * [curve_value $table $column $offset $position]}]
            }
        }
    }
    return $result
}

# Width (um) and drain current (A) that give gm at the wanted gm/ID.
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
    set id_w [lookup $device $corner $temp ID_W -gmid $gmid -l [dict get $options -l] \
        -vds [dict get $options -vds] -vsb [dict get $options -vsb] -dir [dict get $options -dir]]
    set current [expr {$gm / $gmid}]
    set width [expr {$current / $id_w}]
    set wmin [dict get [device_limits $device] wmin]
    if {$width < $wmin} {
        return -code error [format "%s: W=%.4g um for gm=%g S at gmid=%g is below Wmin %s um" \
            $device $width $gm $gmid [format_um $wmin]]
    }
    return [dict create w $width id $current]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc ::kagtune::cmd_lookup {arguments} {
    set usage "usage: kagtune lookup DEVICE QUANTITY|size --l L --vds V --vsb V\
        (--vgs V | --gmid G | --id_w I) \[--gm GM\] \[--corner tt\] \[--temp 27\] \[--dir DIR\]"
    set defaults [dict create --l "" --vds "" --vsb "" --vgs "" --gmid "" --id_w "" --gm "" \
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
    foreach key {l vds vsb vgs gmid id_w dir} {
        if {[dict get $options --$key] ne ""} {
            lappend ask -$key [dict get $options --$key]
        }
    }
    return [format %.6g [lookup $device $corner $temp $quantity {*}$ask]]
}
