# ------------------------------------------------------------------------------
# leakage.test - off current at VGS = 0 from the tables
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set tool [file dirname [file dirname [file normalize [info script]]]]
set project [file dirname $tool]
lappend auto_path [file join $tool lib]
package require kagtune

set kagtune [file join $tool kagtune]
set scratch [file join $project build tests leakage]
file delete -force $scratch
file mkdir $scratch

# Real ff tables of both lvt devices: kept when valid, built otherwise.
set tables [file join $project build tables]
set lvt {nfet_01v8_lvt pfet_01v8_lvt}
set grids [dict create]
foreach device $lvt {
    dict set grids $device [::kagtune::table_grid $device]
}
puts [join [::kagtune::build_tables $lvt ff $::kagtune::temps $grids [::kagtune::core_count] $tables \
    "kagtune tables (from leakage.test)"] \n]

# Tiny tables: the nfet's VGS axis starts above 0, the pfet's at 0.
set tiny [file join $scratch tiny]
set tiny_grids [dict create \
    nfet_01v8_lvt {l {0.35 0.5} jumps {} w 5 vds {0.9 1.8} vsb {0 0.4} vgs {0.05 1.8 0.05} width 5} \
    pfet_01v8_lvt {l {0.35 0.5} jumps {} w 5 vds {0.9 1.8} vsb {0 0.4} vgs {0 1.8 0.05} width 5}]
puts [join [::kagtune::build_tables $lvt ff 125 $tiny_grids 2 $tiny "kagtune tables (tiny, leakage.test)"] \n]

proc off {device args} {
    return [::kagtune::off_current $device ff 125 {*}$args -dir $::tables]
}

proc refusal {device args} {
    catch {off $device {*}$args} message
    return $message
}

proc near {value reference {tolerance 1e-9}} {
    return [expr {abs($value - $reference) <= $tolerance * abs($reference)}]
}

proc row_current {path pattern} {
    set rows [lsearch -all -inline -regexp [split [::kagtune::read_text $path] \n] $pattern]
    if {[llength $rows] != 1} {
        error "$path: [llength $rows] rows match $pattern"
    }
    return [lindex [split [lindex $rows 0] \t] 5]
}

# Copy of a tiny table with the VGS = 0 value of one curve replaced.
proc edited_table {name value} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set source [::kagtune::table_path $::tiny pfet_01v8_lvt ff 125]
    set lines [split [string trimright [::kagtune::read_text $source] \n] \n]
    set index [lsearch -regexp $lines "^0.35\t5\t0.9\t0\t0.0000\t"]
    set fields [split [lindex $lines $index] \t]
    lset fields 5 $value
    lset lines $index [join $fields \t]
    set channel [open [::kagtune::table_path $folder pfet_01v8_lvt ff 125] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# ------------------------------------------------------------------------------
# Grid points and interpolation
# ------------------------------------------------------------------------------

test leakage-1.1 {a grid point returns the VGS = 0 row times W, six digits kept} -body {
    set stored [row_current [file join $tables nfet_01v8_lvt_ff_125.tsv] "^0.5\t5\t1.8\t0\t0.0000\t"]
    list [regexp {^[1-9]\.[0-9]{5}e-[0-9]+$} $stored] [expr {$stored > 1e-15}] \
        [near [off nfet_01v8_lvt -l 0.5 -w 5 -vds 1.8] [expr {5 * $stored}]]
} -result {1 1 1}

test leakage-1.2 {between VDS points ID is geometric, not linear} -body {
    set low [off nfet_01v8_lvt -l 0.15 -w 5 -vds 1.2]
    set high [off nfet_01v8_lvt -l 0.15 -w 5 -vds 1.6]
    set middle [off nfet_01v8_lvt -l 0.15 -w 5 -vds 1.4]
    set top [off nfet_01v8_lvt -l 0.15 -w 5 -vds 1.8]
    list [near $middle [expr {sqrt($low * $high)}]] [expr {$middle < 0.98 * ($low + $high) / 2}] \
        [near [off nfet_01v8_lvt -l 0.15 -w 5 -vds 1.7] [expr {sqrt($high * $top)}]]
} -result {1 1 1}

test leakage-1.3 {between L points log(ID) is linear in 1/L} -body {
    set low [off pfet_01v8_lvt -l 0.64 -w 5 -vds 1.2]
    set high [off pfet_01v8_lvt -l 0.87 -w 5 -vds 1.2]
    set length [expr {1.0 / (0.6 / 0.64 + 0.4 / 0.87)}]
    near [off pfet_01v8_lvt -l $length -w 5 -vds 1.2] [expr {$low ** 0.6 * $high ** 0.4}]
} -result 1

test leakage-1.4 {W is the total width, read at the finger width W/nf} -body {
    list [near [off pfet_01v8_lvt -l 0.35 -w 10 -nf 2 -vds 1.68] \
            [expr {2 * [off pfet_01v8_lvt -l 0.35 -w 5 -vds 1.68]}]] \
        [near [off nfet_01v8_lvt -l 0.5 -w 8 -nf 2 -vds 1.68] \
            [expr {2 * [off nfet_01v8_lvt -l 0.5 -w 4 -vds 1.68]}]]
} -result {1 1}

test leakage-1.5 {off current rises with temperature, asked in both orders} -body {
    set bias [list -l 0.5 -w 5 -vds 1.68 -dir $tables]
    set rising [lmap temp {-40 27 125} {::kagtune::off_current nfet_01v8_lvt ff $temp {*}$bias}]
    set falling [lmap temp {125 27 -40} {::kagtune::off_current nfet_01v8_lvt ff $temp {*}$bias}]
    list [expr {[lsort -real -increasing $rising] eq $rising}] [expr {[lreverse $falling] eq $rising}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test leakage-2.1 {VDS at both edges kept, just past both refused} -body {
    list [string is double [off nfet_01v8_lvt -l 0.5 -w 5 -vds 0.05]] \
        [string is double [off nfet_01v8_lvt -l 0.5 -w 5 -vds 1.8]] \
        [refusal nfet_01v8_lvt -l 0.5 -w 5 -vds 0.0499] \
        [refusal nfet_01v8_lvt -l 0.5 -w 5 -vds 1.8001]
} -result {1 1 {nfet_01v8_lvt: vds 0.0499 V is outside the table grid 0.05..1.8 V} {nfet_01v8_lvt: vds 1.8001 V is outside the table grid 0.05..1.8 V}}

test leakage-2.2 {a missing table is refused} -body {
    ::kagtune::off_current nfet_01v8_lvt ff 125 -l 0.5 -w 5 -vds 1.68 -dir [file join $scratch none]
} -returnCodes error -match glob -result {table *none/nfet_01v8_lvt_ff_125.tsv does not exist; run kagtune tables}

test leakage-2.3 {a temperature without a table is refused, not interpolated} -body {
    ::kagtune::off_current nfet_01v8_lvt ff 100 -l 0.5 -w 5 -vds 1.68 -dir $tables
} -returnCodes error -match glob -result {nfet_01v8_lvt: no table at ff, 100 C in *; tables exist at -40, 27, 125 C (temperatures are not interpolated)}

test leakage-2.4 {a finger just past the W grid is refused} -body {
    list [refusal pfet_01v8_lvt -l 0.35 -w 7.01 -vds 1.68] [refusal pfet_01v8_lvt -l 0.35 -w 10 -vds 1.68] \
        [refusal pfet_01v8_lvt -l 0.35 -w 1.98 -nf 2 -vds 1.68]
} -result {{pfet_01v8_lvt: w 7.01 um is outside the table grid 1..7 um} {pfet_01v8_lvt: w 10.0 um is outside the table grid 1..7 um} {pfet_01v8_lvt: w 0.99 um is outside the table grid 1..7 um}}

test leakage-2.5 {a finger count that is not a whole positive number} -body {
    lmap fingers {0 1.5 two} {refusal pfet_01v8_lvt -l 0.35 -w 5 -nf $fingers -vds 1.68}
} -result {{off_current: -nf must be a whole number of fingers, not "0"} {off_current: -nf must be a whole number of fingers, not "1.5"} {off_current: -nf must be a whole number of fingers, not "two"}}

test leakage-2.6 {L below Lmin and an unknown device} -body {
    list [refusal pfet_01v8_lvt -l 0.34 -w 5 -vds 1.68] [refusal nfet_01v8 -l 0.5 -w 5 -vds 1.68]
} -result {{pfet_01v8_lvt L=0.34 um W=5 um: L below Lmin 0.35 um} {device nfet_01v8 is not known (known: nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt)}}

test leakage-2.7 {missing and garbled options} -body {
    list [refusal pfet_01v8_lvt -l 0.35 -w 5] [refusal pfet_01v8_lvt -l 0.35 -w 5x -vds 1.68]
} -result {{off_current: -vds is required} {off_current -w is not a number: "5x"}}

test leakage-2.8 {a table whose VGS axis starts above 0 is refused} -body {
    ::kagtune::off_current nfet_01v8_lvt ff 125 -l 0.5 -w 5 -vds 1.8 -dir $tiny
} -returnCodes error -result {nfet_01v8_lvt: vgs 0 V is outside the table grid 0.05..1.8 V}

test leakage-2.9 {a current at the table floor is refused} -body {
    ::kagtune::off_current pfet_01v8_lvt ff 125 -l 0.35 -w 5 -vds 0.9 -dir [edited_table floor 1e-30]
} -returnCodes error -match glob -result {pfet_01v8_lvt: ID/W at VGS=0 V is at the table floor (*e-30 A/um) at L=0.35 um W=5 um VDS=0.9 V VSB=0 V}

test leakage-2.10 {a garbled current is refused} -body {
    ::kagtune::off_current pfet_01v8_lvt ff 125 -l 0.35 -w 5 -vds 0.9 -dir [edited_table garbled 1.2.3e-9]
} -returnCodes error -match glob -result {table *garbled/pfet_01v8_lvt_ff_125.tsv row * has a garbled ID_W: *1.2.3e-9*}

test leakage-2.11 {the tiny pfet table is read where it is whole} -body {
    set stored [row_current [::kagtune::table_path $tiny pfet_01v8_lvt ff 125] "^0.35\t5\t0.9\t0\t0.0000\t"]
    near [::kagtune::off_current pfet_01v8_lvt ff 125 -l 0.35 -w 5 -vds 0.9 -dir $tiny] [expr {5 * $stored}]
} -result 1

# ------------------------------------------------------------------------------
# Known points against a direct .op
# ------------------------------------------------------------------------------

proc known_points {} {
    set path [file join $::project tests cases leakage off_current_points.txt]
    set columns {device corner temp l w nf vds id_a}
    set points {}
    foreach line [split [::kagtune::read_text $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [split $line \t]
        if {$fields eq $columns} {
            continue
        }
        if {[llength $fields] != [llength $columns]
                || [lsearch -not -regexp [lrange $fields 2 end] {^[0-9.eE+-]+$}] >= 0} {
            error "$path: garbled line \"$line\""
        }
        lappend points $fields
    }
    if {[llength $points] == 0} {
        error "$path holds no point"
    }
    return $points
}

test leakage-3.1 {ff, 125 C, |VDS| 1.68 V: within 10% of a direct .op} -body {
    set verdicts {}
    foreach point [known_points] {
        lassign $point device corner temp l w nf vds reference
        set value [::kagtune::off_current $device $corner $temp -l $l -w $w -nf $nf -vds $vds -dir $tables]
        set error [expr {($value - $reference) / $reference}]
        puts [format "%s L=%s W=%s nf=%s: table %.4g A, op %.4g A, error %+.1f%%" $device $l $w $nf \
            $value $reference [expr {100 * $error}]]
        lappend verdicts [expr {abs($error) <= 0.10 ? "within" : [format "off %+.1f%%" [expr {100 * $error}]]}]
    }
    set verdicts
} -result {within within within within within}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test leakage-4.1 {leakage command prints the off current} -body {
    set output [exec [info nameofexecutable] $kagtune leakage --device pfet_01v8_lvt --corner ff \
        --temp 125 --l 0.35 --w 10 --nf 2 --vds 1.68 --dir $tables]
    list [regexp {^off_current_a = (\S+)$} $output -> value] \
        [near $value [off pfet_01v8_lvt -l 0.35 -w 10 -nf 2 -vds 1.68] 1e-3]
} -result {1 1}

test leakage-4.2 {leakage command fails just past the VDS grid} -body {
    list [catch {exec [info nameofexecutable] $kagtune leakage --device nfet_01v8_lvt --corner ff \
        --temp 125 --l 0.5 --w 5 --vds 1.801 --dir $tables 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {kagtune: nfet_01v8_lvt: vds 1.801 V is outside the table grid 0.05..1.8 V}}

test leakage-4.3 {leakage command fails on a missing table} -body {
    list [catch {exec [info nameofexecutable] $kagtune leakage --device nfet_01v8_lvt --corner ff \
        --temp 125 --l 0.5 --w 5 --vds 1.68 --dir [file join $scratch none] 2>@1} output] \
        [string match "kagtune: table *none/nfet_01v8_lvt_ff_125.tsv does not exist; run kagtune tables" \
            [lindex [split $output \n] 0]]
} -result {1 1}

test leakage-4.4 {leakage command needs every size and the bias} -body {
    list [catch {exec [info nameofexecutable] $kagtune leakage --device nfet_01v8_lvt --corner ff \
        --temp 125 --l 0.5 --vds 1.68 2>@1} output] [lindex [split $output ";"] 0]
} -result {1 {kagtune: leakage: --w is required}}

cleanupTests
