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

set tiny_arguments [list --device nfet_01v8_lvt,pfet_01v8_lvt --corner tt --temp 27 --l 0.35,0.5 \
    --w 5 --vds 0.1,0.9 --vsb 0,0.4 --vgs "0 1.8 0.05" -j 2 --out $tiny]
set tiny_rows [expr {2 * 2 * 2 * 37}]

proc tiny_path {device} {
    return [::kagtune::table_path $::tiny $device tt 27]
}

proc tiny_grid {} {
    return [dict create l {0.35 0.5} jumps {} w 5 vds {0.1 0.9} vsb {0 0.4} vgs {0 1.8 0.05} width 5]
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
    set header [lrange [lines_of [tiny_path nfet_01v8_lvt]] 0 24]
    set models [lindex [exec sha256sum [::kagtune::kit_file models]] 0]
    set library [lindex [exec sha256sum [::kagtune::kit_file library]] 0]
    list [expr {"# kit \$PDK_ROOT/sky130A" in $header}] \
        [expr {"# sha256 models_fet.spice $models" in $header}] \
        [expr {"# sha256 sky130.lib.spice $library" in $header}] \
        [expr {"# grid l 0.35 0.5" in $header}] \
        [expr {"# grid w 5" in $header}] \
        [expr {"# grid vgs 0 1.8 0.05" in $header}] \
        [llength [lsearch -all -glob $header "# command kagtune tables --device*"]]
} -result {1 1 1 1 1 1 1}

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
    ::kagtune::cmd_tables [list --device pfet_01v8_lvt --l 0.3,0.5 --w 5 --out [file join $scratch never]]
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

test tables-3.1.1 {a changed grid rebuilds every table of the old grid} -body {
    set regrid [file join $scratch regrid]
    file delete -force $regrid
    file copy $tiny $regrid
    set arguments $tiny_arguments
    lset arguments [expr {[lsearch -exact $arguments --vds] + 1}] 0.1,0.9,1.8
    lset arguments [expr {[lsearch -exact $arguments --out] + 1}] $regrid
    set report [::kagtune::cmd_tables $arguments]
    set path [::kagtune::table_path $regrid nfet_01v8_lvt tt 27]
    list [regexp {rebuild \S+nfet_01v8_lvt_tt_27.tsv: table \S+ has another vds grid} $report] \
        [regexp {rebuild \S+pfet_01v8_lvt_tt_27.tsv: table \S+ has another vds grid} $report] \
        [llength [lsearch -all [split $report \n] "built *"]] \
        [expr {"# grid vds 0.1 0.9 1.8" in [lines_of $path]}] [lindex [lines_of $path] end]
} -result [list 1 1 2 1 "# rows [expr {$tiny_rows * 3 / 2}]"]

test tables-3.2 {the command line reports a failed deck} -body {
    set status [catch {exec [info nameofexecutable] $kagtune tables --device nfet_01v8_lvt \
        --vgs "0 1.8 0" --out [file join $scratch never] 2>@1} output]
    list $status [string match "kagtune: grid vgs of nfet_01v8_lvt is not start stop step*" $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Grid of the real tables
# ------------------------------------------------------------------------------

test tables-4.1 {neighbouring lengths at most 1.4x apart} -body {
    lmap device $::kagtune::devices {
        set lengths [dict get [::kagtune::table_grid $device] l]
        set worst 0
        foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
            set worst [expr {max($worst, $high / $low)}]
        }
        expr {$worst <= 1.4 + 1e-12}
    }
} -result {1 1 1}

test tables-4.1.1 {VDS reaches the leakage point, its top points at most 1.4x apart} -body {
    lmap device $::kagtune::devices {
        set vds [dict get [::kagtune::table_grid $device] vds]
        list [lindex $vds end] [expr {[lindex $vds end] >= 1.68}] \
            [expr {[lindex $vds end] / [lindex $vds end-1] <= 1.4 && [lindex $vds end-1] / [lindex $vds end-2] <= 1.4}]
    }
} -result {{1.8 1 1} {1.8 1 1} {1.8 1 1}}

test tables-4.2 {both lvt grids reach 4 um, the native stays inside its bins} -body {
    set nfet [dict get [::kagtune::table_grid nfet_01v8_lvt] l]
    set pfet [dict get [::kagtune::table_grid pfet_01v8_lvt] l]
    set native [dict get [::kagtune::table_grid nfet_03v3_nvt] l]
    set limits [::kagtune::device_limits nfet_03v3_nvt]
    list [expr {[lindex $nfet end] >= 4}] [expr {[lindex $pfet end] >= 4}] \
        [expr {[lindex $native 0] >= [dict get $limits lmin] && [lindex $native end] < [dict get $limits lmax]}]
} -result {1 1 1}

test tables-4.3 {every grid size takes a model bin; neighbouring widths share one W bin} -body {
    lmap device $::kagtune::devices {
        set grid [::kagtune::table_grid $device]
        ::kagtune::grid_check $device $grid
        set widths [dict get $grid w]
        set shared 1
        foreach low [lrange $widths 0 end-1] high [lrange $widths 1 end] {
            if {[::kagtune::width_bin $device $low] ne [::kagtune::width_bin $device [expr {$high * (1 - 1e-6)}]]} {
                set shared 0
            }
        }
        set shared
    }
} -result {1 1 1}

test tables-4.4 {a W grid stepping over a bin edge is refused} -body {
    set grid [::kagtune::table_grid nfet_01v8_lvt]
    dict set grid w {1 5 7}
    ::kagtune::grid_check nfet_01v8_lvt $grid
} -returnCodes error -result {grid w of nfet_01v8_lvt steps over the W bin edge 3 um between 1 and 5 um}

test tables-4.5 {a jump without a length just below it is refused} -body {
    set grid [::kagtune::table_grid nfet_03v3_nvt]
    dict set grid l {0.5 0.55 0.6 0.7 0.8 0.9}
    ::kagtune::grid_check nfet_03v3_nvt $grid
} -returnCodes error -result {grid l of nfet_03v3_nvt must hold the jump 0.6 um and a length within 0.1% below it}

# ID on both sides of every bin edge inside each grid, at every corner and
# temperature. An edge where ID steps by more than 1% must be a listed
# jump, and each listed jump must step by more than 1% somewhere.
proc edge_steps {} {
    global scratch
    set jobs {}
    foreach corner $::kagtune::corners {
        foreach temp $::kagtune::temps {
            set lines [list "* bin edges $corner $temp" {*}[lindex [::kagtune::model_lines $corner] 0] \
                ".temp $temp" "vn dn gn 0.6" "vgn gn 0 0.6" "vp dp gp -0.6" "vgp gp 0 -0.7" \
                "vv dv gv 0.6" "vgv gv 0 0.3"]
            set prints {}
            set index 0
            foreach device $::kagtune::devices node {n p v} {
                set grid [::kagtune::table_grid $device]
                set lengths [dict get $grid l]
                set widths [dict get $grid w]
                set sizes {}
                foreach bin [::kagtune::device_bins $device] {
                    lassign $bin -> l0 l1 w0 w1
                    foreach edge [list $l0 $l1] {
                        if {$edge > [lindex $lengths 0] && $edge < [lindex $lengths end]} {
                            lappend sizes [list l [format %g $edge] [lindex $widths end-1]]
                        }
                    }
                    foreach edge [list $w0 $w1] {
                        if {$edge > [lindex $widths 0] && $edge < [lindex $widths end]} {
                            lappend sizes [list w [format %g $edge] [lindex $lengths end-1]]
                        }
                    }
                }
                foreach size [lsort -unique $sizes] {
                    lassign $size axis edge other
                    foreach side {0.99999 1.00001} {
                        set value [expr {$edge * $side}]
                        lassign [expr {$axis eq "l" ? [list $value $other] : [list $other $value]}] l w
                        lappend lines "x$index d$node g$node 0 0 sky130_fd_pr__$device l=$l w=$w nf=1"
                        lappend prints "$device $axis $edge $side" "@m.x$index.msky130_fd_pr__$device\[id\]"
                        incr index
                    }
                }
            }
            lappend lines ".control" "set num_threads=1" "op"
            foreach {label vector} $prints {
                lappend lines "echo \"$label \$&$vector\""
            }
            lappend lines ".endc" ".end" ""
            lappend jobs [dict create name edges_${corner}_$temp deck [join $lines \n]]
        }
    }
    set results [::kagtune::run_pool $jobs [::kagtune::core_count] [file join $scratch edges]]
    set steps [dict create]
    dict for {name result} $results {
        if {[dict get $result status] ne "ok"} {
            error "$name: [dict get $result message]"
        }
        set log [::kagtune::read_text [file join [dict get $result folder] $name.log]]
        set found 0
        foreach {-> device axis edge side value} [regexp -all -inline -line \
                {^(\S+) (l|w) (\S+) (\S+) (\S+)$} $log] {
            incr found
            if {$side eq "0.99999"} {
                set below $value
                continue
            }
            set step [expr {abs($value - $below) / abs($below)}]
            set key [list $device $axis $edge]
            if {![dict exists $steps $key] || [dict get $steps $key] < $step} {
                dict set steps $key $step
            }
        }
        if {$found == 0} {
            error "$name: no edge printed"
        }
    }
    return $steps
}

test tables-4.6 {listed jumps are the bin edges where the kit's ID steps by more than 1%} -body {
    set steps [edge_steps]
    set report {}
    dict for {key step} $steps {
        lassign $key device axis edge
        set listed [expr {$axis eq "l" && [lsearch -real [dict get [::kagtune::table_grid $device] jumps] $edge] >= 0}]
        puts [format "%s %s = %s um: largest step %.2f%%%s" $device $axis $edge [expr {100 * $step}] \
            [expr {$listed ? " (listed jump)" : ""}]]
        if {$listed != ($step > 0.01)} {
            lappend report [format "%s %s %s: step %.2f%%, listed %d" $device $axis $edge [expr {100 * $step}] $listed]
        }
    }
    set report
} -result {}

# ------------------------------------------------------------------------------
# Stopped builds and failing workers
# ------------------------------------------------------------------------------

set resume [file join $scratch resume]
set resume_arguments [list --device nfet_01v8_lvt,pfet_01v8_lvt --corner tt,ss,ff --temp -40,27 \
    --l 0.5,0.75,1 --w 3,5 --vgs "0 1.8 0.01" -j 1 --out $resume]

proc complete_tables {folder} {
    set complete {}
    foreach path [lsort [glob -nocomplain -directory $folder *.tsv]] {
        if {[catch {::kagtune::table_read $path}]} {
            return -code error "half table [file tail $path]"
        }
        lappend complete [file tail $path]
    }
    return $complete
}

test tables-5.1 {a stopped build resumes with the missing decks alone, leaving no half table} -body {
    file delete -force $resume
    file mkdir $resume
    set log [file join $scratch resume.log]
    set pid [exec setsid [info nameofexecutable] $kagtune tables {*}$resume_arguments >& $log &]

    # stop after two tables of the twelve
    set waited 0
    while {[llength [glob -nocomplain -directory $resume *.tsv]] < 2 && $waited < 600} {
        after 50
        incr waited
    }
    exec kill -KILL -- -$pid
    after 500
    set stopped [complete_tables $resume]
    set decks_done 0
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        foreach corner {tt ss ff} {
            if {"${device}_${corner}_-40.tsv" in $stopped && "${device}_${corner}_27.tsv" in $stopped} {
                incr decks_done
            }
        }
    }

    set report [split [::kagtune::cmd_tables $resume_arguments] \n]
    set built [llength [lsearch -all $report "built *"]]
    set kept [llength [lsearch -all $report "kept *"]]
    puts "stopped with [llength $stopped] of 12 tables ($decks_done decks whole); rerun built $built decks, kept $kept tables"
    list [expr {[llength $stopped] >= 2 && [llength $stopped] < 12}] \
        [expr {$built == 6 - $decks_done}] [expr {$kept == [llength $stopped]}] \
        [llength [complete_tables $resume]] [glob -nocomplain -directory $resume *.tmp]
} -result {1 1 1 12 {}}

test tables-5.2 {a half file left by a stopped build is removed} -body {
    set path [file join $resume nfet_01v8_lvt_tt_27.tsv.tmp]
    write_lines $path [lrange [lines_of [file join $resume nfet_01v8_lvt_tt_27.tsv]] 0 100]
    set report [::kagtune::cmd_tables $resume_arguments]
    list [llength [lsearch -all [split $report \n] "kept *"]] [file exists $path]
} -result {12 0}

# A scratch kit whose tt parameters lack nfet_01v8_lvt's threshold switch,
# so that ngspice stops on an undefined parameter.
proc broken_kit {} {
    global scratch
    set root [file join $scratch brokenkit]
    set base [file join $root sky130A libs.tech combined]
    file delete -force $root
    file mkdir [file join $base continuous]
    set source [file dirname [::kagtune::kit_file library]]
    file copy [file join $source sky130.lib.spice] $base
    foreach path [glob -directory [file join $source continuous] *.spice] {
        file copy $path [file join $base continuous]
    }
    set path [file join $base continuous parameters_fet_tt.spice]
    write_lines $path [lsearch -all -inline -not [lines_of $path] {*sw_vth0_sky130_fd_pr__nfet_01v8_lvt *}]
    return $root
}

test tables-5.3 {a worker whose ngspice fails is refused by name, nothing written} -body {
    set root [broken_kit]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set out [file join $scratch broken]
    file delete -force $out
    set status [catch {::kagtune::cmd_tables [list --device nfet_01v8_lvt,pfet_01v8_lvt --corner tt \
        --temp 27 --l 0.35,0.5 --w 5 --vds 0.1,0.9 --vsb 0,0.4 --vgs "0 1.8 0.05" -j 2 --out $out]} message]
    set ::env(PDK_ROOT) $saved
    list $status [string match "table build failed: table_nfet_01v8_lvt_tt: *ngspice*" $message] \
        [string match "*table_pfet_01v8_lvt_tt*" $message] \
        [lsort [lmap path [glob -nocomplain -directory $out *.tsv*] {file tail $path}]]
} -result {1 1 0 pfet_01v8_lvt_tt_27.tsv}

test tables-5.4 {a finish step that fails is reported with its last line} -body {
    set results [::kagtune::run_pool [list [dict create name finish \
        deck "* finish\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n" \
        finish [list [info nameofexecutable] << "puts {collect: no sweep file}\nexit 1\n"]]] 1 \
        [file join $scratch finish]]
    list [dict get $results finish status] [dict get $results finish message]
} -result {failed {collect: no sweep file}}

# ------------------------------------------------------------------------------
# Corner decks with their passives
# ------------------------------------------------------------------------------

test tables-6.1 {a corner's passives are swapped as sign-off pairs them} -body {
    set deck [::kagtune::corner_deck ss high]
    list [regexp {parameters_fet_ss\.spice} $deck] [regexp {parameters_res_high\.spice} $deck] \
        [regexp {parameters_cap_high\.spice} $deck] [regexp {res_nom|cap_nom} $deck]
} -result {1 1 1 0}

test tables-6.2 {typical passives stay as the section has them} -body {
    set deck [::kagtune::corner_deck ff typical]
    list [regexp {parameters_fet_ff\.spice} $deck] [regexp {parameters_res_nom\.spice} $deck] \
        [regexp {res_low} $deck]
} -result {1 1 0}

test tables-6.3 {an unknown passive corner or transistor corner is refused} -body {
    list [catch {::kagtune::corner_deck ss medium} first] $first \
        [catch {::kagtune::corner_deck nokit high} second] [string match "corner nokit is not known*" $second]
} -result {1 {passive corner "medium" is not one of typical, high, low} 1 1}

cleanupTests
