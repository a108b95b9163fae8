# ------------------------------------------------------------------------------
# lookup.test - interpolation, grid edges and a second simulation
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set tool [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $tool lib]
package require kagtune

set kagtune [file join $tool kagtune]
set scratch [file join [file dirname $tool] build tests lookup]
file delete -force $scratch
file mkdir $scratch

# Real tt tables: kept when valid, built otherwise.
set tables [file join [file dirname $tool] build tables]
set grids [dict create]
foreach device $::kagtune::devices {
    dict set grids $device [::kagtune::table_grid $device]
}
puts [join [::kagtune::build_tables $::kagtune::devices tt 27 $grids 3 $tables \
    "kagtune tables (from lookup.test)"] \n]

proc ask {device quantity args} {
    return [::kagtune::lookup $device tt 27 $quantity {*}$args -dir $::tables]
}

proc refusal {device quantity args} {
    catch {ask $device $quantity {*}$args} message
    return $message
}

proc copy_lines {from to script} {
    set lines [split [string trimright [::kagtune::read_text $from] \n] \n]
    set lines [apply [list lines $script] $lines]
    set channel [open $to w]
    puts $channel [join $lines \n]
    close $channel
}

proc near {value reference {tolerance 1e-9}} {
    return [expr {abs($value - $reference) <= $tolerance * max(abs($reference), 1e-30)}]
}

set nfet [list -l 0.5 -vds 0.6 -vsb 0]

# ------------------------------------------------------------------------------
# Grid points and interpolation
# ------------------------------------------------------------------------------

test lookup-1.1 {a grid point returns the table row} -body {
    set row [exec grep -P "^0.5\t0.6\t0\t0.9000\t" [file join $tables nfet_01v8_lvt_tt_27.tsv]]
    set fields [split $row \t]
    list [near [ask nfet_01v8_lvt ID_W {*}$nfet -vgs 0.9] [lindex $fields 4]] \
        [near [ask nfet_01v8_lvt gm_id {*}$nfet -vgs 0.9] [lindex $fields 5]]
} -result {1 1}

test lookup-1.2 {linear between VDS points} -body {
    set low [ask nfet_01v8_lvt ID_W -l 0.5 -vds 0.6 -vsb 0 -vgs 0.7]
    set high [ask nfet_01v8_lvt ID_W -l 0.5 -vds 0.9 -vsb 0 -vgs 0.7]
    near [ask nfet_01v8_lvt ID_W -l 0.5 -vds 0.75 -vsb 0 -vgs 0.7] [expr {($low + $high) / 2}]
} -result 1

test lookup-1.3 {linear between L points} -body {
    set low [ask pfet_01v8_lvt gm_id -l 0.5 -vds 0.6 -vsb 0.2 -vgs 0.8]
    set high [ask pfet_01v8_lvt gm_id -l 0.75 -vds 0.6 -vsb 0.2 -vgs 0.8]
    near [ask pfet_01v8_lvt gm_id -l 0.6 -vds 0.6 -vsb 0.2 -vgs 0.8] [expr {0.6 * $low + 0.4 * $high}]
} -result 1

test lookup-1.4 {gm/ID and VGS invert each other} -body {
    set vgs [ask nfet_01v8_lvt VGS {*}$nfet -gmid 12]
    near [ask nfet_01v8_lvt gm_id {*}$nfet -vgs $vgs] 12 1e-3
} -result 1

test lookup-1.5 {a higher gm/ID needs a lower VGS, in both orders} -body {
    set low [ask nfet_01v8_lvt VGS {*}$nfet -gmid 8]
    set high [ask nfet_01v8_lvt VGS {*}$nfet -gmid 16]
    list [expr {$low > $high}] [expr {[ask nfet_01v8_lvt VGS {*}$nfet -gmid 16] < [ask nfet_01v8_lvt VGS {*}$nfet -gmid 8]}]
} -result {1 1}

test lookup-1.6 {ID/W asks give the matching VGS} -body {
    set current [ask nfet_03v3_nvt ID_W -l 0.7 -vds 0.9 -vsb 0.2 -vgs 0.6]
    near [ask nfet_03v3_nvt VGS -l 0.7 -vds 0.9 -vsb 0.2 -id_w $current] 0.6 1e-3
} -result 1

test lookup-1.7 {gain is gm/gds} -body {
    expr {[ask nfet_01v8_lvt gain {*}$nfet -gmid 10] == [ask nfet_01v8_lvt gm_gds {*}$nfet -gmid 10]}
} -result 1

test lookup-1.8 {size_for gives W and ID from gm and gm/ID} -body {
    set size [::kagtune::size_for nfet_01v8_lvt tt 27 -gm 1e-4 -gmid 12 {*}$nfet -dir $tables]
    set current [ask nfet_01v8_lvt ID_W {*}$nfet -gmid 12]
    list [near [dict get $size id] [expr {1e-4 / 12}]] \
        [near [expr {[dict get $size w] * $current}] [dict get $size id]]
} -result {1 1}

test lookup-1.9 {size_for refuses a width below Wmin} -body {
    ::kagtune::size_for nfet_01v8_lvt tt 27 -gm 1e-7 -gmid 5 {*}$nfet -dir $tables
} -returnCodes error -match glob -result {nfet_01v8_lvt: W=* um for gm=1e-07 S at gmid=5 is below Wmin 0.42 um}

# ------------------------------------------------------------------------------
# Grid edges
# ------------------------------------------------------------------------------

test lookup-2.1 {L edges of the grid are kept} -body {
    list [string is double [ask nfet_01v8_lvt ID_W -l 0.15 -vds 0.6 -vsb 0 -vgs 0.9]] \
        [string is double [ask nfet_01v8_lvt ID_W -l 2 -vds 0.6 -vsb 0 -vgs 0.9]]
} -result {1 1}

test lookup-2.2 {L just below the grid} -body {
    refusal nfet_01v8_lvt ID_W -l 0.1499 -vds 0.6 -vsb 0 -vgs 0.9
} -result {nfet_01v8_lvt: l 0.1499 um is outside the table grid 0.15..2 um}

test lookup-2.3 {L just above the grid} -body {
    refusal nfet_01v8_lvt ID_W -l 2.001 -vds 0.6 -vsb 0 -vgs 0.9
} -result {nfet_01v8_lvt: l 2.001 um is outside the table grid 0.15..2 um}

test lookup-2.4 {VDS just past both edges} -body {
    list [refusal nfet_01v8_lvt ID_W -l 0.5 -vds 0.0499 -vsb 0 -vgs 0.9] \
        [refusal nfet_01v8_lvt ID_W -l 0.5 -vds 1.6001 -vsb 0 -vgs 0.9]
} -result {{nfet_01v8_lvt: vds 0.0499 V is outside the table grid 0.05..1.6 V} {nfet_01v8_lvt: vds 1.6001 V is outside the table grid 0.05..1.6 V}}

test lookup-2.5 {VSB just past both edges} -body {
    list [refusal pfet_01v8_lvt ID_W -l 0.5 -vds 0.6 -vsb -0.001 -vgs 0.9] \
        [refusal pfet_01v8_lvt ID_W -l 0.5 -vds 0.6 -vsb 0.601 -vgs 0.9]
} -result {{pfet_01v8_lvt: vsb -0.001 V is outside the table grid 0..0.6 V} {pfet_01v8_lvt: vsb 0.601 V is outside the table grid 0..0.6 V}}

test lookup-2.6 {VGS just past both edges} -body {
    list [refusal nfet_03v3_nvt ID_W -l 0.6 -vds 0.6 -vsb 0 -vgs -0.001] \
        [refusal nfet_03v3_nvt ID_W -l 0.6 -vds 0.6 -vsb 0 -vgs 1.801]
} -result {{nfet_03v3_nvt: vgs -0.001 V is outside the table grid 0..1.8 V} {nfet_03v3_nvt: vgs 1.801 V is outside the table grid 0..1.8 V}}

test lookup-2.7 {native L just past both grid edges} -body {
    list [refusal nfet_03v3_nvt ID_W -l 0.499 -vds 0.6 -vsb 0 -vgs 0.9] \
        [refusal nfet_03v3_nvt ID_W -l 0.901 -vds 0.6 -vsb 0 -vgs 0.9]
} -result {{nfet_03v3_nvt: l 0.499 um is outside the table grid 0.5..0.9 um} {nfet_03v3_nvt: l 0.901 um is outside the table grid 0.5..0.9 um}}

test lookup-2.8 {gm/ID beyond weak inversion} -body {
    refusal nfet_01v8_lvt VGS {*}$nfet -gmid 60
} -match glob -result {nfet_01v8_lvt: gmid 60.0 1/V is outside the table range *..* 1/V at L=0.5 um VDS=0.6 V VSB=0 V}

test lookup-2.9 {gm/ID below strong inversion} -body {
    refusal nfet_01v8_lvt VGS {*}$nfet -gmid 0.1
} -match glob -result {nfet_01v8_lvt: gmid 0.1 1/V is outside the table range *}

test lookup-2.10 {one bias axis exactly} -body {
    list [refusal nfet_01v8_lvt ID_W {*}$nfet] [refusal nfet_01v8_lvt ID_W {*}$nfet -vgs 0.5 -gmid 10]
} -result {{lookup: give exactly one of -vgs, -gmid, -id_w} {lookup: give exactly one of -vgs, -gmid, -id_w}}

test lookup-2.11 {unknown quantity} -body {
    refusal nfet_01v8_lvt gm {*}$nfet -vgs 0.5
} -match glob -result {quantity gm is not known*}

# ------------------------------------------------------------------------------
# Refused tables
# ------------------------------------------------------------------------------

test lookup-3.1 {a truncated table is refused by name} -body {
    set folder [file join $scratch truncated]
    file mkdir $folder
    copy_lines [file join $tables nfet_01v8_lvt_tt_27.tsv] [file join $folder nfet_01v8_lvt_tt_27.tsv] {
        lrange $lines 0 end-500
    }
    ::kagtune::lookup nfet_01v8_lvt tt 27 ID_W {*}$nfet -vgs 0.9 -dir $folder
} -returnCodes error -match glob -result {table *truncated/nfet_01v8_lvt_tt_27.tsv is truncated: no row count line}

test lookup-3.2 {a header naming another device is refused} -body {
    set folder [file join $scratch swapped]
    file mkdir $folder
    file copy -force [file join $tables nfet_01v8_lvt_tt_27.tsv] [file join $folder pfet_01v8_lvt_tt_27.tsv]
    ::kagtune::lookup pfet_01v8_lvt tt 27 ID_W {*}$nfet -vgs 0.9 -dir $folder
} -returnCodes error -match glob -result {table *swapped/pfet_01v8_lvt_tt_27.tsv is for device nfet_01v8_lvt, not pfet_01v8_lvt}

test lookup-3.3 {a stale table is refused} -body {
    set folder [file join $scratch stale]
    file mkdir $folder
    copy_lines [file join $tables nfet_01v8_lvt_tt_27.tsv] [file join $folder nfet_01v8_lvt_tt_27.tsv] {
        lmap line $lines {regsub {^# sha256 sky130.lib.spice \S+} $line "# sha256 sky130.lib.spice [string repeat f 64]"}
    }
    ::kagtune::lookup nfet_01v8_lvt tt 27 ID_W {*}$nfet -vgs 0.9 -dir $folder
} -returnCodes error -match glob -result {table *stale/nfet_01v8_lvt_tt_27.tsv is stale: sky130.lib.spice has changed since it was built}

test lookup-3.4 {a missing table is refused} -body {
    ::kagtune::lookup nfet_01v8_lvt ss 27 ID_W {*}$nfet -vgs 0.9 -dir [file join $scratch none]
} -returnCodes error -match glob -result {table *none/nfet_01v8_lvt_ss_27.tsv does not exist; run kagtune tables}

test lookup-3.5 {a row off the grid is refused} -body {
    set folder [file join $scratch offgrid]
    file mkdir $folder
    copy_lines [file join $tables nfet_01v8_lvt_tt_27.tsv] [file join $folder nfet_01v8_lvt_tt_27.tsv] {
        set index [lsearch -regexp $lines {^0.5\t0.6\t0\t0.9000\t}]
        lset lines $index [regsub {^0.5\t0.6\t0\t0.9000} [lindex $lines $index] "0.5\t0.6\t0\t0.9100"]
        set lines
    }
    ::kagtune::lookup nfet_01v8_lvt tt 27 ID_W {*}$nfet -vgs 0.9 -dir $folder
} -returnCodes error -match glob -result {table *offgrid/nfet_01v8_lvt_tt_27.tsv row * is off the grid: 0.5*0.9100*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test lookup-4.1 {lookup command prints the value} -body {
    set output [exec [info nameofexecutable] $kagtune lookup nfet_01v8_lvt ID_W --l 0.5 --vds 0.6 \
        --vsb 0 --vgs 0.9 --dir $tables]
    near $output [ask nfet_01v8_lvt ID_W {*}$nfet -vgs 0.9] 1e-5
} -result 1

test lookup-4.2 {lookup command fails off the grid} -body {
    list [catch {exec [info nameofexecutable] $kagtune lookup nfet_01v8_lvt ID_W --l 0.5 --vds 1.7 \
        --vsb 0 --vgs 0.9 --dir $tables 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {kagtune: nfet_01v8_lvt: vds 1.7 V is outside the table grid 0.05..1.6 V}}

test lookup-4.3 {lookup command sizes} -body {
    exec [info nameofexecutable] $kagtune lookup nfet_01v8_lvt size --gm 1e-4 --gmid 12 --l 0.5 \
        --vds 0.6 --vsb 0 --dir $tables
} -match regexp -result {^w_um = [0-9.]+\nid_a = 8.333e-06$}

# ------------------------------------------------------------------------------
# Second simulation of one point
# ------------------------------------------------------------------------------

# Each device is sized by the tables to the given width at an off-grid
# bias on a grid L, then simulated alone with .op at the looked-up VGS.
proc hand_check {width} {
    global tables scratch
    set points {
        nfet_01v8_lvt {-l 0.5  -vds 0.75 -vsb 0.2} 12
        pfet_01v8_lvt {-l 0.75 -vds 0.9  -vsb 0.3} 10
        nfet_03v3_nvt {-l 0.6  -vds 1.0  -vsb 0.1} 15
    }
    set deck [list "* lookup hand check" ".lib [::kagtune::kit_file library] tt" ".temp 27"]
    set vectors {}
    set index 0
    foreach {device bias gmid} $points {
        set sign [expr {[string match p* $device] ? -1 : 1}]
        set id_w [ask $device ID_W {*}$bias -gmid $gmid]
        set gm [expr {$gmid * $id_w * $width}]
        set size [::kagtune::size_for $device tt 27 -gm $gm -gmid $gmid {*}$bias -dir $tables]
        set vgs [ask $device VGS {*}$bias -gmid $gmid]
        set expected($device) [list $gm [dict get $size id]]
        lappend deck \
            "x$index d$index g$index 0 b$index sky130_fd_pr__$device l=[dict get $bias -l] w=[format %.6g [dict get $size w]] nf=1" \
            "vg$index g$index 0 [expr {$sign * $vgs}]" \
            "vd$index d$index 0 [expr {$sign * [dict get $bias -vds]}]" \
            "vb$index b$index 0 [expr {-$sign * [dict get $bias -vsb]}]"
        lappend vectors "@m.x$index.msky130_fd_pr__$device\[gm\]" "@m.x$index.msky130_fd_pr__$device\[id\]"
        incr index
    }
    lappend deck ".control" "set num_threads=1" "op" "print [join $vectors]" ".endc" ".end" ""
    set results [::kagtune::run_pool [list [dict create name handcheck deck [join $deck \n]]] 1 \
        [file join $scratch run$width]]
    if {[dict get $results handcheck status] ne "ok"} {
        error [dict get $results handcheck message]
    }
    set log [::kagtune::read_text [file join [dict get $results handcheck folder] handcheck.log]]
    set report {}
    set index 0
    foreach {device bias gmid} $points {
        foreach quantity {gm id} reference $expected($device) {
            if {![regexp "@m.x$index.msky130_fd_pr__$device\\\[$quantity\\\] = (\\S+)" $log -> value]} {
                error "no $quantity of $device in the .op log"
            }
            set error [expr {abs(abs($value) - $reference) / $reference}]
            puts [format "W=%s um %s %s table %.4g op %.4g error %.2f%%" $width $device $quantity $reference \
                [expr {abs($value)}] [expr {100 * $error}]]
            lappend report [expr {$error < 0.03}]
        }
        incr index
    }
    return $report
}

test lookup-5.1 {sized at W = 6 um, gm and ID agree with a direct .op within 3%} -body {
    hand_check 6
} -result {1 1 1 1 1 1}

test lookup-5.2 {at the table width, gm and ID agree with a direct .op within 3%} -body {
    hand_check 5
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Known pfet point
# ------------------------------------------------------------------------------

# Key and value lines of a point taken once from ngspice; comments skipped.
proc known_point {path} {
    set point [dict create]
    foreach line [split [::kagtune::read_text $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> key value]} {
            error "$path: garbled line \"$line\""
        }
        dict set point $key $value
    }
    foreach key {device corner temp l w vgs vds vsb id gm gds} {
        if {![dict exists $point $key]} {
            error "$path: no $key"
        }
    }
    return $point
}

# The table is read by magnitude, so the signed pfet bias is given as sizes.
test lookup-6.1 {known pfet point: ID and gm within 5%, gds within 10% of a direct .op} -body {
    set point [known_point [file join [file dirname $tool] tests cases lookup pfet_known_point.txt]]
    set device [dict get $point device]
    set bias [list -l [dict get $point l] -vds [expr {abs([dict get $point vds])}] \
        -vsb [expr {abs([dict get $point vsb])}] -vgs [expr {abs([dict get $point vgs])}]]
    set ask [list ::kagtune::lookup $device [dict get $point corner] [dict get $point temp]]
    set id [expr {[{*}$ask ID_W {*}$bias -dir $tables] * [dict get $point w]}]
    set gm [expr {[{*}$ask gm_id {*}$bias -dir $tables] * $id}]
    set gds [expr {[{*}$ask gds_id {*}$bias -dir $tables] * $id}]
    set verdicts {}
    foreach quantity {id gm gds} value [list $id $gm $gds] limit {0.05 0.05 0.10} {
        set reference [expr {abs([dict get $point $quantity])}]
        set error [expr {abs($value - $reference) / $reference}]
        puts [format "%s %s table %.4g op %.4g error %.2f%%" $device $quantity $value $reference \
            [expr {100 * $error}]]
        lappend verdicts $quantity [expr {$error <= $limit ? "within" : [format "off %.1f%%" [expr {100 * $error}]]}]
    }
    set verdicts
} -result {id within gm within gds within}

cleanupTests
