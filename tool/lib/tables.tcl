# ------------------------------------------------------------------------------
# tables.tcl - gm/ID tables built with ngspice
# ------------------------------------------------------------------------------

namespace eval ::kagtune {
    variable corners    {tt ss ff sf fs}
    variable quantities {id gm gds vth vdsat cgg cgd cdd cgso cgdo}
    variable columns    {L VDS VSB VGS ID_W gm_id gds_id gm_gds vth vdsat cgg_w cgd_w cdd_w}
    variable hash_cache [dict create]
    variable format     "kagtune gm/ID table 2"
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

proc ::kagtune::table_grid {device} {
    switch -- $device {
        nfet_01v8_lvt {set lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 2}}
        pfet_01v8_lvt {set lengths {0.35 0.42 0.5 0.75 1 1.5 2 4}}
        nfet_03v3_nvt {set lengths {0.5 0.55 0.6 0.7 0.8 0.9}}
        default {
            return -code error "device $device has no table grid"
        }
    }
    return [dict create \
        l     $lengths \
        vds   {0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2 1.6} \
        vsb   {0 0.2 0.4 0.6} \
        vgs   {0 1.8 0.01} \
        width 5]
}

proc ::kagtune::vgs_points {grid} {
    lassign [dict get $grid vgs] start stop step
    return [expr {int(round(($stop - $start) / $step)) + 1}]
}

proc ::kagtune::grid_check {device grid} {
    foreach axis {l vds vsb} {
        set previous -Inf
        if {[llength [dict get $grid $axis]] < 2} {
            return -code error "grid $axis of $device needs at least two points"
        }
        foreach value [dict get $grid $axis] {
            set value [number "grid $axis of $device" $value]
            if {$value <= $previous} {
                return -code error "grid $axis of $device must rise: [dict get $grid $axis]"
            }
            set previous $value
        }
    }
    lassign [dict get $grid vgs] start stop step
    if {![string is double -strict $step] || $step <= 0 || $stop <= $start} {
        return -code error "grid vgs of $device is not start stop step: [dict get $grid vgs]"
    }
    foreach length [dict get $grid l] {
        device_check $device $length [dict get $grid width]
    }
}

proc ::kagtune::table_path {folder device corner temp} {
    return [file join $folder ${device}_${corner}_${temp}.tsv]
}

# ------------------------------------------------------------------------------
# Kit hashes
# ------------------------------------------------------------------------------

proc ::kagtune::file_hash {path} {
    variable hash_cache
    set stamp [list $path [file mtime $path] [file size $path]]
    if {![dict exists $hash_cache $stamp]} {
        set hash [lindex [exec sha256sum $path] 0]
        if {![regexp {^[0-9a-f]{64}$} $hash]} {
            return -code error "sha256sum gave no hash for $path"
        }
        dict set hash_cache $stamp $hash
    }
    return [dict get $hash_cache $stamp]
}

proc ::kagtune::kit_hashes {} {
    return [dict create \
        models_fet.spice  [file_hash [kit_file models]] \
        sky130.lib.spice  [file_hash [kit_file library]]]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc ::kagtune::vector {index device quantity} {
    return "@m.xl$index.msky130_fd_pr__$device\[$quantity\]"
}

proc ::kagtune::table_deck {device corner temps grid} {
    variable quantities
    set sign [expr {[string match p* $device] ? -1 : 1}]
    set lengths [dict get $grid l]
    lassign [dict get $grid vgs] start stop step

    set vectors {}
    for {set index 0} {$index < [llength $lengths]} {incr index} {
        foreach quantity $quantities {
            lappend vectors [vector $index $device $quantity]
        }
    }

    set lines [list "* kagtune table $device $corner" \
        ".lib [kit_file library] $corner" \
        ".temp [lindex $temps 0]" \
        "vg g 0 0" "vd d 0 0" "vb b 0 0"]
    set index 0
    foreach length $lengths {
        lappend lines "xl$index d g 0 b sky130_fd_pr__$device l=$length w=[dict get $grid width] nf=1"
        incr index
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set appendwrite" \
        "save [join $vectors]"
    set tindex 0
    foreach temp $temps {
        lappend lines "option temp=$temp"
        foreach vds [dict get $grid vds] {
            lappend lines "alter vd dc=[expr {$sign * $vds}]"
            foreach vsb [dict get $grid vsb] {
                lappend lines "alter vb dc=[expr {-$sign * $vsb}]" \
                    "dc vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]" \
                    "wrdata sweep_t$tindex.dat [join $vectors]" \
                    "destroy all"
            }
        }
        incr tindex
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

proc ::kagtune::table_header {device corner temp grid hashes command} {
    variable columns
    variable format
    set lines [list "# $format" "# device $device" "# corner $corner" "# temp $temp" \
        "# kit \$PDK_ROOT/sky130A"]
    dict for {name hash} $hashes {
        lappend lines "# sha256 $name $hash"
    }
    lappend lines "# width [dict get $grid width]"
    foreach axis {l vds vsb vgs} {
        lappend lines "# grid $axis [dict get $grid $axis]"
    }
    lappend lines "# units L um, V in volts, ID_W A/um, gm_id gds_id 1/V, caps F/um" \
        "# caps hold the overlaps and no junction" \
        "# command $command" [join $columns \t]
    return $lines
}

# Turns the sweep files of one deck into one table a temperature.
proc ::kagtune::table_collect {device corner temps grid command out folder job} {
    variable quantities
    set lengths [dict get $grid l]
    set vds_list [dict get $grid vds]
    set vsb_list [dict get $grid vsb]
    set points [vgs_points $grid]
    set width [dict get $grid width]
    set count [llength $quantities]
    set hashes [kit_hashes]

    set tindex 0
    foreach temp $temps {
        set sweep [file join $folder sweep_t$tindex.dat]
        if {![file exists $sweep]} {
            return -code error "ngspice wrote no $sweep for $device $corner $temp"
        }
        set rows {}
        foreach line [split [read_text $sweep] \n] {
            if {[string trim $line] ne ""} {
                lappend rows $line
            }
        }
        set expected [expr {[llength $vds_list] * [llength $vsb_list] * $points}]
        if {[llength $rows] != $expected} {
            return -code error "$sweep holds [llength $rows] rows, expected $expected"
        }
        set fields [expr {1 + $count * [llength $lengths]}]

        set path [table_path $out $device $corner $temp]
        set channel [open $path.tmp w]
        puts $channel [join [table_header $device $corner $temp $grid $hashes $command] \n]
        set written 0
        set lindex_ 0
        foreach length $lengths {
            set block 0
            foreach vds $vds_list {
                foreach vsb $vsb_list {
                    for {set point 0} {$point < $points} {incr point} {
                        set values [lindex $rows [expr {$block * $points + $point}]]
                        if {[llength $values] != $fields} {
                            close $channel
                            file delete $path.tmp
                            return -code error "$sweep row has [llength $values] fields, expected $fields"
                        }
                        set vgs [expr {abs([lindex $values 0])}]
                        set base [expr {1 + $count * $lindex_}]
                        lassign [lrange $values $base [expr {$base + $count - 1}]] \
                            id gm gds vth vdsat cgg cgd cdd cgso cgdo
                        set cgg [expr {abs($cgg) + abs($cgso) + abs($cgdo)}]
                        set cgd [expr {abs($cgd) + abs($cgdo)}]
                        set cdd [expr {abs($cdd) + abs($cgdo)}]
                        set id [expr {max(abs($id), 1e-30)}]
                        set gds [expr {max(abs($gds), 1e-30)}]
                        puts $channel [format "%g\t%g\t%g\t%.4f\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g" \
                            $length $vds $vsb $vgs [expr {$id / $width}] [expr {$gm / $id}] \
                            [expr {$gds / $id}] [expr {$gm / $gds}] [expr {abs($vth)}] \
                            [expr {abs($vdsat)}] [expr {abs($cgg) / $width}] \
                            [expr {abs($cgd) / $width}] [expr {abs($cdd) / $width}]]
                        incr written
                    }
                    incr block
                }
            }
            incr lindex_
        }
        puts $channel "# rows $written"
        close $channel
        file rename -force $path.tmp $path
        file delete $sweep
        incr tindex
    }
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Reads the header and checks the row count. Returns a dict of the header
# fields plus lines (the data rows). Truncated or foreign tables are refused.
proc ::kagtune::table_read {path} {
    variable columns
    variable format
    if {![file exists $path]} {
        return -code error "table $path does not exist; run kagtune tables"
    }
    set lines [split [string trimright [read_text $path] \n] \n]
    set last [lindex $lines end]
    if {![regexp {^# rows (\d+)$} $last -> declared]} {
        return -code error "table $path is truncated: no row count line"
    }
    if {[lindex $lines 0] ne "# $format"} {
        return -code error "table $path is not a \"$format\" file"
    }
    set header [dict create path $path sha256 {} grid {}]
    set data {}
    set seen_columns 0
    foreach line [lrange $lines 0 end-1] {
        if {[string index $line 0] eq "#"} {
            set words [lrange [split [string range $line 2 end] " "] 0 end]
            switch -- [lindex $words 0] {
                device - corner - temp - width {
                    dict set header [lindex $words 0] [lindex $words 1]
                }
                sha256 {
                    dict set header sha256 [lindex $words 1] [lindex $words 2]
                }
                grid {
                    dict set header grid [lindex $words 1] [lrange $words 2 end]
                }
                command {
                    dict set header command [string range $line 10 end]
                }
            }
            continue
        }
        if {!$seen_columns} {
            if {[split $line \t] ne $columns} {
                return -code error "table $path has no column line"
            }
            set seen_columns 1
            continue
        }
        lappend data $line
    }
    if {[llength $data] != $declared} {
        return -code error "table $path is truncated: [llength $data] rows, count line says $declared"
    }
    foreach key {device corner temp width} {
        if {![dict exists $header $key]} {
            return -code error "table $path has no $key in its header"
        }
    }
    foreach axis {l vds vsb vgs} {
        if {![dict exists $header grid $axis]} {
            return -code error "table $path has no $axis grid in its header"
        }
    }
    dict set header lines $data
    return $header
}

# Fails unless the table belongs to this device, corner and temperature and
# was built from the kit's present model files.
proc ::kagtune::table_verify {header device corner temp} {
    set path [dict get $header path]
    foreach {key wanted} [list device $device corner $corner temp $temp] {
        if {[dict get $header $key] ne $wanted} {
            return -code error "table $path is for $key [dict get $header $key], not $wanted"
        }
    }
    dict for {name hash} [kit_hashes] {
        if {![dict exists $header sha256 $name] || [dict get $header sha256 $name] ne $hash} {
            return -code error "table $path is stale: $name has changed since it was built"
        }
    }
}

# Returns ok, or why the table must be built again.
proc ::kagtune::table_state {path device corner temp grid} {
    if {![file exists $path]} {
        return missing
    }
    if {[catch {table_read $path} header]} {
        return $header
    }
    if {[catch {table_verify $header $device $corner $temp} problem]} {
        return $problem
    }
    foreach axis {l vds vsb vgs} {
        if {[dict get $header grid $axis] ne [dict get $grid $axis]} {
            return "table $path has another $axis grid"
        }
    }
    if {[dict get $header width] ne [dict get $grid width]} {
        return "table $path has another width"
    }
    return ok
}

# ------------------------------------------------------------------------------
# Building
# ------------------------------------------------------------------------------

# Builds the missing, stale or truncated tables. Returns a report line a
# table and fails if any deck failed.
proc ::kagtune::build_tables {devices corners temps grids workers out command {force 0} {prefix {}}} {
    file mkdir $out
    set jobs {}
    set report {}
    foreach device $devices {
        set grid [dict get $grids $device]
        grid_check $device $grid
        foreach corner $corners {
            if {$corner ni $::kagtune::corners} {
                return -code error "corner $corner is not known (known: [join $::kagtune::corners {, }])"
            }
            set needed 0
            foreach temp $temps {
                set path [table_path $out $device $corner $temp]
                set state [table_state $path $device $corner $temp $grid]
                if {$force || $state ne "ok"} {
                    set needed 1
                    if {$state ni {ok missing}} {
                        lappend report "rebuild $path: $state"
                    }
                } else {
                    lappend report "kept $path"
                }
            }
            if {!$needed} {
                continue
            }
            set outputs {}
            for {set tindex 0} {$tindex < [llength $temps]} {incr tindex} {
                lappend outputs sweep_t$tindex.dat
            }
            lappend jobs [dict create \
                name    table_${device}_$corner \
                deck    [table_deck $device $corner $temps $grid] \
                outputs $outputs \
                collect [list ::kagtune::table_collect $device $corner $temps $grid $command \
                    [file normalize $out]]]
        }
    }
    if {[llength $jobs] == 0} {
        return $report
    }
    set results [run_pool $jobs $workers [file join $out run] $prefix]
    set failures {}
    dict for {name result} $results {
        if {[dict get $result status] ne "ok"} {
            lappend failures "$name: [dict get $result message] (log in [dict get $result folder])"
        } else {
            lappend report [format "built %s in %.1f s" $name [dict get $result seconds]]
        }
    }
    if {[llength $failures] > 0} {
        return -code error "table build failed: [join $failures {; }]"
    }
    return $report
}

proc ::kagtune::split_list {text} {
    return [lsearch -all -inline -not [split $text ", "] ""]
}

proc ::kagtune::cmd_tables {arguments} {
    variable devices
    set defaults [dict create --corner tt --temp 27 -j [core_count] \
        --out [file join $::kagtune::root build tables] --device [join $devices ,] \
        --l "" --vds "" --vsb "" --vgs ""]
    lassign [options tables $arguments $defaults {--force}] options positional
    if {[llength $positional] > 0} {
        return -code error "tables: unexpected argument \"[lindex $positional 0]\""
    }
    set chosen [split_list [dict get $options --device]]
    set grids [dict create]
    foreach device $chosen {
        if {$device ni $devices} {
            return -code error "device $device is not known (known: [join $devices {, }])"
        }
        set grid [table_grid $device]
        foreach axis {l vds vsb vgs} {
            if {[dict get $options --$axis] ne ""} {
                dict set grid $axis [split_list [dict get $options --$axis]]
            }
        }
        dict set grids $device $grid
    }
    set force [expr {[dict exists $options --force] && [dict get $options --force]}]
    set report [build_tables $chosen [split_list [dict get $options --corner]] \
        [split_list [dict get $options --temp]] $grids [dict get $options -j] \
        [dict get $options --out] "kagtune tables [join $arguments]" $force]
    return [join $report \n]
}
