# ------------------------------------------------------------------------------
# tables.test - table build, header and refusals
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set tool [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $tool lib]
package require kagtune

set kagtune [file join $tool kagtune]
set scratch [file join [file dirname $tool] build tests tables]
set tiny [file join $scratch tiny]
file delete -force $scratch
file mkdir $scratch

set tiny_arguments [list --device nfet_01v8_lvt,pfet_01v8_lvt --l 0.35,0.5 --vds 0.1,0.9 \
    --vsb 0,0.4 --vgs "0 1.8 0.05" -j 2 --out $tiny]
set tiny_rows [expr {2 * 2 * 2 * 37}]

proc tiny_path {device} {
    return [::kagtune::table_path $::tiny $device tt 27]
}

proc tiny_grid {} {
    return [dict create l {0.35 0.5} vds {0.1 0.9} vsb {0 0.4} vgs {0 1.8 0.05} width 5]
}

proc lines_of {path} {
    return [split [string trimright [::kagtune::read_text $path] \n] \n]
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc column {path name} {
    set lines [lines_of $path]
    set index [lsearch -exact $::kagtune::columns $name]
    lmap line $lines {
        if {[string index $line 0] eq "#" || [string match L\t* $line]} continue
        lindex [split $line \t] $index
    }
}

# ------------------------------------------------------------------------------
# Tiny build
# ------------------------------------------------------------------------------

test tables-1.1 {tiny tables build} -body {
    set report [::kagtune::cmd_tables $tiny_arguments]
    list [file exists [tiny_path nfet_01v8_lvt]] [file exists [tiny_path pfet_01v8_lvt]] \
        [glob -nocomplain -directory $tiny *.tmp]
} -result {1 1 {}}

test tables-1.2 {header holds kit, hashes, grid and command} -body {
    set header [lrange [lines_of [tiny_path nfet_01v8_lvt]] 0 14]
    set models [lindex [exec sha256sum [::kagtune::kit_file models]] 0]
    set library [lindex [exec sha256sum [::kagtune::kit_file library]] 0]
    list [expr {"# kit \$PDK_ROOT/sky130A" in $header}] \
        [expr {"# sha256 models_fet.spice $models" in $header}] \
        [expr {"# sha256 sky130.lib.spice $library" in $header}] \
        [expr {"# grid l 0.35 0.5" in $header}] \
        [expr {"# grid vgs 0 1.8 0.05" in $header}] \
        [llength [lsearch -all -glob $header "# command kagtune tables --device*"]]
} -result {1 1 1 1 1 1}

test tables-1.3 {last line counts the rows} -body {
    set lines [lines_of [tiny_path nfet_01v8_lvt]]
    list [lindex $lines end] [llength [lsearch -all -regexp $lines {^[0-9]}]]
} -result [list "# rows $tiny_rows" $tiny_rows]

test tables-1.4 {pfet table holds positive magnitudes rising with VGS} -body {
    set current [column [tiny_path pfet_01v8_lvt] ID_W]
    set threshold [column [tiny_path pfet_01v8_lvt] vth]
    list [expr {[tcl::mathfunc::min {*}$current] > 0}] [expr {[lindex $current 36] > 1000 * [lindex $current 4]}] \
        [expr {[tcl::mathfunc::min {*}$threshold] > 0.2}]
} -result {1 1 1}

test tables-1.5 {nfet gm/ID falls from weak to strong inversion} -body {
    set gmid [column [tiny_path nfet_01v8_lvt] gm_id]
    list [expr {[lindex $gmid 6] > 15}] [expr {[lindex $gmid 36] < 6}]
} -result {1 1}

test tables-1.6 {a second build keeps good tables} -body {
    ::kagtune::cmd_tables $tiny_arguments
} -match glob -result "kept *nfet_01v8_lvt_tt_27.tsv\nkept *pfet_01v8_lvt_tt_27.tsv"

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test tables-2.1 {a table without its count line is truncated} -body {
    set path [file join $scratch cut.tsv]
    write_lines $path [lrange [lines_of [tiny_path nfet_01v8_lvt]] 0 end-1]
    ::kagtune::table_read $path
} -returnCodes error -match glob -result {table *cut.tsv is truncated: no row count line}

test tables-2.2 {a table with a row missing is truncated} -body {
    set path [file join $scratch short.tsv]
    set lines [lines_of [tiny_path nfet_01v8_lvt]]
    write_lines $path [lreplace $lines end-1 end-1]
    ::kagtune::table_read $path
} -returnCodes error -match glob -result "table *short.tsv is truncated: [expr {$tiny_rows - 1}] rows, count line says $tiny_rows"

test tables-2.3 {a table with an extra row is truncated} -body {
    set path [file join $scratch long.tsv]
    set lines [lines_of [tiny_path nfet_01v8_lvt]]
    write_lines $path [linsert $lines end-1 [lindex $lines end-1]]
    ::kagtune::table_read $path
} -returnCodes error -match glob -result "table *long.tsv is truncated: [expr {$tiny_rows + 1}] rows, count line says $tiny_rows"

test tables-2.4 {a header naming another device is refused} -body {
    ::kagtune::table_verify [::kagtune::table_read [tiny_path nfet_01v8_lvt]] pfet_01v8_lvt tt 27
} -returnCodes error -match glob -result {table *nfet_01v8_lvt_tt_27.tsv is for device nfet_01v8_lvt, not pfet_01v8_lvt}

test tables-2.5 {another model hash is stale} -body {
    set path [file join $scratch stale.tsv]
    write_lines $path [lmap line [lines_of [tiny_path nfet_01v8_lvt]] {
        regsub {^# sha256 models_fet.spice \S+} $line "# sha256 models_fet.spice [string repeat 0 64]"
    }]
    ::kagtune::table_verify [::kagtune::table_read $path] nfet_01v8_lvt tt 27
} -returnCodes error -match glob -result {table *stale.tsv is stale: models_fet.spice has changed since it was built}

test tables-2.6 {an empty file is refused} -body {
    set path [file join $scratch empty.tsv]
    close [open $path w]
    ::kagtune::table_read $path
} -returnCodes error -match glob -result {table *empty.tsv is truncated: no row count line}

test tables-2.7 {a grid outside the bins is refused before simulating} -body {
    ::kagtune::cmd_tables [list --device pfet_01v8_lvt --l 0.3,0.5 --out [file join $scratch never]]
} -returnCodes error -result {pfet_01v8_lvt L=0.3 um W=5 um: L below Lmin 0.35 um}

test tables-2.8 {an unknown corner is refused} -body {
    ::kagtune::cmd_tables [list --device nfet_01v8_lvt --corner xx --out [file join $scratch never]]
} -returnCodes error -result {corner xx is not known (known: tt, ss, ff, sf, fs)}

test tables-2.9 {a falling grid is refused} -body {
    ::kagtune::cmd_tables [list --device nfet_01v8_lvt --vds 0.9,0.1 --out [file join $scratch never]]
} -returnCodes error -result {grid vds of nfet_01v8_lvt must rise: 0.9 0.1}

# ------------------------------------------------------------------------------
# Rebuilds
# ------------------------------------------------------------------------------

test tables-3.1 {a stale and a truncated table are built again} -body {
    set nfet [tiny_path nfet_01v8_lvt]
    set pfet [tiny_path pfet_01v8_lvt]
    write_lines $nfet [lmap line [lines_of $nfet] {
        regsub {^# sha256 models_fet.spice \S+} $line "# sha256 models_fet.spice [string repeat 0 64]"
    }]
    write_lines $pfet [lrange [lines_of $pfet] 0 end-1]
    set report [::kagtune::cmd_tables $tiny_arguments]
    list [regexp {rebuild \S+nfet_01v8_lvt_tt_27.tsv: table \S+ is stale} $report] \
        [regexp {rebuild \S+pfet_01v8_lvt_tt_27.tsv: table \S+ is truncated} $report] \
        [::kagtune::table_state $nfet nfet_01v8_lvt tt 27 [tiny_grid]] \
        [lindex [lines_of $pfet] end]
} -result [list 1 1 ok "# rows $tiny_rows"]

test tables-3.2 {the command line reports a failed deck} -body {
    set status [catch {exec [info nameofexecutable] $kagtune tables --device nfet_01v8_lvt \
        --vgs "0 1.8 0" --out [file join $scratch never] 2>@1} output]
    list $status [string match "kagtune: grid vgs of nfet_01v8_lvt is not start stop step*" $output]
} -result {1 1}

cleanupTests
