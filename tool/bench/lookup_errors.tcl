# ------------------------------------------------------------------------------
# lookup_errors.tcl - table error at the mid-length points
# ------------------------------------------------------------------------------

set tool [file dirname [file dirname [file normalize [info script]]]]
set defaults [dict create --lib [file join $tool lib] --tables [file join [file dirname $tool] build tables] \
    --cases [file join [file dirname $tool] tests cases lookup] --list 0]
set options $defaults
foreach {key value} $argv {
    if {![dict exists $defaults $key]} {
        puts stderr "lookup_errors: unknown option \"$key\" (known: [join [dict keys $defaults] {, }])"
        exit 2
    }
    dict set options $key $value
}
lappend auto_path [file normalize [dict get $options --lib]]
package require kagtune

proc median {values} {
    set values [lsort -real $values]
    set count [llength $values]
    if {$count == 0} {
        return NaN
    }
    if {$count % 2} {
        return [lindex $values [expr {$count / 2}]]
    }
    return [expr {([lindex $values [expr {$count / 2 - 1}]] + [lindex $values [expr {$count / 2}]]) / 2.0}]
}

# Cases are asked without -w, so the library given reads its own table width
# (5 um in the old and the new tables alike).
set errors [dict create id {} gm {} gds {}]
set refused {}
set total 0
foreach device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
    set path [file join [dict get $options --cases] mid_length_$device.txt]
    foreach line [split [::kagtune::read_text $path] \n] {
        if {[regexp {^\s*(#|$)} $line] || [string match l\t* $line]} {
            continue
        }
        lassign [split $line \t] l w vgs vds vsb id gm gds
        incr total
        set bias [list -l $l -vds $vds -vsb $vsb -vgs $vgs -dir [dict get $options --tables]]
        if {$w != 5} {
            puts stderr "lookup_errors: $path holds W=$w, this script compares at 5 um only"
            exit 1
        }
        if {[catch {
            set table_id [expr {[::kagtune::lookup $device tt 27 ID_W {*}$bias] * $w}]
            set table_gm [expr {[::kagtune::lookup $device tt 27 gm_id {*}$bias] * $table_id}]
            set table_gds [expr {[::kagtune::lookup $device tt 27 gds_id {*}$bias] * $table_id}]
        } problem]} {
            lappend refused "$device L=$l: $problem"
            continue
        }
        set row [format "%s L=%s VGS=%s VDS=%s" $device $l $vgs $vds]
        foreach quantity {id gm gds} value [list $table_id $table_gm $table_gds] reference [list $id $gm $gds] {
            set error [expr {100.0 * abs($value - $reference) / $reference}]
            dict lappend errors $quantity $error
            append row [format " %s %+.2f%%" $quantity [expr {100.0 * ($value - $reference) / $reference}]]
        }
        if {[dict get $options --list]} {
            puts $row
        }
    }
}

puts "library [dict get $options --lib], tables [dict get $options --tables]"
puts [format "cases %d, answered %d, refused %d" $total [expr {$total - [llength $refused]}] [llength $refused]]
foreach quantity {id gm gds} {
    set values [dict get $errors $quantity]
    puts [format "%-4s median %.2f%%  worst %.2f%%" $quantity [median $values] [tcl::mathfunc::max {*}$values]]
}
foreach line $refused {
    puts "refused: $line"
}
