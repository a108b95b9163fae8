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

# Real tables at tt, ss and ff, every temperature: kept when valid, built
# otherwise.
set tables [file join [file dirname $tool] build tables]
set grids [dict create]
foreach device $::kagtune::devices {
    dict set grids $device [::kagtune::table_grid $device]
}
puts [join [::kagtune::build_tables $::kagtune::devices {tt ss ff} $::kagtune::temps $grids \
    [::kagtune::core_count] $tables "kagtune tables (from lookup.test)"] \n]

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
    set row [exec grep -P "^0.5\t5\t0.6\t0\t0.9000\t" [file join $tables nfet_01v8_lvt_tt_27.tsv]]
    set fields [split $row \t]
    list [near [ask nfet_01v8_lvt ID_W {*}$nfet -vgs 0.9] [lindex $fields 5]] \
        [near [ask nfet_01v8_lvt gm_id {*}$nfet -vgs 0.9] [lindex $fields 6]]
} -result {1 1}

test lookup-1.2 {linear between VDS points} -body {
    set low [ask nfet_01v8_lvt ID_W -l 0.5 -vds 0.6 -vsb 0 -vgs 0.7]
    set high [ask nfet_01v8_lvt ID_W -l 0.5 -vds 0.9 -vsb 0 -vgs 0.7]
    near [ask nfet_01v8_lvt ID_W -l 0.5 -vds 0.75 -vsb 0 -vgs 0.7] [expr {($low + $high) / 2}]
} -result 1

test lookup-1.2.1 {between VSB points at fixed VGS: ID/W geometric, gm/ID linear} -body {
    set bias [list -l 0.5 -vds 0.6 -vgs 0.55]
    set low [ask nfet_01v8_lvt ID_W {*}$bias -vsb 0.2]
    set high [ask nfet_01v8_lvt ID_W {*}$bias -vsb 0.4]
    set gm_low [ask nfet_01v8_lvt gm_id {*}$bias -vsb 0.2]
    set gm_high [ask nfet_01v8_lvt gm_id {*}$bias -vsb 0.4]
    list [near [ask nfet_01v8_lvt ID_W {*}$bias -vsb 0.25] [expr {$low ** 0.75 * $high ** 0.25}]] \
        [near [ask nfet_01v8_lvt gm_id {*}$bias -vsb 0.25] [expr {0.75 * $gm_low + 0.25 * $gm_high}]]
} -result {1 1}

test lookup-1.3 {linear in 1/L between L points} -body {
    set low [ask pfet_01v8_lvt gm_id -l 0.64 -vds 0.6 -vsb 0.2 -vgs 0.8]
    set high [ask pfet_01v8_lvt gm_id -l 0.87 -vds 0.6 -vsb 0.2 -vgs 0.8]
    set length [expr {1.0 / (0.6 / 0.64 + 0.4 / 0.87)}]
    near [ask pfet_01v8_lvt gm_id -l $length -vds 0.6 -vsb 0.2 -vgs 0.8] [expr {0.6 * $low + 0.4 * $high}]
} -result 1

test lookup-1.3.1 {caps per width linear in L} -body {
    set low [ask pfet_01v8_lvt cgg_w -l 0.64 -vds 0.6 -vsb 0.2 -vgs 0.8]
    set high [ask pfet_01v8_lvt cgg_w -l 0.87 -vds 0.6 -vsb 0.2 -vgs 0.8]
    near [ask pfet_01v8_lvt cgg_w -l [expr {0.6 * 0.64 + 0.4 * 0.87}] -vds 0.6 -vsb 0.2 -vgs 0.8] \
        [expr {0.6 * $low + 0.4 * $high}]
} -result 1

test lookup-1.3.2 {linear in 1/W between W points} -body {
    set low [ask nfet_01v8_lvt ID_W {*}$nfet -vgs 0.7 -w 3]
    set high [ask nfet_01v8_lvt ID_W {*}$nfet -vgs 0.7 -w 5]
    set width [expr {1.0 / (0.25 / 3 + 0.75 / 5)}]
    near [ask nfet_01v8_lvt ID_W {*}$nfet -vgs 0.7 -w $width] [expr {0.25 * $low + 0.75 * $high}]
} -result 1

test lookup-1.3.3 {no W named reads the table width, 5 um} -body {
    expr {[ask nfet_01v8_lvt ID_W {*}$nfet -vgs 0.7] == [ask nfet_01v8_lvt ID_W {*}$nfet -vgs 0.7 -w 5]}
} -result 1

test lookup-1.3.4 {no interpolation across the native's jump at 0.6 um} -body {
    set below [ask nfet_03v3_nvt ID_W -l 0.5999 -vds 0.3 -vsb 0 -vgs 0.3]
    set above [ask nfet_03v3_nvt ID_W -l 0.6 -vds 0.3 -vsb 0 -vgs 0.3]
    list [near [ask nfet_03v3_nvt ID_W -l 0.59995 -vds 0.3 -vsb 0 -vgs 0.3] $below] \
        [expr {$below > 1.2 * $above}]
} -result {1 1}

test lookup-1.3.5 {grid points on both sides of the nfet's jump at 0.25 um} -body {
    set below [ask nfet_01v8_lvt ID_W -l 0.2499 {*}[lrange $nfet 2 end] -vgs 0.6]
    set above [ask nfet_01v8_lvt ID_W -l 0.25 {*}[lrange $nfet 2 end] -vgs 0.6]
    set middle [ask nfet_01v8_lvt ID_W -l 0.23 {*}[lrange $nfet 2 end] -vgs 0.6]
    set low [ask nfet_01v8_lvt ID_W -l 0.21 {*}[lrange $nfet 2 end] -vgs 0.6]
    set fraction [expr {(1 / 0.23 - 1 / 0.21) / (1 / 0.2499 - 1 / 0.21)}]
    list [near $middle [expr {$low + $fraction * ($below - $low)}]] [expr {$below != $above}]
} -result {1 1}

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
    set current [ask nfet_01v8_lvt ID_W {*}$nfet -gmid 12 -w [dict get $size w]]
    list [near [dict get $size id] [expr {1e-4 / 12}]] \
        [near [expr {[dict get $size w] * $current}] [dict get $size id] 1e-5]
} -result {1 1}

test lookup-1.8.1 {size_for reads the table at the width it returns} -body {
    set size [::kagtune::size_for nfet_01v8_lvt tt 27 -gm 5e-4 -gmid 12 {*}$nfet -dir $tables]
    set current [ask nfet_01v8_lvt ID_W {*}$nfet -gmid 12 -w [dict get $size w]]
    list [expr {[dict get $size w] > 5 && [dict get $size w] < 7}] \
        [near [expr {[dict get $size w] * $current}] [dict get $size id] 1e-5]
} -result {1 1}

test lookup-1.8.2 {size_for refuses a width past the W grid} -body {
    ::kagtune::size_for nfet_01v8_lvt tt 27 -gm 3e-3 -gmid 12 {*}$nfet -dir $tables
} -returnCodes error -match glob -result {nfet_01v8_lvt: w * um for gm=0.003 S at gmid=12 is outside the table grid 1..7 um}

test lookup-1.10 {ID/W falls as gm/ID rises, asked in both orders} -body {
    set bias [list -l 0.8 -w 4 -vds 0.7 -vsb 0.1]
    set rising [lmap gmid {6 9 12 15 18 21} {ask nfet_01v8_lvt ID_W {*}$bias -gmid $gmid}]
    set falling [lmap gmid {21 18 15 12 9 6} {ask nfet_01v8_lvt ID_W {*}$bias -gmid $gmid}]
    list [expr {[lsort -real -decreasing $rising] eq $rising}] \
        [expr {[lsort -real -increasing $falling] eq $falling}] [expr {[lreverse $falling] eq $rising}]
} -result {1 1 1}

test lookup-1.11 {VGS rises smoothly with ID/W between VGS grid points} -body {
    set bias [list -l 0.5 -vds 0.6 -vsb 0]
    set low [ask nfet_01v8_lvt ID_W {*}$bias -vgs 0.45]
    set high [ask nfet_01v8_lvt ID_W {*}$bias -vgs 0.475]
    set middle [ask nfet_01v8_lvt VGS {*}$bias -id_w [expr {sqrt($low * $high)}]]
    expr {abs($middle - 0.4625) < 0.002}
} -result 1

test lookup-1.9 {size_for refuses a width below Wmin} -body {
    ::kagtune::size_for nfet_01v8_lvt tt 27 -gm 1e-7 -gmid 5 {*}$nfet -dir $tables
} -returnCodes error -match glob -result {nfet_01v8_lvt: W=* um for gm=1e-07 S at gmid=5 is below Wmin 0.42 um}

# ------------------------------------------------------------------------------
# Grid edges
# ------------------------------------------------------------------------------

test lookup-2.1 {L edges of the grid are kept} -body {
    list [string is double [ask nfet_01v8_lvt ID_W -l 0.15 -vds 0.6 -vsb 0 -vgs 0.9]] \
        [string is double [ask nfet_01v8_lvt ID_W -l 4.2 -vds 0.6 -vsb 0 -vgs 0.9]] \
        [string is double [ask pfet_01v8_lvt ID_W -l 4 -vds 0.6 -vsb 0 -vgs 0.9]]
} -result {1 1 1}

test lookup-2.2 {L just below the grid} -body {
    refusal nfet_01v8_lvt ID_W -l 0.1499 -vds 0.6 -vsb 0 -vgs 0.9
} -result {nfet_01v8_lvt: l 0.1499 um is outside the table grid 0.15..4.2 um}

test lookup-2.3 {L just past the longest grid length of each device} -body {
    list [refusal nfet_01v8_lvt ID_W -l 4.201 -vds 0.6 -vsb 0 -vgs 0.9] \
        [refusal pfet_01v8_lvt ID_W -l 4.001 -vds 0.6 -vsb 0 -vgs 0.9] \
        [refusal nfet_03v3_nvt ID_W -l 0.9001 -vds 0.6 -vsb 0 -vgs 0.9]
} -result {{nfet_01v8_lvt: l 4.201 um is outside the table grid 0.15..4.2 um} {pfet_01v8_lvt: l 4.001 um is outside the table grid 0.35..4 um} {nfet_03v3_nvt: l 0.9001 um is outside the table grid 0.5..0.9 um}}

test lookup-2.3.1 {W just past both edges} -body {
    list [refusal nfet_01v8_lvt ID_W {*}$nfet -vgs 0.9 -w 0.999] \
        [refusal pfet_01v8_lvt ID_W {*}$nfet -vgs 0.9 -w 7.001] \
        [refusal nfet_03v3_nvt ID_W -l 0.7 -vds 0.6 -vsb 0 -vgs 0.9 -w 10.01]
} -result {{nfet_01v8_lvt: w 0.999 um is outside the table grid 1..7 um} {pfet_01v8_lvt: w 7.001 um is outside the table grid 1..7 um} {nfet_03v3_nvt: w 10.01 um is outside the table grid 1..10 um}}

test lookup-2.3.2 {a temperature without a table is refused, not interpolated} -body {
    ::kagtune::lookup nfet_01v8_lvt tt 26 ID_W {*}$nfet -vgs 0.9 -dir $tables
} -returnCodes error -match glob -result {nfet_01v8_lvt: no table at tt, 26 C in *; tables exist at -40, 27, 125 C (temperatures are not interpolated)}

test lookup-2.3.3 {a corner not in the set is refused} -body {
    catch {::kagtune::lookup nfet_01v8_lvt tf 27 ID_W {*}$nfet -vgs 0.9 -dir $tables} message
    set message
} -result {corner tf is not known (known: tt, ss, ff, sf, fs)}

test lookup-2.4 {VDS at both edges kept, just past both refused} -body {
    list [string is double [ask nfet_01v8_lvt ID_W -l 0.5 -vds 0.05 -vsb 0 -vgs 0.9]] \
        [string is double [ask nfet_01v8_lvt ID_W -l 0.5 -vds 1.8 -vsb 0 -vgs 0.9]] \
        [refusal nfet_01v8_lvt ID_W -l 0.5 -vds 0.0499 -vsb 0 -vgs 0.9] \
        [refusal nfet_01v8_lvt ID_W -l 0.5 -vds 1.8001 -vsb 0 -vgs 0.9]
} -result {1 1 {nfet_01v8_lvt: vds 0.0499 V is outside the table grid 0.05..1.8 V} {nfet_01v8_lvt: vds 1.8001 V is outside the table grid 0.05..1.8 V}}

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
} -match glob -result {nfet_01v8_lvt: gmid 60.0 1/V is outside the table range *..* 1/V at L=0.5 um W=5 um VDS=0.6 V VSB=0 V}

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
        set index [lsearch -regexp $lines {^0.5\t5\t0.6\t0\t0.9000\t}]
        lset lines $index [regsub {^0.5\t5\t0.6\t0\t0.9000} [lindex $lines $index] "0.5\t5\t0.6\t0\t0.9100"]
        set lines
    }
    ::kagtune::lookup nfet_01v8_lvt tt 27 ID_W {*}$nfet -vgs 0.9 -dir $folder
} -returnCodes error -match glob -result {table *offgrid/nfet_01v8_lvt_tt_27.tsv row * is off the grid: 0.5*0.9100*}

test lookup-3.6 {a garbled value is refused} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    copy_lines [file join $tables nfet_01v8_lvt_tt_27.tsv] [file join $folder nfet_01v8_lvt_tt_27.tsv] {
        set index [lsearch -regexp $lines {^0.5\t5\t0.6\t0\t0.9000\t}]
        set fields [split [lindex $lines $index] \t]
        lset fields 6 1.2.3
        lset lines $index [join $fields \t]
        set lines
    }
    ::kagtune::lookup nfet_01v8_lvt tt 27 ID_W {*}$nfet -vgs 0.9 -dir $folder
} -returnCodes error -match glob -result {table *garbled/nfet_01v8_lvt_tt_27.tsv row * has a garbled gm_id: *1.2.3*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test lookup-4.1 {lookup command prints the value} -body {
    set output [exec [info nameofexecutable] $kagtune lookup nfet_01v8_lvt ID_W --l 0.5 --vds 0.6 \
        --vsb 0 --vgs 0.9 --dir $tables]
    near $output [ask nfet_01v8_lvt ID_W {*}$nfet -vgs 0.9] 1e-5
} -result 1

test lookup-4.2 {lookup command fails off the grid} -body {
    list [catch {exec [info nameofexecutable] $kagtune lookup nfet_01v8_lvt ID_W --l 0.5 --vds 1.801 \
        --vsb 0 --vgs 0.9 --dir $tables 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {kagtune: nfet_01v8_lvt: vds 1.801 V is outside the table grid 0.05..1.8 V}}

test lookup-4.3 {lookup command sizes} -body {
    exec [info nameofexecutable] $kagtune lookup nfet_01v8_lvt size --gm 1e-4 --gmid 12 --l 0.5 \
        --vds 0.6 --vsb 0 --dir $tables
} -match regexp -result {^w_um = [0-9.]+\nid_a = 8.333e-06$}

# ------------------------------------------------------------------------------
# Second simulation of one point
# ------------------------------------------------------------------------------

# Each device is sized by the tables to about the given width at an
# off-grid bias, then simulated alone with .op at the VGS looked up at the
# width the sizing returned.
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
        set vgs [ask $device VGS {*}$bias -gmid $gmid -w [dict get $size w]]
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

# ------------------------------------------------------------------------------
# Halfway in 1/L between grid lengths
# ------------------------------------------------------------------------------

# Cases of tests/cases/lookup/mid_length_*.txt, one test each; bars 5% on
# ID and gm, 10% on gds.
proc mid_cases {device} {
    set path [file join [file dirname $::tool] tests cases lookup mid_length_$device.txt]
    set cases {}
    foreach line [split [::kagtune::read_text $path] \n] {
        if {[regexp {^\s*(#|$)} $line] || [string match l\t* $line]} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 8 || [lsearch -not -regexp $fields {^[0-9.eE+-]+$}] >= 0} {
            error "$path: garbled line \"$line\""
        }
        lappend cases $fields
    }
    return $cases
}

proc mid_check {device case} {
    lassign $case l w vgs vds vsb id gm gds
    set bias [list -l $l -w $w -vds $vds -vsb $vsb -vgs $vgs]
    set table_id [expr {[ask $device ID_W {*}$bias] * $w}]
    set table_gm [expr {[ask $device gm_id {*}$bias] * $table_id}]
    set table_gds [expr {[ask $device gds_id {*}$bias] * $table_id}]
    set verdicts {}
    foreach quantity {id gm gds} value [list $table_id $table_gm $table_gds] \
            reference [list $id $gm $gds] limit {0.05 0.05 0.10} {
        set error [expr {($value - $reference) / $reference}]
        lappend verdicts $quantity [expr {abs($error) <= $limit ? "within" : [format "off %+.1f%%" [expr {100 * $error}]]}]
    }
    return $verdicts
}

foreach device $::kagtune::devices {
    set number 0
    foreach case [mid_cases $device] {
        lassign $case l w vgs vds
        test lookup-7.$device.[incr number] "$device L=$l um VGS=$vgs V VDS=$vds V against a direct .op" \
            -body [list mid_check $device $case] -result {id within gm within gds within}
    }
}

test lookup-7.1 {every neighbouring pair of grid lengths has its four cases} -body {
    lmap device $::kagtune::devices {
        set lengths [dict get [::kagtune::table_grid $device] l]
        expr {[llength [mid_cases $device]] == 4 * ([llength $lengths] - 1)}
    }
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Corners and temperatures against a second simulation
# ------------------------------------------------------------------------------

# One off-grid point a device (L, W, VDS, VSB between grid points, VGS
# from the table at a moderate gm/ID), simulated with .op at the same
# corner and temperature from the full library section. The native device
# reaches no more than 9.4 1/V at ff, 125 C, so it is asked at 8.
proc corner_check {corner temp} {
    global tables scratch
    set points {
        nfet_01v8_lvt {-l 0.8 -w 4 -vds 0.7 -vsb 0.1} 12
        pfet_01v8_lvt {-l 1.4 -w 2 -vds 0.5 -vsb 0.3} 12
        nfet_03v3_nvt {-l 0.75 -w 6 -vds 1.0 -vsb 0.1} 8
    }
    set deck [list "* lookup corner check $corner $temp" ".lib [::kagtune::kit_file library] $corner" \
        ".temp $temp"]
    set index 0
    foreach {device bias gmid} $points {
        set sign [expr {[string match p* $device] ? -1 : 1}]
        set ask [list ::kagtune::lookup $device $corner $temp]
        set vgs [{*}$ask VGS {*}$bias -gmid $gmid -dir $tables]
        set id [expr {[{*}$ask ID_W {*}$bias -vgs $vgs -dir $tables] * [dict get $bias -w]}]
        set expected($device) [list $id [expr {[{*}$ask gm_id {*}$bias -vgs $vgs -dir $tables] * $id}] \
            [expr {[{*}$ask gds_id {*}$bias -vgs $vgs -dir $tables] * $id}]]
        lappend deck \
            "x$index d$index g$index 0 b$index sky130_fd_pr__$device l=[dict get $bias -l] w=[dict get $bias -w] nf=1" \
            "vg$index g$index 0 [expr {$sign * $vgs}]" \
            "vd$index d$index 0 [expr {$sign * [dict get $bias -vds]}]" \
            "vb$index b$index 0 [expr {-$sign * [dict get $bias -vsb]}]"
        incr index
    }
    lappend deck ".control" "set num_threads=1" "op"
    set index 0
    foreach {device bias gmid} $points {
        foreach quantity {id gm gds} {
            lappend deck "print @m.x$index.msky130_fd_pr__$device\[$quantity\]"
        }
        incr index
    }
    lappend deck ".endc" ".end" ""
    set results [::kagtune::run_pool [list [dict create name corner deck [join $deck \n]]] 1 \
        [file join $scratch corner_${corner}_$temp]]
    if {[dict get $results corner status] ne "ok"} {
        error [dict get $results corner message]
    }
    set log [::kagtune::read_text [file join [dict get $results corner folder] corner.log]]
    set verdicts {}
    set index 0
    foreach {device bias gmid} $points {
        foreach quantity {id gm gds} reference $expected($device) limit {0.05 0.05 0.10} {
            if {![regexp "@m.x$index.msky130_fd_pr__$device\\\[$quantity\\\] = (\\S+)" $log -> value]} {
                error "no $quantity of $device in the .op log"
            }
            set error [expr {($reference - abs($value)) / abs($value)}]
            puts [format "%s %s C %s %s table %.4g op %.4g error %+.2f%%" $corner $temp $device $quantity \
                $reference [expr {abs($value)}] [expr {100 * $error}]]
            lappend verdicts [expr {abs($error) <= $limit ? "within" : [format "off %+.1f%%" [expr {100 * $error}]]}]
        }
        incr index
    }
    return $verdicts
}

test lookup-8.1 {ss, -40 C: ID and gm within 5%, gds within 10% of a direct .op} -body {
    corner_check ss -40
} -result {within within within within within within within within within}

test lookup-8.2 {ff, 125 C: ID and gm within 5%, gds within 10% of a direct .op} -body {
    corner_check ff 125
} -result {within within within within within within within within within}

test lookup-8.3 {corners and temperatures read their own tables, in both orders} -body {
    set bias [list -l 0.8 -w 4 -vds 0.7 -vsb 0.1 -vgs 0.7 -dir $tables]
    set slow [::kagtune::lookup nfet_01v8_lvt ss -40 ID_W {*}$bias]
    set fast [::kagtune::lookup nfet_01v8_lvt ff 125 ID_W {*}$bias]
    set typical [::kagtune::lookup nfet_01v8_lvt tt 27 ID_W {*}$bias]
    list [expr {$slow != $typical && $fast != $typical}] \
        [expr {[::kagtune::lookup nfet_01v8_lvt ss -40 ID_W {*}$bias] == $slow}]
} -result {1 1}

cleanupTests
