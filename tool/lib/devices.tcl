# ------------------------------------------------------------------------------
# devices.tcl - kit model bins and size limits
# ------------------------------------------------------------------------------

namespace eval ::kagtune {
    variable kits      {sky130}
    variable devices   {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}
    variable bin_cache [dict create]
}

# ------------------------------------------------------------------------------
# Common helpers
# ------------------------------------------------------------------------------

set ::kagtune::root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Reads "--name value" pairs into a dict seeded with defaults. Flags listed
# in switches take no value and are set to 1. Other words are positional.
proc ::kagtune::options {command arguments defaults {switches {}}} {
    set options $defaults
    set positional {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match -* $word] && ![string is double -strict $word]} {
            if {$word in $switches} {
                dict set options $word 1
                continue
            }
            if {![dict exists $defaults $word]} {
                set known [join [lsort [concat [dict keys $defaults] $switches]] ", "]
                return -code error "$command: unknown option \"$word\" (known: $known)"
            }
            if {[llength $arguments] == 0} {
                return -code error "$command: option $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            lappend positional $word
        }
    }
    return [list $options $positional]
}

proc ::kagtune::number {what value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) == Inf} {
        return -code error "$what is not a number: \"$value\""
    }
    return $number
}

# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

proc ::kagtune::check_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        return -code error "kit $kit is not known (known: [join $kits {, }])"
    }
}

proc ::kagtune::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)
}

proc ::kagtune::kit_file {which} {
    set base [file join [pdk_root] sky130A libs.tech combined]
    switch -- $which {
        models  {set path [file join $base continuous models_fet.spice]}
        library {set path [file join $base sky130.lib.spice]}
        default {return -code error "no kit file named $which"}
    }
    if {![file readable $path]} {
        return -code error "kit file not found: $path"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Model bins
# ------------------------------------------------------------------------------

# Returns a dict: device -> list of {model lmin lmax wmin wmax}, sizes in um.
proc ::kagtune::read_bins {path} {
    variable devices
    set channel [open $path]
    set bins [dict create]
    set device ""
    set model ""
    set limits {}
    set flush {
        if {$model ne ""} {
            foreach key {lmin lmax wmin wmax} {
                if {![dict exists $limits $key]} {
                    close $channel
                    return -code error "model $model in $path has no $key"
                }
            }
            dict lappend bins $device [list $model \
                [expr {[dict get $limits lmin] * 1e6}] [expr {[dict get $limits lmax] * 1e6}] \
                [expr {[dict get $limits wmin] * 1e6}] [expr {[dict get $limits wmax] * 1e6}]]
        }
        set model ""
        set limits {}
    }
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+sky130_fd_pr__(\S+)} $line -> name]} {
            eval $flush
            set device [expr {$name in $devices ? $name : ""}]
            continue
        }
        if {$device eq ""} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            eval $flush
            set device ""
            continue
        }
        if {[regexp -nocase {^\.model\s+(\S+)} $line -> name]} {
            eval $flush
            set model $name
            continue
        }
        if {$model eq ""} {
            continue
        }
        foreach {-> key value} [regexp -all -inline -nocase \
                {(?:^|[\s+])(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)} $line] {
            if {![string is double -strict $value]} {
                close $channel
                return -code error "model $model in $path has a garbled $key: $value"
            }
            dict set limits [string tolower $key] $value
        }
    }
    eval $flush
    close $channel
    return $bins
}

proc ::kagtune::device_bins {device} {
    variable devices
    variable bin_cache
    if {$device ni $devices} {
        return -code error "device $device is not known (known: [join $devices {, }])"
    }
    set path [kit_file models]
    set stamp [list $path [file mtime $path] [file size $path]]
    if {![dict exists $bin_cache $stamp]} {
        set bin_cache [dict create $stamp [read_bins $path]]
    }
    set bins [dict get $bin_cache $stamp]
    if {![dict exists $bins $device] || [llength [dict get $bins $device]] == 0} {
        return -code error "no model bins for $device in $path"
    }
    return [dict get $bins $device]
}

# Lmin, Lmax, Wmin and Wmax over every bin of the device, in um.
proc ::kagtune::device_limits {device} {
    set bins [device_bins $device]
    lassign [lindex $bins 0] -> lmin lmax wmin wmax
    foreach bin $bins {
        lassign $bin -> l0 l1 w0 w1
        set lmin [expr {min($lmin, $l0)}]
        set lmax [expr {max($lmax, $l1)}]
        set wmin [expr {min($wmin, $w0)}]
        set wmax [expr {max($wmax, $w1)}]
    }
    return [dict create lmin $lmin lmax $lmax wmin $wmin wmax $wmax]
}

# W bin edges of the device, rising, in um.
proc ::kagtune::width_edges {device} {
    set edges {}
    foreach bin [device_bins $device] {
        lassign $bin -> -> -> w0 w1
        lappend edges [format %.6g $w0] [format %.6g $w1]
    }
    return [lsort -real -unique $edges]
}

# The W bin that holds the width, as {low high} in um.
proc ::kagtune::width_bin {device w} {
    set w [number "W of $device" $w]
    set edges [width_edges $device]
    for {set index 1} {$index < [llength $edges]} {incr index} {
        set low [lindex $edges [expr {$index - 1}]]
        set high [lindex $edges $index]
        if {[in_bin $w $low $high]} {
            return [list $low $high]
        }
    }
    return -code error "$device W=[format_um $w] um: no W bin holds this width\
        (edges [join $edges {, }] um)"
}

# ngspice takes a bin when min <= size < max, so the upper edge of the top
# bin is refused (nfet_03v3_nvt stops at L = 0.908 um exactly).
proc ::kagtune::in_bin {value low high} {
    set tolerance [expr {1e-9 * max(abs($low), abs($high))}]
    return [expr {$value >= $low - $tolerance && $value < $high - $tolerance}]
}

proc ::kagtune::format_um {value} {
    return [format %.6g $value]
}

# Returns the model bin name, or fails naming the device, size and limit.
proc ::kagtune::device_check {device l w {kit sky130}} {
    check_kit $kit
    set l [number "L of $device" $l]
    set w [number "W of $device" $w]
    set limits [device_limits $device]
    set size "$device L=[format_um $l] um W=[format_um $w] um"

    if {$l <= 0 || $w <= 0} {
        return -code error "$size: sizes must be positive"
    }
    set tolerance [expr {1e-9 * [dict get $limits lmax]}]
    if {$l < [dict get $limits lmin] - $tolerance} {
        return -code error "$size: L below Lmin [format_um [dict get $limits lmin]] um"
    }
    if {$l >= [dict get $limits lmax] - $tolerance} {
        return -code error "$size: L not below Lmax [format_um [dict get $limits lmax]] um"
    }
    set tolerance [expr {1e-9 * [dict get $limits wmax]}]
    if {$w < [dict get $limits wmin] - $tolerance} {
        return -code error "$size: W below Wmin [format_um [dict get $limits wmin]] um"
    }
    if {$w >= [dict get $limits wmax] - $tolerance} {
        return -code error "$size: W not below Wmax [format_um [dict get $limits wmax]] um"
    }
    foreach bin [device_bins $device] {
        lassign $bin model l0 l1 w0 w1
        if {[in_bin $l $l0 $l1] && [in_bin $w $w0 $w1]} {
            return $model
        }
    }
    return -code error "$size: no model bin covers this size"
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc ::kagtune::cmd_device {arguments} {
    set usage "usage: kagtune device NAME --l L --w W \[--kit sky130\]"
    lassign [options device $arguments {--l "" --w "" --kit sky130}] options positional
    if {[llength $positional] != 1} {
        return -code error "device: one device name expected; $usage"
    }
    foreach key {--l --w} {
        if {[dict get $options $key] eq ""} {
            return -code error "device: $key is required; $usage"
        }
    }
    set device [lindex $positional 0]
    set model [device_check $device [dict get $options --l] [dict get $options --w] \
        [dict get $options --kit]]
    set limits [device_limits $device]
    return [format "%s bin %s (Lmin %s um, Lmax %s um, Wmin %s um)" $device $model \
        [format_um [dict get $limits lmin]] [format_um [dict get $limits lmax]] \
        [format_um [dict get $limits wmin]]]
}
