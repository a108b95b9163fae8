# ------------------------------------------------------------------------------
# tables.tcl - gm/ID tables built with ngspice
# ------------------------------------------------------------------------------

namespace eval ::kagtune {
    variable corners    {tt ss ff sf fs}
    variable temps      {-40 27 125}
    variable quantities {id gm gds vth vdsat cgg cgd cdd cgso cgdo}
    variable columns    {L W VDS VSB VGS ID_W gm_id gds_id gm_gds vth vdsat cgg_w cgd_w cdd_w}
    variable hash_cache [dict create]
    variable format     "kagtune gm/ID table 3"
    variable library    [file dirname [file normalize [info script]]]
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

# Lengths step by at most 1.4x and widths sit on the kit's W bin edges.
# The kit's models step at some L bin edges (jumps): nfet_01v8_lvt at 0.18,
# 0.25 and 0.5 um by up to 9% in ID, pfet_01v8_lvt at 0.5 um by 2%,
# nfet_03v3_nvt at 0.6 um by up to 40%, the most at ss and ff. The grid
# holds each jump and a length just below it, and lookups never interpolate
# across one. Width is the one read when a lookup names no W. VDS reaches
# 1.8 V so that the leakage point at 1.68 V lies inside the grid.
proc ::kagtune::table_grid {device} {
    switch -- $device {
        nfet_01v8_lvt {
            set lengths {0.15 0.1799 0.18 0.21 0.2499 0.25 0.32 0.4 0.4999 0.5 0.68 0.92 1.25 1.7 2.3 3.1 4.2}
            set jumps   {0.18 0.25 0.5}
            set widths  {1 3 5 7}
        }
        pfet_01v8_lvt {
            set lengths {0.35 0.41 0.47 0.4999 0.5 0.55 0.64 0.87 1.18 1.6 2.17 2.95 4}
            set jumps   {0.5}
            set widths  {1 3 5 7}
        }
        nfet_03v3_nvt {
            set lengths {0.5 0.55 0.5999 0.6 0.7 0.8 0.9}
            set jumps   {0.6}
            set widths  {1 4 10}
        }
        default {
            return -code error "device $device has no table grid"
        }
    }
    return [dict create \
        l     $lengths \
        jumps $jumps \
        w     $widths \
        vds   {0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2 1.6 1.8} \
        vsb   {0 0.2 0.4 0.6} \
        vgs   {0 1.8 0.025} \
        width 5]
}

proc ::kagtune::vgs_points {grid} {
    lassign [dict get $grid vgs] start stop step
    return [expr {int(round(($stop - $start) / $step)) + 1}]
}

proc ::kagtune::grid_check {device grid} {
    if {![dict exists $grid w]} {
        dict set grid w [list [dict get $grid width]]
    }
    foreach axis {l w vds vsb} {
        set previous -Inf
        set least [expr {$axis eq "w" ? 1 : 2}]
        if {[llength [dict get $grid $axis]] < $least} {
            return -code error "grid $axis of $device needs at least $least points"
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
        foreach width [dict get $grid w] {
            device_check $device $length $width
        }
    }

    # 1/W interpolation holds inside one W bin only
    set widths [dict get $grid w]
    for {set index 1} {$index < [llength $widths]} {incr index} {
        set low [lindex $widths [expr {$index - 1}]]
        set high [lindex $widths $index]
        foreach edge [width_edges $device] {
            if {$edge > $low * (1 + 1e-9) && $edge < $high * (1 - 1e-9)} {
                return -code error "grid w of $device steps over the W bin edge\
                    [format_um $edge] um between [format_um $low] and [format_um $high] um"
            }
        }
    }
    if {![dict exists $grid jumps]} {
        dict set grid jumps {}
    }
    set lengths [dict get $grid l]
    foreach jump [dict get $grid jumps] {
        set jump [number "jump of $device" $jump]
        set at [lsearch -real $lengths $jump]
        if {$at < 1 || [lindex $lengths [expr {$at - 1}]] < $jump * 0.999} {
            return -code error "grid l of $device must hold the jump [format_um $jump] um and a\
                length within 0.1% below it"
        }
    }

    set width [number "width of $device" [dict get $grid width]]
    if {$width < [lindex $widths 0] || $width > [lindex $widths end]} {
        return -code error "width [format_um $width] um of $device is outside its grid w $widths"
    }
}

proc ::kagtune::table_path {folder device corner temp} {
    return [file join $folder ${device}_${corner}_[temp_name $temp].tsv]
}

proc ::kagtune::temp_name {temp} {
    return [format %g [number temperature $temp]]
}

# ------------------------------------------------------------------------------
# Kit files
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

# Lines of the corner's section of sky130.lib.spice that the FET models
# need: its parameters, the FET parameter files, models_global and
# models_fet. The legacy files of the section take about 8 s to load and
# define none of the tabled devices, so they are left out.
# The trimmed cards of one section of the kit's library, .lib lines kept.
proc ::kagtune::section_lines {corner} {
    variable corners
    if {$corner ni $corners} {
        return -code error "corner $corner is not known (known: [join $corners {, }])"
    }
    set library [kit_file library]
    set lines {}
    set inside 0
    foreach line [split [read_text $library] \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$corner\$" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            return $lines
        }
        lappend lines $line
    }
    return -code error "$library has no section $corner"
}

proc ::kagtune::model_lines {corner} {
    set library [kit_file library]
    set base [file dirname $library]
    set lines {}
    set files {}
    foreach line [section_lines $corner] {
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[regexp {^continuous/(parameters_\w+|models_global|models_fet)\.spice$} $name]} {
                set path [file join $base $name]
                if {![file readable $path]} {
                    return -code error "kit file not found: $path"
                }
                lappend lines ".include $path"
                lappend files $path
            }
        }
    }
    foreach needed [list models_fet.spice models_global.spice parameters_fet_$corner.spice] {
        if {[lsearch -glob $files */$needed] < 0} {
            return -code error "section $corner of $library includes no $needed"
        }
    }
    return [list $lines $files]
}

# Every model card of a corner's section, with its passive corner set as
# SIDE (typical, high or low). The kit pairs its passive corners with
# typical transistors only, so the section's passive files are swapped,
# as sign-off does.
proc ::kagtune::corner_deck {corner side} {
    if {$side ni {typical high low}} {
        return -code error "passive corner \"$side\" is not one of typical, high, low"
    }
    set base [file dirname [kit_file library]]
    set lines {}
    foreach line [section_lines $corner] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend lines ".include [file join $base $name]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {$side ne "typical"} {
        set text [string map [list res_nom res_$side cap_nom cap_$side \
            res_typical__cap_typical res_${side}__cap_$side] $text]
    }
    return $text
}

# sha256 of the library and of every file the corner's deck includes.
proc ::kagtune::kit_hashes {{corner tt}} {
    set hashes [dict create sky130.lib.spice [file_hash [kit_file library]]]
    foreach path [lindex [model_lines $corner] 1] {
        dict set hashes [file tail $path] [file_hash $path]
    }
    return $hashes
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc ::kagtune::vector {index device quantity} {
    return "@m.xl$index.msky130_fd_pr__$device\[$quantity\]"
}

# Instances of the deck in table order: index, L, W.
proc ::kagtune::table_instances {grid} {
    set instances {}
    set index 0
    foreach length [dict get $grid l] {
        foreach width [dict get $grid w] {
            lappend instances $index $length $width
            incr index
        }
    }
    return $instances
}

proc ::kagtune::table_deck {device corner temps grid} {
    variable quantities
    set sign [expr {[string match p* $device] ? -1 : 1}]
    lassign [dict get $grid vgs] start stop step

    set lines [list "* kagtune table $device $corner"]
    lappend lines {*}[lindex [model_lines $corner] 0]
    lappend lines ".temp [lindex $temps 0]" "vg g 0 0" "vd d 0 0" "vb b 0 0"
    set vectors {}
    foreach {index length width} [table_instances $grid] {
        lappend lines "xl$index d g 0 b sky130_fd_pr__$device l=$length w=$width nf=1"
        foreach quantity $quantities {
            lappend vectors [vector $index $device $quantity]
        }
    }
    lappend lines ".control" "set num_threads=1" "set filetype=binary" "set appendwrite" \
        "save [join $vectors]"
    set tindex 0
    foreach temp $temps {
        lappend lines "option temp=$temp"
        foreach vds [dict get $grid vds] {
            lappend lines "alter vd dc=[expr {$sign * $vds}]"
            foreach vsb [dict get $grid vsb] {
                lappend lines "alter vb dc=[expr {-$sign * $vsb}]" \
                    "dc vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]" \
                    "write sweep_t$tindex.raw" \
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
    set lines [list "# $format" "# device $device" "# corner $corner" "# temp [temp_name $temp]" \
        "# kit \$PDK_ROOT/sky130A" \
        "# models section $corner of sky130.lib.spice, FET files only"]
    dict for {name hash} $hashes {
        lappend lines "# sha256 $name $hash"
    }
    lappend lines "# width [dict get $grid width]"
    foreach axis {l jumps w vds vsb vgs} {
        lappend lines "# grid $axis [dict get $grid $axis]"
    }
    lappend lines "# units L W um, V in volts, ID_W A/um, gm_id gds_id 1/V, caps F/um" \
        "# caps hold the overlaps and no junction" \
        "# command $command" [join $columns \t]
    return $lines
}

# Plots of a binary raw file written with appendwrite: a list of
# {names points values}, values point by point.
proc ::kagtune::raw_plots {path} {
    set channel [open $path rb]
    set plots {}
    while {[gets $channel line] >= 0} {
        set where "$path: plot [expr {[llength $plots] + 1}]"
        set header [list $line]
        while {$line ne "Binary:"} {
            if {[gets $channel line] < 0} {
                close $channel
                return -code error "$where has no binary data"
            }
            lappend header $line
        }
        set header [join $header \n]
        if {![regexp -line {^No\. Variables:\s*(\d+)} $header -> count]
                || ![regexp -line {^No\. Points:\s*(\d+)} $header -> points]} {
            close $channel
            return -code error "$where has a garbled header"
        }
        set names {}
        foreach entry [lrange [split [string range $header [string first "Variables:\n" $header] end] \n] 1 end] {
            if {[regexp {^\s*\d+\s+(\S+)} $entry -> name]} {
                lappend names $name
            }
        }
        if {[llength $names] != $count} {
            close $channel
            return -code error "$where lists [llength $names] of $count vectors"
        }
        set length [expr {8 * $count * $points}]
        set data [read $channel $length]
        if {[string length $data] != $length} {
            close $channel
            return -code error "$where is cut short"
        }
        binary scan $data q[expr {$count * $points}] values
        lappend plots [list $names $points $values]
    }
    close $channel
    return $plots
}

# Where each instance's vectors sit in a raw plot. ngspice sorts the
# vectors by name and wraps some in v() or i(), so the columns are found by
# name: the scale first, then one block a instance. Returns the names and
# the first column of every block.
proc ::kagtune::raw_layout {device instances names where} {
    variable quantities
    set bare [lmap name $names {regsub {^[vi]\((.*)\)$} $name {\1}}]
    if {[lindex $bare 0] ne "v-sweep"} {
        return -code error "$where has no sweep vector first"
    }
    set count [llength $quantities]
    if {[llength $bare] != 1 + $count * [llength $instances] / 3} {
        return -code error "$where holds [llength $bare] vectors, the deck saved\
            [expr {1 + $count * [llength $instances] / 3}]"
    }
    set bases {}
    foreach {index length width} $instances {
        set prefix [string range [vector $index $device x] 0 end-2]
        set columns [lsearch -all -glob $bare [string map {[ \\[ ] \\]} $prefix]*]
        set block [lmap column $columns {
            string range [lindex $bare $column] [string length $prefix] end-1
        }]
        if {[llength $columns] != $count || [lindex $columns end] - [lindex $columns 0] != $count - 1
                || [lsort $block] ne [lsort $quantities]} {
            return -code error "$where does not hold the vectors of instance xl$index in one block"
        }
        # table_collect reads each block in ngspice's sorted order
        if {$block ne [lsort $quantities]} {
            return -code error "$where orders the vectors of instance xl$index otherwise than by name"
        }
        lappend bases [lindex $columns 0]
    }
    return [list $names $bases]
}

# Turns the raw files of one deck into one table a temperature.
proc ::kagtune::table_collect {device corner temps grid command out folder {job {}}} {
    variable quantities
    set vds_list [dict get $grid vds]
    set vsb_list [dict get $grid vsb]
    set points [vgs_points $grid]
    set count [llength $quantities]
    set hashes [kit_hashes $corner]
    set instances [table_instances $grid]
    lassign [dict get $grid vgs] vgs_start - vgs_step

    set layout {}
    set indexes {}
    set scales {}
    foreach {index length width} $instances {
        lappend indexes $index
        lappend scales [expr {1.0 / $width}]
    }
    set tindex 0
    foreach temp $temps {
        set raw [file join $folder sweep_t$tindex.raw]
        if {![file exists $raw]} {
            return -code error "ngspice wrote no $raw for $device $corner $temp"
        }
        set plots [raw_plots $raw]
        set expected [expr {[llength $vds_list] * [llength $vsb_list]}]
        if {[llength $plots] != $expected} {
            return -code error "$raw holds [llength $plots] sweeps, expected $expected"
        }
        foreach {index length width} $instances {
            set rows($index) {}
        }
        set plot 0
        foreach vds $vds_list {
            foreach vsb $vsb_list {
                lassign [lindex $plots $plot] names found values
                incr plot
                if {$layout eq ""} {
                    set layout [raw_layout $device $instances $names "$raw sweep $plot"]
                    lassign $layout sweep_names bases
                } elseif {$names ne $sweep_names} {
                    return -code error "$raw sweep $plot holds other vectors than sweep 1"
                }
                if {$found != $points} {
                    return -code error "$raw sweep $plot has $found VGS points, expected $points"
                }
                set stride [llength $names]
                set prefixes {}
                foreach {index length width} $instances {
                    lappend prefixes "$length\t$width\t$vds\t$vsb\t"
                }
                for {set point 0} {$point < $points} {incr point} {
                    set offset [expr {$point * $stride}]
                    set vgs [expr {abs([lindex $values $offset])}]
                    if {abs($vgs - ($vgs_start + $point * $vgs_step)) > 1e-6} {
                        return -code error "$raw sweep $plot point $point is at VGS $vgs, off the grid"
                    }
                    set vgs [format %.4f $vgs]
                    foreach index $indexes prefix $prefixes base $bases scale $scales {
                        set first [expr {$offset + $base}]
                        lassign [lrange $values $first [expr {$first + 9}]] \
                            cdd cgd cgdo cgg cgso gds gm id vdsat vth
                        # magnitudes; if is faster here than abs() in expr
                        if {$id < 0} {set id [expr {-$id}]}
                        if {$id < 1e-30} {set id 1e-30}
                        if {$gds < 0} {set gds [expr {-$gds}]}
                        if {$gds < 1e-30} {set gds 1e-30}
                        if {$vth < 0} {set vth [expr {-$vth}]}
                        if {$vdsat < 0} {set vdsat [expr {-$vdsat}]}
                        if {$cgdo < 0} {set cgdo [expr {-$cgdo}]}
                        lappend rows($index) [format \
                            "%s%s\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g" \
                            $prefix $vgs [expr {$id * $scale}] [expr {$gm / $id}] \
                            [expr {$gds / $id}] [expr {$gm / $gds}] $vth $vdsat \
                            [expr {(abs($cgg) + abs($cgso) + $cgdo) * $scale}] \
                            [expr {(abs($cgd) + $cgdo) * $scale}] [expr {(abs($cdd) + $cgdo) * $scale}]]
                    }
                }
            }
        }
        unset plots

        set path [table_path $out $device $corner $temp]
        set channel [open $path.tmp w]
        puts $channel [join [table_header $device $corner $temp $grid $hashes $command] \n]
        set written 0
        foreach {index length width} $instances {
            puts $channel [join $rows($index) \n]
            incr written [llength $rows($index)]
        }
        puts $channel "# rows $written"
        close $channel
        file rename -force $path.tmp $path
        file delete $raw
        array unset rows
        incr tindex
    }
}

# Script a worker runs in its own process once ngspice ends.
proc ::kagtune::collect_script {device corner temps grid command out} {
    variable library
    return [join [list \
        "lappend auto_path [list $library]" \
        "package require kagtune" \
        "if {\[catch {::kagtune::table_collect [list $device] [list $corner] [list $temps] [list $grid] [list $command] [list $out] \[pwd\]} problem\]} {" \
        "    puts \"table_collect: \$problem\"" \
        "    exit 1" \
        "}" ""] \n]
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
    set first -1
    set index 0
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            if {[split $line \t] ne $columns} {
                return -code error "table $path has no column line"
            }
            set first [expr {$index + 1}]
            break
        }
        set words [split [string range $line 2 end] " "]
        switch -- [lindex $words 0] {
            device - corner - temp - width {
                dict set header [lindex $words 0] [lindex $words 1]
            }
            sha256 {
                dict set header sha256 [lindex $words 1] [lindex $words 2]
            }
            grid {
                dict set header grid [lindex $words 1] [lsearch -all -inline -not [lrange $words 2 end] ""]
            }
            command {
                dict set header command [string range $line 10 end]
            }
        }
        incr index
    }
    if {$first < 0} {
        return -code error "table $path has no column line"
    }
    set data [lrange $lines $first end-1]
    if {[llength $data] != $declared} {
        return -code error "table $path is truncated: [llength $data] rows, count line says $declared"
    }
    foreach key {device corner temp width} {
        if {![dict exists $header $key]} {
            return -code error "table $path has no $key in its header"
        }
    }
    foreach axis {l jumps w vds vsb vgs} {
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
    foreach {key wanted} [list device $device corner $corner temp [temp_name $temp]] {
        if {[dict get $header $key] ne $wanted} {
            return -code error "table $path is for $key [dict get $header $key], not $wanted"
        }
    }
    dict for {name hash} [kit_hashes $corner] {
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
    foreach axis {l jumps w vds vsb vgs} {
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

# Builds the missing, stale or truncated tables: one deck a device and
# corner, holding the temperatures still needed. Returns a report line a
# table or deck and fails if any deck failed.
proc ::kagtune::build_tables {devices corners temps grids workers out command {force 0} {prefix {}}} {
    file mkdir $out
    set out [file normalize $out]

    # half files of a stopped build
    foreach stale [glob -nocomplain -directory $out *.tsv.tmp] {
        file delete $stale
    }

    set temps [lmap temp $temps {temp_name $temp}]
    set jobs {}
    set report {}
    foreach device $devices {
        set grid [dict get $grids $device]
        if {![dict exists $grid w]} {
            dict set grid w [list [dict get $grid width]]
        }
        if {![dict exists $grid jumps]} {
            dict set grid jumps {}
        }
        grid_check $device $grid
        foreach corner $corners {
            if {$corner ni $::kagtune::corners} {
                return -code error "corner $corner is not known (known: [join $::kagtune::corners {, }])"
            }
            set needed {}
            foreach temp $temps {
                set path [table_path $out $device $corner $temp]
                set state [table_state $path $device $corner $temp $grid]
                if {$force || $state ne "ok"} {
                    lappend needed $temp
                    if {$state ni {ok missing}} {
                        lappend report "rebuild $path: $state"
                    }
                } else {
                    lappend report "kept $path"
                }
            }
            if {[llength $needed] == 0} {
                continue
            }
            set outputs {}
            for {set tindex 0} {$tindex < [llength $needed]} {incr tindex} {
                lappend outputs sweep_t$tindex.raw
            }
            set script [collect_script $device $corner $needed $grid $command $out]
            lappend jobs [dict create \
                name    table_${device}_$corner \
                deck    [table_deck $device $corner $needed $grid] \
                outputs $outputs \
                size    [expr {[llength [table_instances $grid]] * [llength $needed]}] \
                finish  [list [info nameofexecutable] << $script]]
        }
    }
    if {[llength $jobs] == 0} {
        return $report
    }

    # largest decks first, so that the last ones to end are short
    set jobs [lsort -command {apply {{a b} {
        expr {[dict get $b size] - [dict get $a size]}
    }}} $jobs]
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
    variable corners
    variable temps
    set defaults [dict create --corner [join $corners ,] --temp [join $temps ,] -j [core_count] \
        --out [file join $::kagtune::root build tables] --device [join $devices ,] \
        --l "" --w "" --width "" --vds "" --vsb "" --vgs ""]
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
        foreach axis {l w vds vsb vgs} {
            if {[dict get $options --$axis] ne ""} {
                dict set grid $axis [split_list [dict get $options --$axis]]
            }
        }
        if {[dict get $options --l] ne ""} {
            set lengths [dict get $grid l]
            dict set grid jumps [lmap jump [dict get $grid jumps] {
                expr {$jump > [lindex $lengths 0] && $jump < [lindex $lengths end] ? $jump : [continue]}
            }]
        }
        if {[dict get $options --width] ne ""} {
            dict set grid width [dict get $options --width]
        } elseif {[dict get $options --w] ne ""} {
            dict set grid width [lindex [dict get $grid w] end]
        }
        dict set grids $device $grid
    }
    set temps_asked [split_list [dict get $options --temp]]
    foreach temp $temps_asked {
        number "tables --temp" $temp
    }
    set force [expr {[dict exists $options --force] && [dict get $options --force]}]
    set report [build_tables $chosen [split_list [dict get $options --corner]] \
        $temps_asked $grids [dict get $options -j] \
        [dict get $options --out] "kagtune tables [join $arguments]" $force]
    return [join $report \n]
}
