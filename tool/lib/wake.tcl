# ------------------------------------------------------------------------------
# wake.tcl - wake time of a bias cell from its spec
# ------------------------------------------------------------------------------

# MIM of the continuous models. Every corner of the tables includes
# parameters_cap_nom.spice, where sw_cap_mim_ca is 2e-15 F/um2 and
# sw_cap_mim_dw is 1.5e-7 m. models_capacitors.spice has no perimeter term
# of its own: the edge is held by growing W and L by sw_cap_mim_dw, so
# C = sw_cap_mim_ca * (W + dw)(L + dw). camimc and cpmimc of rescap/ belong
# to the legacy models, which ngspice never uses for cap_mim_m3_1.
namespace eval ::kagtune {
    variable wake_models [dict create \
        sky130_fd_pr__nfet_01v8_lvt     {fet 4} \
        sky130_fd_pr__pfet_01v8_lvt     {fet 4} \
        sky130_fd_pr__nfet_03v3_nvt     {fet 4} \
        sky130_fd_pr__res_high_po_0p69  {resistor 3} \
        sky130_fd_pr__res_xhigh_po_0p69 {resistor 3} \
        sky130_fd_pr__cap_mim_m3_1      {mim 2}]
    variable wake_rails    {vdd vss 0}
    variable mim_area      2e-15
    variable mim_grow      0.15
    variable wake_records  {corner op charge loop slow settle}
    variable wake_fields   [dict create \
        op     {vgs vds vsb} \
        charge {dv current} \
        loop   {gm} \
        slow   {r c error tol}]
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Logical lines of a SPICE file as {line_number text}: comments and blank
# lines dropped, continuations joined onto the line they continue.
proc ::kagtune::wake_lines {path what} {
    if {![file exists $path]} {
        return -code error "$what $path does not exist"
    }
    if {[catch {read_text $path} text]} {
        return -code error "$what $path cannot be read: $text"
    }
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line "\r"]
        set bare [string trim $line]
        if {$bare eq "" || [string index $bare 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                return -code error "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    set result {}
    foreach entry $lines {
        lassign $entry number line
        regsub {\s(\$(\s|$)|;).*$} $line "" line
        lappend result [list $number [string trim $line]]
    }
    return $result
}

# Words of an element line and its parameters (names lowered); quoted or
# braced values may hold spaces.
proc ::kagtune::wake_element {line} {
    set pattern {([^\s=]+)\s*=\s*('[^']*'|\{[^\}]*\}|"[^"]*"|\S+)}
    set parameters [dict create]
    foreach {- key value} [regexp -all -inline $pattern $line] {
        dict set parameters [string tolower $key] $value
    }
    regsub -all $pattern $line " " bare
    return [list [regexp -all -inline {\S+} $bare] $parameters]
}

proc ::kagtune::wake_size {where name parameters key {default ""}} {
    if {![dict exists $parameters $key]} {
        if {$default ne ""} {
            return $default
        }
        return -code error "$where: $name has no [string toupper $key]"
    }
    set text [dict get $parameters $key]
    if {![string is double -strict $text] || $text <= 0} {
        return -code error "$where: [string toupper $key] of $name is no positive number: \"$text\""
    }
    if {$key in {nf m} && (![string is integer -strict $text] || $text < 1)} {
        return -code error "$where: [string toupper $key] of $name is no whole count: \"$text\""
    }
    return [expr {$key in {nf m} ? int($text) : double($text)}]
}

# The subcircuit's ports and devices. Each device is a dict of name, kind,
# model, nets, w, l, nf, m and where. With no name given the file must
# hold exactly one subcircuit.
proc ::kagtune::wake_netlist {path {name ""}} {
    variable wake_models
    set lines [wake_lines $path netlist]

    # subcircuit blocks
    set blocks [dict create]
    set open ""
    foreach entry $lines {
        lassign $entry number line
        set where "$path:$number"
        set keyword [string tolower [lindex [regexp -inline {^\S+} $line] 0]]
        if {$keyword eq ".subckt"} {
            if {$open ne ""} {
                return -code error "$where: .subckt inside [dict get $blocks $open title]"
            }
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 2} {
                return -code error "$where: .subckt without a name"
            }
            set open [string tolower [lindex $words 1]]
            if {[dict exists $blocks $open]} {
                return -code error "$where: subcircuit [lindex $words 1] is defined twice"
            }
            dict set blocks $open [dict create title [lindex $words 1] ports [lrange $words 2 end] \
                where $where closed 0]
            set body($open) {}
        } elseif {$keyword eq ".ends"} {
            if {$open eq ""} {
                return -code error "$where: .ends with no .subckt open"
            }
            dict set blocks $open closed 1
            set open ""
        } elseif {$open ne ""} {
            lappend body($open) $entry
        }
    }
    if {[dict size $blocks] == 0} {
        return -code error "netlist $path holds no .subckt"
    }
    if {$name eq ""} {
        if {[dict size $blocks] > 1} {
            return -code error "netlist $path holds [dict size $blocks] subcircuits\
                ([join [lmap key [dict keys $blocks] {dict get $blocks $key title}] {, }]); name one with --subckt"
        }
        set key [lindex [dict keys $blocks] 0]
    } else {
        set key [string tolower $name]
        if {![dict exists $blocks $key]} {
            return -code error "netlist $path has no subcircuit $name"
        }
    }
    set block [dict get $blocks $key]
    if {![dict get $block closed]} {
        return -code error "[dict get $block where]: subcircuit [dict get $block title] has no .ends"
    }

    # devices
    set devices {}
    set seen [dict create]
    foreach entry $body($key) {
        lassign $entry number line
        set where "$path:$number"
        lassign [wake_element $line] words parameters
        if {![string match -nocase x* [lindex $words 0]]} {
            return -code error "$where: unparsed line, only kit devices (X lines) are read: \"$line\""
        }
        set device [lindex $words 0]
        set model [string tolower [lindex $words end]]
        set nets [lrange $words 1 end-1]
        if {[llength $words] < 3} {
            return -code error "$where: unparsed device line: \"$line\""
        }
        if {![dict exists $wake_models $model]} {
            return -code error "$where: $device uses the unknown model [lindex $words end]\
                (known: [join [dict keys $wake_models] {, }])"
        }
        lassign [dict get $wake_models $model] kind count
        if {[llength $nets] != $count} {
            return -code error "$where: unparsed device line: $device has [llength $nets] nets\
                before its model, $model takes $count"
        }
        if {[dict exists $seen [string tolower $device]]} {
            return -code error "$where: $device is given twice (first at [dict get $seen [string tolower $device]])"
        }
        dict set seen [string tolower $device] $where

        # m is the count ngspice applies. The kit reads mult for mismatch
        # only and has no MF, so neither is counted.
        set row [dict create name $device kind $kind model $model nets $nets where $where \
            l [wake_size $where $device $parameters l] w "" nf 1 \
            m [wake_size $where $device $parameters m 1]]
        switch -- $kind {
            fet {
                dict set row w [wake_size $where $device $parameters w]
                dict set row nf [wake_size $where $device $parameters nf 1]
            }
            mim {
                dict set row w [wake_size $where $device $parameters w]
            }
        }
        lappend devices $row
    }
    return [dict create name [dict get $block title] ports [dict get $block ports] devices $devices]
}

# ------------------------------------------------------------------------------
# Extracted wiring
# ------------------------------------------------------------------------------

# SPICE value with its scale suffix (2.3f, 1e-15, 4p).
proc ::kagtune::wake_farads {where text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $text -> value suffix]} {
        return -code error "$where: capacitance is no number: \"$text\""
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$value * $scale}]
}

# C elements of the extracted cell as {net net farads where}. A file with
# subcircuits must hold the cell; a flat file is read whole.
proc ::kagtune::wake_wiring {path cell} {
    set lines [wake_lines $path wiring]
    set cells {}
    foreach entry $lines {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            lappend cells [string tolower [lindex $words 1]]
        }
    }
    if {[llength $cells] > 0 && [string tolower $cell] ni $cells} {
        return -code error "wiring $path has no subcircuit $cell"
    }
    set inside [expr {[llength $cells] == 0}]
    set capacitors {}
    foreach entry $lines {
        lassign $entry number line
        set where "$path:$number"
        lassign [wake_element $line] words parameters
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            continue
        }
        if {$first eq ".ends"} {
            set inside [expr {[llength $cells] == 0}]
            continue
        }
        if {!$inside || ![string match c* $first]} {
            continue
        }
        if {[llength $words] == 4} {
            set value [lindex $words 3]
        } elseif {[llength $words] == 3 && [dict exists $parameters c]} {
            set value [dict get $parameters c]
        } else {
            return -code error "$where: unparsed capacitor line: \"$line\""
        }
        lappend capacitors [list [lindex $words 1] [lindex $words 2] [wake_farads $where $value] $where]
    }
    return $capacitors
}

# ------------------------------------------------------------------------------
# Spec
# ------------------------------------------------------------------------------

# Key and value pairs of one record, each key once, all of them given.
proc ::kagtune::wake_pairs {where label keys words} {
    set values [dict create]
    while {[llength $words] > 0} {
        set words [lassign $words key]
        if {$key ni $keys} {
            return -code error "$where: $label: unknown field \"$key\" (fields: [join $keys {, }])"
        }
        if {[llength $words] == 0 || [lindex $words 0] in $keys} {
            return -code error "$where: $label: $key has no value"
        }
        set words [lassign $words text]
        if {[dict exists $values $key]} {
            return -code error "$where: $label: $key is given twice"
        }
        if {[catch {number $key $text} value]} {
            return -code error "$where: $label: $value"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            return -code error "$where: $label: no $key given"
        }
    }
    return $values
}

# The spec as a dict: corner, temp, supply, settle, ops (device, lowered,
# to its bias) and records (charge, loop and slow in file order).
proc ::kagtune::wake_spec {path} {
    variable wake_records
    variable wake_fields
    if {![file exists $path]} {
        return -code error "spec $path does not exist"
    }
    if {[catch {read_text $path} text]} {
        return -code error "spec $path cannot be read: $text"
    }
    set spec [dict create corner "" temp "" supply "" settle 0.02 ops {} records {}]
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        regsub {#.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set words [lassign $words kind]
        if {$kind ni $wake_records} {
            return -code error "$where: unknown record \"$kind\" (records: [join $wake_records {, }])"
        }
        if {$kind in {corner settle}} {
            if {[dict exists $seen $kind]} {
                return -code error "$where: a second $kind record (first at [dict get $seen $kind])"
            }
            dict set seen $kind $where
        }

        switch -- $kind {
            corner {
                if {[llength $words] != 3} {
                    return -code error "$where: corner needs a process, a temperature and a supply,\
                        given: \"[string trim $line]\""
                }
                lassign $words process temp supply
                if {$process ni $::kagtune::corners} {
                    return -code error "$where: corner $process is not known\
                        (known: [join $::kagtune::corners {, }])"
                }
                foreach key {temp supply} {
                    if {[catch {number "corner $key" [set $key]} value]} {
                        return -code error "$where: $value"
                    }
                    dict set spec $key $value
                }
                if {[dict get $spec supply] <= 0} {
                    return -code error "$where: corner supply must be positive, given $supply"
                }
                dict set spec corner $process
            }
            settle {
                if {[llength $words] != 1} {
                    return -code error "$where: settle needs one value, given [llength $words]"
                }
                if {[catch {number settle [lindex $words 0]} value]} {
                    return -code error "$where: $value"
                }
                if {$value <= 0 || $value >= 1} {
                    return -code error "$where: settle must lie between 0 and 1, given [lindex $words 0]"
                }
                dict set spec settle $value
            }
            default {
                if {[llength $words] == 0} {
                    return -code error "$where: $kind has no name"
                }
                set words [lassign $words name]
                set values [wake_pairs $where "$kind $name" [dict get $wake_fields $kind] $words]
                set key [string tolower $name]
                if {$kind in {op loop slow}} {
                    if {[dict exists $seen $kind,$key]} {
                        return -code error "$where: $kind $name is given twice\
                            (first at [dict get $seen $kind,$key])"
                    }
                    dict set seen $kind,$key $where
                }
                foreach field {current gm r c tol} {
                    if {[dict exists $values $field] && [dict get $values $field] <= 0} {
                        return -code error "$where: $kind $name: $field must be positive,\
                            given [format %g [dict get $values $field]]"
                    }
                }
                set record [dict merge $values [dict create kind $kind name $name where $where]]
                if {$kind eq "op"} {
                    dict set spec ops $key $record
                } else {
                    dict lappend spec records $record
                }
            }
        }
    }
    if {[dict get $spec corner] eq ""} {
        return -code error "spec $path has no corner record"
    }
    if {[llength [dict get $spec records]] == 0} {
        return -code error "spec $path holds no charge, loop or slow record"
    }
    return $spec
}

# ------------------------------------------------------------------------------
# Node capacitance
# ------------------------------------------------------------------------------

# Gate and drain capacitance of one transistor at its op record, in F,
# for its total width. Pfet biases are read as magnitudes, since the
# tables hold them so and the kit prints them negative.
proc ::kagtune::wake_fet {device spec label dir} {
    set name [dict get $device name]
    set key [string tolower $name]
    if {![dict exists $spec ops $key]} {
        return -code error "$label: $name ([dict get $device where]) is on the node but has no op record"
    }
    set op [dict get $spec ops $key]
    set table [string range [dict get $device model] [string length sky130_fd_pr__] end]
    set bias {}
    foreach field {vgs vds vsb} {
        set value [dict get $op $field]
        if {[string match p* $table]} {
            set value [expr {abs($value)}]
        }
        lappend bias -$field $value
    }
    set width [dict get $device w]
    set finger [expr {$width / [dict get $device nf]}]
    set width_total [expr {$width * [dict get $device m]}]
    set result [dict create]
    foreach {part quantity} {gate cgg_w drain cdd_w} {
        if {[catch {lookup $table [dict get $spec corner] [dict get $spec temp] $quantity \
                -l [dict get $device l] -w $finger {*}$bias -dir $dir} value]} {
            return -code error "[dict get $op where]: $name: $value"
        }
        dict set result $part [expr {$value * $width_total}]
    }
    return $result
}

proc ::kagtune::wake_mim {device} {
    variable mim_area
    variable mim_grow
    return [expr {$mim_area * ([dict get $device w] + $mim_grow) * ([dict get $device l] + $mim_grow) \
        * [dict get $device m]}]
}

# Capacitance of a node in F: transistor gates, drains and sources at
# their op records, MIM plates, and the extracted C elements that touch
# it. A node with none of the first three on it is refused.
proc ::kagtune::wake_capacitance {cell spec wiring node label dir} {
    set node [string tolower $node]
    set total 0.0
    set touched 0
    foreach device [dict get $cell devices] {
        set nets [lmap net [dict get $device nets] {string tolower $net}]
        if {$node in $nets} {
            set touched 1
        }
        switch -- [dict get $device kind] {
            fet {
                set terminals [lsearch -all [lrange $nets 0 2] $node]
                if {[llength $terminals] == 0} {
                    continue
                }
                set parts [wake_fet $device $spec $label $dir]
                foreach terminal $terminals {
                    set part [expr {$terminal == 1 ? "gate" : "drain"}]
                    set total [expr {$total + [dict get $parts $part]}]
                }
            }
            mim {
                if {([lindex $nets 0] eq $node) != ([lindex $nets 1] eq $node)} {
                    set total [expr {$total + [wake_mim $device]}]
                }
            }
        }
    }
    if {!$touched} {
        return -code error "$label: missing node capacitance: [dict get $cell name] has no net of that name"
    }
    if {$total <= 0} {
        return -code error "$label: missing node capacitance: no gate, drain, source or MIM plate\
            of [dict get $cell name] is on it"
    }
    foreach capacitor $wiring {
        lassign $capacitor first second farads
        if {([string tolower $first] eq $node) != ([string tolower $second] eq $node)} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

# Rows of {kind name farads seconds} in spec order and the three phases.
proc ::kagtune::wake_predict {netlist spec_path {wiring_path ""} {subckt ""} {dir ""}} {
    variable wake_rails
    set cell [wake_netlist $netlist $subckt]
    set spec [wake_spec $spec_path]
    set wiring {}
    if {$wiring_path ne ""} {
        set wiring [wake_wiring $wiring_path [dict get $cell name]]
    }
    foreach {key op} [dict get $spec ops] {
        set found [lsearch -inline -index 1 -nocase -exact \
            [lmap device [dict get $cell devices] {list [dict get $device kind] [dict get $device name]}] \
            [dict get $op name]]
        if {$found eq ""} {
            return -code error "[dict get $op where]: op [dict get $op name] names no device of\
                [dict get $cell name]"
        }
        if {[lindex $found 0] ne "fet"} {
            return -code error "[dict get $op where]: op [dict get $op name] names a [lindex $found 0],\
                not a transistor"
        }
    }

    set settle [dict get $spec settle]
    set rows {}
    set charge 0.0
    set loop 0.0
    set slow 0.0
    foreach record [dict get $spec records] {
        set kind [dict get $record kind]
        set name [dict get $record name]
        set label "[dict get $record where]: $kind $name"
        if {$kind ne "slow" && [string tolower $name] in $wake_rails} {
            return -code error "$label: $name is a rail and is never charged"
        }
        switch -- $kind {
            charge {
                set farads [wake_capacitance $cell $spec $wiring $name $label $dir]
                set seconds [expr {$farads * abs([dict get $record dv]) / [dict get $record current]}]
                set charge [expr {$charge + $seconds}]
            }
            loop {
                set farads [wake_capacitance $cell $spec $wiring $name $label $dir]
                set seconds [expr {$farads / [dict get $record gm] * log(1.0 / $settle)}]
                set loop [expr {max($loop, $seconds)}]
            }
            slow {
                set farads [dict get $record c]
                set initial [expr {abs([dict get $record error])}]
                set tol [dict get $record tol]
                set seconds [expr {$initial <= $tol ? 0.0 : [dict get $record r] * $farads * log($initial / $tol)}]
                set slow [expr {max($slow, $seconds)}]
            }
        }
        lappend rows [list $kind $name $farads $seconds]
    }
    # a slow node needs the settled bias before it can recover
    return [dict create rows $rows charge $charge loop $loop slow $slow \
        bias [expr {$charge + $loop + $slow}]]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc ::kagtune::cmd_wake {arguments} {
    set usage "usage: kagtune wake NETLIST --spec FILE \[--wiring EXTRACTED\] \[--subckt NAME\] \[--dir TABLES\]"
    set defaults [dict create --spec "" --wiring "" --subckt "" --dir ""]
    lassign [options wake $arguments $defaults] options positional
    if {[llength $positional] != 1} {
        return -code error "wake: one netlist expected; $usage"
    }
    if {[dict get $options --spec] eq ""} {
        return -code error "wake: --spec is required; $usage"
    }
    set result [wake_predict [lindex $positional 0] [dict get $options --spec] \
        [dict get $options --wiring] [dict get $options --subckt] [dict get $options --dir]]

    set lines {}
    foreach row [dict get $result rows] {
        lassign $row kind name farads seconds
        lappend lines [format "%-6s %-10s c_ff = %-10.4g t_ns = %.4g" $kind $name \
            [expr {$farads * 1e15}] [expr {$seconds * 1e9}]]
    }
    lappend lines [format "t_bias_pred_ns = %.4g" [expr {[dict get $result bias] * 1e9}]]
    return [join $lines \n]
}
