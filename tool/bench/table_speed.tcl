# ------------------------------------------------------------------------------
# table_speed.tcl - table build time against per-point runs
# ------------------------------------------------------------------------------

set tool [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $tool lib]
package require kagtune

set defaults [dict create -j 2 --device [join $::kagtune::devices ,] --points 0 \
    --out [file join [file dirname $tool] build bench]]
lassign [::kagtune::options table_speed $argv $defaults] options positional
if {[llength $positional] > 0} {
    puts stderr "table_speed: unexpected argument \"[lindex $positional 0]\""
    exit 2
}
set workers [dict get $options -j]
set chosen [::kagtune::split_list [dict get $options --device]]
set limit [dict get $options --points]
if {![string is integer -strict $limit] || $limit < 0} {
    puts stderr "table_speed: --points must be 0 (all) or a positive count"
    exit 2
}
set out [file normalize [dict get $options --out]]
file delete -force $out
file mkdir $out
set library [::kagtune::kit_file library]

# ------------------------------------------------------------------------------
# Peak memory
# ------------------------------------------------------------------------------

set timer [expr {[file executable /usr/bin/time] ? "/usr/bin/time" : ""}]

proc prefix {} {
    global timer
    if {$timer eq ""} {
        return {}
    }
    return [list $timer -v -a -o peak.txt]
}

proc peak_start {} {
    global timer peak_ps
    set peak_ps 0
    if {$timer eq ""} {
        set ::peak_after [after 100 peak_sample]
    }
}

proc peak_sample {} {
    global peak_ps
    if {![catch {exec ps -o rss= -C ngspice} sizes]} {
        foreach size $sizes {
            set peak_ps [expr {max($peak_ps, $size)}]
        }
    }
    set ::peak_after [after 100 peak_sample]
}

# Largest resident set of any one ngspice under the folder, in MB.
proc peak_stop {folder} {
    global timer peak_ps
    if {$timer eq ""} {
        catch {after cancel $::peak_after}
        return [expr {$peak_ps / 1024.0}]
    }
    set peak 0
    set runs 0
    foreach file [glob -nocomplain -directory $folder -join * * peak.txt] {
        foreach {-> size} [regexp -all -inline {Maximum resident set size \(kbytes\): (\d+)} \
                [::kagtune::read_text $file]] {
            set peak [expr {max($peak, $size)}]
            incr runs
        }
    }
    if {$runs == 0} {
        error "no peak memory recorded under $folder"
    }
    return [expr {$peak / 1024.0}]
}

proc timed {script} {
    set start [clock milliseconds]
    uplevel 1 $script
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Sum of run times; fails on any failed run.
proc core_seconds {results} {
    set total 0.0
    dict for {name result} $results {
        if {[dict get $result status] ne "ok"} {
            error "$name failed: [dict get $result message]"
        }
        set total [expr {$total + [dict get $result seconds]}]
    }
    return $total
}

# ------------------------------------------------------------------------------
# Floor: library load only
# ------------------------------------------------------------------------------

# One deck a device, each loading the library and solving a one-resistor op.
set jobs {}
foreach device $chosen {
    lappend jobs [dict create name load_$device deck [join [list "* library load only" \
        ".lib $library tt" "v1 a 0 1" "r1 a 0 1k" ".control" "set num_threads=1" "op" ".endc" ".end" ""] \n]]
}
set single_time [timed {
    set single_core [core_seconds [::kagtune::run_pool [lrange $jobs 0 0] 1 \
        [file join $out single run] [prefix]]]
}]
peak_start
set floor_time [timed {
    set floor_core [core_seconds [::kagtune::run_pool $jobs $workers [file join $out floor run] [prefix]]]
}]
set floor_peak [peak_stop [file join $out floor]]

# ------------------------------------------------------------------------------
# Table set: one deck a device
# ------------------------------------------------------------------------------

set grids [dict create]
foreach device $chosen {
    dict set grids $device [::kagtune::table_grid $device]
}
peak_start
set table_time [timed {
    set report [::kagtune::build_tables $chosen tt 27 $grids $workers [file join $out tables] \
        "tool/bench/table_speed.tcl" 1 [prefix]]
}]
set table_peak [peak_stop [file join $out tables]]
set table_core 0.0
foreach line $report {
    if {[regexp {^built \S+ in ([0-9.]+) s$} $line -> seconds]} {
        set table_core [expr {$table_core + $seconds}]
    }
}

# ------------------------------------------------------------------------------
# One ngspice a (L, VDS) point
# ------------------------------------------------------------------------------

# Each run holds the same sweeps as the table deck's slice: VGS inside VSB.
set jobs {}
set total_points 0
foreach device $chosen {
    set grid [dict get $grids $device]
    set sign [expr {[string match p* $device] ? -1 : 1}]
    set vectors [lmap quantity $::kagtune::quantities {
        string map {@m.xl0. @m.x0.} [::kagtune::vector 0 $device $quantity]
    }]
    set count 0
    foreach length [dict get $grid l] {
        foreach vds [dict get $grid vds] {
            incr total_points
            if {$limit > 0 && $count >= $limit} {
                continue
            }
            incr count
            set lines [list "* point $device $length $vds" ".lib $library tt" ".temp 27" \
                "vg g 0 0" "vd d 0 [expr {$sign * $vds}]" "vb b 0 0" \
                "x0 d g 0 b sky130_fd_pr__$device l=$length w=[dict get $grid width] nf=1" \
                ".control" "set num_threads=1" "set wr_singlescale" "set appendwrite" \
                "save [join $vectors]"]
            foreach vsb [dict get $grid vsb] {
                lappend lines "alter vb dc=[expr {-$sign * $vsb}]" \
                    "dc vg 0 [expr {$sign * 1.8}] [expr {$sign * 0.01}]" \
                    "wrdata point.dat [join $vectors]" "destroy all"
            }
            lappend lines ".endc" ".end" ""
            lappend jobs [dict create name point_${device}_$count deck [join $lines \n] outputs point.dat]
        }
    }
}
peak_start
set point_time [timed {
    set point_core [core_seconds [::kagtune::run_pool $jobs $workers [file join $out points run] [prefix]]]
}]
set point_peak [peak_stop [file join $out points]]
set measured [llength $jobs]
set scale [expr {double($total_points) / $measured}]

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set decks [llength $chosen]
set floor [expr {$decks * $single_core}]
puts [format "devices %s, tt, 27 C, -j %d, peak memory from %s" [join $chosen ,] $workers \
    [expr {$timer eq "" ? "ps sampling" : "/usr/bin/time -v"}]]
puts [format "library load alone: %.1f s (one deck, one worker); floor %d x %.1f = %.1f core-s" \
    $single_core $decks $single_core $floor]
puts [format "%-38s %6s %8s %8s %8s %8s" flow runs "wall s" "core s" "x floor" "peak MB"]
puts [format "%-38s %6d %8.1f %8.1f %8.2f %8.1f" "library load only, one deck a device" $decks \
    $floor_time $floor_core [expr {$floor_core / $floor}] $floor_peak]
puts [format "%-38s %6d %8.1f %8.1f %8.2f %8.1f" "table set (one deck a device)" $decks \
    $table_time $table_core [expr {$table_core / $floor}] $table_peak]
puts [format "%-38s %6d %8.1f %8.1f %8.2f %8.1f" "one run a (L, VDS) point, measured" $measured \
    $point_time $point_core [expr {$point_core / $floor}] $point_peak]
if {$measured < $total_points} {
    puts [format "%-38s %6d %8.1f %8.1f %8.2f %8s" "one run a (L, VDS) point, scaled" $total_points \
        [expr {$point_time * $scale}] [expr {$point_core * $scale}] \
        [expr {$point_core * $scale / $floor}] -]
}
puts [format "per-point flow / table set: %.1f x wall, %.1f x core-s%s" \
    [expr {$point_time * $scale / $table_time}] [expr {$point_core * $scale / $table_core}] \
    [expr {$measured < $total_points ? " (per-point flow scaled from $measured of $total_points runs)" : ""}]]
puts [format "table set / library-load floor: %.2f x wall (same pool), %.2f x core-s" \
    [expr {$table_time / $floor_time}] [expr {$table_core / $floor}]]
