# ------------------------------------------------------------------------------
# arctan.tcl - emulated R window from the all-pass phase law
# ------------------------------------------------------------------------------

namespace eval ::kagtune {}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc ::kagtune::arctan_number {what value} {
    if {![string is double -strict $value]} {
        return -code error "$what is not a number: \"$value\""
    }
    if {[catch {expr {double($value)}} number] || abs($number) == Inf} {
        return -code error "$what is not finite: \"$value\""
    }
    return $number
}

# ------------------------------------------------------------------------------
# R at both ends of a span centred on -90 degrees
# ------------------------------------------------------------------------------

proc ::kagtune::arctan_r {span {f0 50e6} {c 1e-12}} {
    set span [arctan_number "span" $span]
    set f0 [arctan_number "f0" $f0]
    set c [arctan_number "c" $c]

    if {$span <= 0.0 || $span >= 180.0} {
        return -code error "span must lie between 0 and 180 degrees, got $span"
    }
    if {$f0 <= 0.0} {
        return -code error "f0 must be positive, got $f0"
    }
    if {$c <= 0.0} {
        return -code error "c must be positive, got $c"
    }

    set pi [expr {acos(-1.0)}]
    set quarter [expr {$span / 4.0 * $pi / 180.0}]
    set omega_c [expr {2.0 * $pi * $f0 * $c}]
    set r_lo [expr {tan($pi / 4.0 - $quarter) / $omega_c}]
    set r_hi [expr {tan($pi / 4.0 + $quarter) / $omega_c}]
    return [list $r_lo $r_hi]
}

# ------------------------------------------------------------------------------
# Command: kagtune arctan --span DEG ?--f0 HZ? ?--c F?
# ------------------------------------------------------------------------------

proc ::kagtune::cmd_arctan {arguments} {
    set options [dict create --f0 50e6 --c 1e-12]
    set usage "usage: arctan --span DEG ?--f0 HZ? ?--c F?"

    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        if {$flag ni {--span --f0 --c}} {
            return -code error "arctan: unknown option \"$flag\"; $usage"
        }
        if {[llength $arguments] == 0} {
            return -code error "arctan: $flag needs a value; $usage"
        }
        set arguments [lassign $arguments value]
        dict set options $flag $value
    }
    if {![dict exists $options --span]} {
        return -code error "arctan: --span is required; $usage"
    }

    set f0 [dict get $options --f0]
    set c [dict get $options --c]
    lassign [arctan_r [dict get $options --span] $f0 $c] r_lo r_hi

    set omega_c [expr {2.0 * acos(-1.0) * $f0 * $c}]
    puts [format "r_lo_ohm = %.1f" $r_lo]
    puts [format "r_hi_ohm = %.1f" $r_hi]
    puts [format "x_lo = %.4f" [expr {$r_lo * $omega_c}]]
    puts [format "x_hi = %.4f" [expr {$r_hi * $omega_c}]]
    return
}
