# ------------------------------------------------------------------------------
# predict.tcl - predicted gm and ID, and ngspice operating points
# ------------------------------------------------------------------------------

namespace eval ::kagtune {
    variable ops_fields  {kind instance model w l nf vgs vds vsb corner temp}
    variable op_defaults {id gm gds vgs vds vbs}
}

# ------------------------------------------------------------------------------
# Ops file
# ------------------------------------------------------------------------------

# Rows are "device INSTANCE MODEL W L NF VGS VDS VSB CORNER TEMP" or
# "r NAME OHMS", tab or space separated. Voltages are magnitudes for both
# types, as ngspice prints @m[vgs] and @m[vds] of a pfet, so a negative
# voltage is refused rather than taken as a pfet sign.
proc ::kagtune::ops_read {path} {
    variable ops_fields
    variable devices
    if {![file exists $path]} {
        return -code error "ops file $path does not exist"
    }
    if {[catch {read_text $path} text]} {
        return -code error "ops file $path cannot be read: $text"
    }
    set rows {}
    set seen [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set where "$path:$line_number"
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $rows] == 0 && [string tolower $fields] eq $ops_fields} {
            continue
        }
        set kind [lindex $fields 0]
        switch -- $kind {
            device {
                if {[llength $fields] != [llength $ops_fields]} {
                    return -code error "$where: a device row has [llength $ops_fields] fields\
                        ([join $ops_fields { }]), this one [llength $fields]: \"[string trim $line]\""
                }
                lassign $fields -> instance model w l nf vgs vds vsb corner temp
                set row [dict create kind device instance $instance model $model corner $corner \
                    where $where]
                if {$model ni $devices} {
                    return -code error "$where: $instance: device $model is not known\
                        (known: [join $devices {, }])"
                }
                foreach key {w l vgs vds vsb temp} {
                    if {[catch {number "$key of $instance" [set $key]} value]} {
                        return -code error "$where: $value"
                    }
                    dict set row $key $value
                }
                if {![string is integer -strict $nf] || $nf < 1} {
                    return -code error "$where: nf of $instance is not a positive integer: \"$nf\""
                }
                dict set row nf $nf
                foreach key {vgs vds vsb} {
                    if {[dict get $row $key] < 0} {
                        return -code error "$where: $instance: [string toupper $key]\
                            [dict get $row $key] V is negative; ops voltages are magnitudes for both types"
                    }
                }
                if {$corner ni $::kagtune::corners} {
                    return -code error "$where: $instance: corner $corner is not known\
                        (known: [join $::kagtune::corners {, }])"
                }
            }
            r {
                if {[llength $fields] != 3} {
                    return -code error "$where: an r row has 3 fields (r NAME OHMS),\
                        this one [llength $fields]: \"[string trim $line]\""
                }
                lassign $fields -> instance value
                if {[catch {number "R of $instance" $value} ohms]} {
                    return -code error "$where: $ohms"
                }
                if {$ohms <= 0} {
                    return -code error "$where: R of $instance must be positive, got $value"
                }
                set row [dict create kind r instance $instance r $ohms where $where]
            }
            default {
                return -code error "$where: row kind \"$kind\" is not device or r: \"[string trim $line]\""
            }
        }
        set key [string tolower [dict get $row instance]]
        if {[dict exists $seen $key]} {
            return -code error "$where: [dict get $row instance] is given twice\
                (first at [dict get $seen $key])"
        }
        dict set seen $key $where
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        return -code error "ops file $path holds no rows"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

# gm and ID of one device row; W is the total over its fingers. The note
# names a finger width binned apart from the table's width.
proc ::kagtune::predict_device {row folder} {
    set instance [dict get $row instance]
    set device [dict get $row model]
    set w [dict get $row w]
    set l [dict get $row l]
    set nf [dict get $row nf]
    set finger [expr {$w / $nf}]
    set bias [list -l $l -vds [dict get $row vds] -vsb [dict get $row vsb] -vgs [dict get $row vgs] \
        -dir $folder]
    set ask [list lookup $device [dict get $row corner] [format %g [dict get $row temp]]]
    if {[catch {
        set bin [device_check $device $l $finger]
        set id [expr {[{*}$ask ID_W {*}$bias] * $w}]
        set gm [expr {[{*}$ask gm_id {*}$bias] * $id}]
        set table_bin [device_check $device $l [dict get [table_load $device \
            [dict get $row corner] [format %g [dict get $row temp]] $folder] width]]
    } problem]} {
        return -code error "[dict get $row where]: $instance: $problem"
    }
    set note ""
    if {$bin ne $table_bin} {
        set note [format "%s: W/nf %s um is in bin %s, the table was made in bin %s" \
            $instance [format_um $finger] $bin $table_bin]
    }
    return [list $gm $id $note]
}

# predicted.tsv of checks/predict: ID is positive for both types, as
# ngspice prints @m[id] of the kit's nfet and pfet.
proc ::kagtune::predict_text {rows folder source} {
    set lines [list "# predicted by kagtune predict from $source" "device\tquantity\tvalue"]
    set notes {}
    foreach row $rows {
        set instance [dict get $row instance]
        if {[dict get $row kind] eq "r"} {
            lappend lines [format "%s\tr\t%.6g" $instance [dict get $row r]]
            continue
        }
        lassign [predict_device $row $folder] gm id note
        lappend lines [format "%s\tgm\t%.6g" $instance $gm] [format "%s\tid\t%.6g" $instance $id]
        if {$note ne ""} {
            lappend notes "# $note"
        }
    }
    return "[join [linsert $lines 1 {*}$notes] \n]\n"
}

proc ::kagtune::write_atomic {path text} {
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc ::kagtune::cmd_predict {arguments} {
    set usage "usage: kagtune predict --ops FILE \[--out FILE\] \[--dir TABLES\]"
    lassign [options predict $arguments [dict create --ops "" --out "" --dir ""]] options positional
    if {[llength $positional] > 0} {
        return -code error "predict: unexpected argument \"[lindex $positional 0]\"; $usage"
    }
    if {[dict get $options --ops] eq ""} {
        return -code error "predict: --ops is required; $usage"
    }
    set rows [ops_read [dict get $options --ops]]
    set text [predict_text $rows [dict get $options --dir] [dict get $options --ops]]
    if {[dict get $options --out] eq ""} {
        return [string trimright $text \n]
    }
    write_atomic [dict get $options --out] $text
    return ""
}

# ------------------------------------------------------------------------------
# Deck reading
# ------------------------------------------------------------------------------

# Logical lines of a SPICE file: continuations joined, comments dropped.
# A deck's first line is its title and is skipped.
proc ::kagtune::spice_lines {path title} {
    if {![file exists $path]} {
        return -code error "deck $path does not exist"
    }
    set physical [split [read_text $path] \n]
    if {$title} {
        set physical [lrange $physical 1 end]
    }
    set lines {}
    foreach line $physical {
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result {}
    foreach line $lines {
        regsub {\s(\$(\s|$)|;).*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend result $line
    }
    return $result
}

# Path of an .include or .lib argument: $PDK_ROOT expanded, relative paths
# taken from the including file's folder.
proc ::kagtune::spice_path {word base} {
    set word [string trim $word "\"'"]
    regsub {^\$\{?PDK_ROOT\}?} $word [pdk_root] word
    if {[file pathtype $word] ne "absolute"} {
        set word [file join $base $word]
    }
    return [file normalize $word]
}

# Element words without their parameters (key=value, values quoted or braced).
proc ::kagtune::spice_words {line} {
    regsub -all {\S+\s*=\s*('[^']*'|\{[^\}]*\}|"[^"]*"|\S+)} $line "" line
    return [regexp -all -inline {\S+} [string tolower $line]]
}

# Collects subcircuits and top-level elements of a deck and its includes.
# The kit's files are left to ngspice.
proc ::kagtune::deck_scan {path state top} {
    set base [file dirname [file normalize $path]]
    set lines [spice_lines $path $top]
    set kit [file normalize [pdk_root]]
    set current ""
    foreach line $lines {
        set lower [string tolower $line]
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- $lower {
            {^\.control} {
                return -code error "$path holds a .control block; opdump adds its own"
            }
            {^\.end$} {
                break
            }
            {^\.(include|inc)\s} {
                set file [spice_path [lindex $words 1] $base]
                if {[string first $kit/ $file] != 0} {
                    set state [deck_scan $file $state 0]
                }
            }
            {^\.subckt\s} {
                if {$current ne ""} {
                    return -code error "$path: nested .subckt in $current"
                }
                set current [lindex [spice_words $line] 1]
                dict set state subckts $current {}
            }
            {^\.ends} {
                set current ""
            }
            {^[xm]} {
                if {$current eq ""} {
                    dict lappend state top $line
                } else {
                    dict set state subckts $current [concat [dict get $state subckts $current] [list $line]]
                }
            }
        }
    }
    return $state
}

# Every MOSFET of the deck as a list of {instance ngspice_name model}.
proc ::kagtune::deck_devices {path} {
    set state [deck_scan $path [dict create subckts {} top {}] 1]
    return [deck_expand $state [dict get $state top] "" 0]
}

proc ::kagtune::deck_expand {state lines prefix depth} {
    if {$depth > 50} {
        return -code error "subcircuits nest deeper than 50 levels at $prefix"
    }
    set found {}
    foreach line $lines {
        set words [spice_words $line]
        set name [lindex $words 0]
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {[string index $name 0] eq "m"} {
            set vector [expr {$prefix eq "" ? $name : "m.$prefix.$name"}]
            lappend found [list $path $vector [lindex $words end]]
            continue
        }
        set subckt [lindex $words end]
        if {[dict exists $state subckts $subckt]} {
            lappend found {*}[deck_expand $state [dict get $state subckts $subckt] $path [expr {$depth + 1}]]
        } elseif {[regexp {^sky130_fd_pr__([np]fet_\S+)$} $subckt -> model]} {
            lappend found [list $path "m.$path.msky130_fd_pr__$model" $model]
        } elseif {![string match sky130_fd_pr__* $subckt]} {
            return -code error "subcircuit $subckt of $path is not defined in the deck"
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Operating point dump
# ------------------------------------------------------------------------------

proc ::kagtune::opdump_deck {path devices quantities} {
    set base [file dirname [file normalize $path]]
    set lines {}
    foreach line [split [string trimright [read_text $path] \n] \n] {
        set lower [string tolower [string trim $line]]
        if {$lower eq ".end"} {
            continue
        }
        if {[regexp -nocase {^(\s*\.(?:include|inc|lib)\s+)(\S+)(.*)$} $line -> head word tail]} {
            set line "$head[spice_path $word $base]$tail"
        }
        lappend lines $line
    }
    lappend lines ".options savecurrents" ".control" "set num_threads=1" "op" "display"
    foreach device $devices {
        lappend lines "print [join [lmap quantity $quantities {format "@%s\[%s\]" [lindex $device 1] $quantity}]]"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# MOSFETs that ngspice built, from the [id] vectors of savecurrents.
proc ::kagtune::opdump_listed {log} {
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\s*@(m[^\s\[]*)\[id\]\s*:} $log] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# Fails unless the deck reading and ngspice hold the same MOSFETs.
proc ::kagtune::opdump_compare {expected listed} {
    set problems {}
    set missing [lmap name $expected {expr {$name in $listed ? [continue] : $name}}]
    set extra [lmap name $listed {expr {$name in $expected ? [continue] : $name}}]
    if {[llength $missing] > 0} {
        lappend problems "not built by ngspice: [join $missing {, }]"
    }
    if {[llength $extra] > 0} {
        lappend problems "built by ngspice but not found in the deck: [join $extra {, }]"
    }
    if {[llength $problems] > 0} {
        return -code error "opdump: devices differ; [join $problems {; }]"
    }
}

proc ::kagtune::opdump_values {log devices quantities} {
    set lines {}
    foreach device $devices {
        lassign $device instance vector
        foreach quantity $quantities {
            set pattern [format {^@%s\[%s\] = (\S+)\s*$} [regsub -all {\W} $vector {\\&}] $quantity]
            if {![regexp -line $pattern $log -> value]} {
                return -code error "opdump: ngspice printed no $quantity for $instance (@$vector\[$quantity\])"
            }
            if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf}} {
                return -code error "opdump: $quantity of $instance is not a number: $value"
            }
            lappend lines "$instance.$quantity = $value"
        }
    }
    return $lines
}

proc ::kagtune::opdump {deck out {quantities {}} {run ""}} {
    variable op_defaults
    if {[llength $quantities] == 0} {
        set quantities $op_defaults
    }
    foreach quantity $quantities {
        if {![regexp {^[a-z_0-9]+$} $quantity]} {
            return -code error "opdump: quantity \"$quantity\" is not a device parameter name"
        }
    }
    set devices [deck_devices $deck]
    if {[llength $devices] == 0} {
        return -code error "opdump: $deck holds no MOSFET"
    }
    if {$run eq ""} {
        set run [file join $::kagtune::root build opdump [file rootname [file tail $deck]]]
    }
    set name opdump
    set results [run_pool [list [dict create name $name \
        deck [opdump_deck $deck $devices $quantities]]] 1 $run]
    set result [dict get $results $name]
    set log [read_text [file join [dict get $result folder] $name.log]]
    if {[dict get $result status] ne "ok"} {
        return -code error "opdump: [dict get $result message] (log in [dict get $result folder])"
    }
    opdump_compare [lsort [lmap device $devices {lindex $device 1}]] [opdump_listed $log]
    set lines [concat [list "# ngspice .op of $deck"] [opdump_values $log $devices $quantities]]
    write_atomic $out "[join $lines \n]\n"
    return [llength $devices]
}

proc ::kagtune::cmd_opdump {arguments} {
    set usage "usage: kagtune opdump --deck DECK --out FILE \[--quantities id,gm,...\] \[--run FOLDER\]"
    lassign [options opdump $arguments [dict create --deck "" --out "" --quantities "" --run ""]] \
        options positional
    if {[llength $positional] > 0} {
        return -code error "opdump: unexpected argument \"[lindex $positional 0]\"; $usage"
    }
    foreach key {--deck --out} {
        if {[dict get $options $key] eq ""} {
            return -code error "opdump: $key is required; $usage"
        }
    }
    set count [opdump [dict get $options --deck] [dict get $options --out] \
        [split_list [dict get $options --quantities]] [dict get $options --run]]
    return "opdump: $count devices written to [dict get $options --out]"
}
