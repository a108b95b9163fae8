# ------------------------------------------------------------------------------
# arctan.test - R window from the phase law
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib arctan.tcl]

proc phase_deg {x} {
    return [expr {-2.0 * atan($x) * 180.0 / acos(-1.0)}]
}

proc x_of {r {f0 50e6} {c 1e-12}} {
    return [expr {$r * 2.0 * acos(-1.0) * $f0 * $c}]
}

# ------------------------------------------------------------------------------
# Known windows
# ------------------------------------------------------------------------------

test arctan-1.1 {60 degrees prints the hand figures} -body {
    ::kagtune::cmd_arctan {--span 60}
} -output "r_lo_ohm = 1837.8\nr_hi_ohm = 5513.3\nx_lo = 0.5774\nx_hi = 1.7321\n"

test arctan-1.2 {100 degrees prints the hand figures} -body {
    ::kagtune::cmd_arctan {--span 100 --f0 50e6 --c 1e-12}
} -output "r_lo_ohm = 1158.6\nr_hi_ohm = 8745.5\nx_lo = 0.3640\nx_hi = 2.7475\n"

test arctan-1.3 {60 degrees from the proc} -body {
    lassign [::kagtune::arctan_r 60] r_lo r_hi
    format "%.1f %.1f" $r_lo $r_hi
} -result "1837.8 5513.3"

test arctan-1.4 {R scales inversely with C} -body {
    lassign [::kagtune::arctan_r 60 50e6 2e-12] r_lo r_hi
    format "%.2f %.2f" $r_lo $r_hi
} -result "918.88 2756.64"

test arctan-1.5 {R scales inversely with f0} -body {
    ::kagtune::cmd_arctan {--c 1e-12 --f0 100e6 --span 60}
} -output "r_lo_ohm = 918.9\nr_hi_ohm = 2756.6\nx_lo = 0.5774\nx_hi = 1.7321\n"

# ------------------------------------------------------------------------------
# Inverse check
# ------------------------------------------------------------------------------

foreach span {0.1 30 60 100 150 179.9} {
    test arctan-2.$span "phase span at both ends is $span degrees" -body {
        lassign [::kagtune::arctan_r $span] r_lo r_hi
        set phase_lo [phase_deg [x_of $r_lo]]
        set phase_hi [phase_deg [x_of $r_hi]]
        list [expr {abs(($phase_lo - $phase_hi) - $span) < 1e-9}] \
            [expr {abs(($phase_lo + $phase_hi) / 2.0 + 90.0) < 1e-9}]
    } -result {1 1}
}

test arctan-2.9 {a factor of two in R breaks the inverse} -body {
    lassign [::kagtune::arctan_r 60] r_lo r_hi
    set span [expr {[phase_deg [x_of $r_lo]] - [phase_deg [x_of [expr {2.0 * $r_hi}]]]}]
    expr {abs($span - 60.0) > 10.0}
} -result 1

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test arctan-3.1 {179.9 degrees is accepted} -body {
    lassign [::kagtune::arctan_r 179.9] r_lo r_hi
    list [expr {$r_lo > 0.0}] [expr {$r_hi > $r_lo}]
} -result {1 1}

test arctan-3.2 {180 degrees is refused} -body {
    ::kagtune::arctan_r 180
} -returnCodes error -match glob -result "span must lie between 0 and 180*"

test arctan-3.3 {0.1 degrees is accepted} -body {
    lassign [::kagtune::arctan_r 0.1] r_lo r_hi
    list [expr {$r_hi > $r_lo}] [expr {abs($r_lo * $r_hi - (1.0 / (2.0 * acos(-1.0) * 50e6 * 1e-12))**2) < 1e-3}]
} -result {1 1}

test arctan-3.4 {0 degrees is refused} -body {
    ::kagtune::arctan_r 0
} -returnCodes error -match glob -result "span must lie between 0 and 180*"

test arctan-3.5 {negative span is refused} -body {
    ::kagtune::cmd_arctan {--span -60}
} -returnCodes error -match glob -result "span must lie between 0 and 180*"

test arctan-3.6 {zero capacitance is refused} -body {
    ::kagtune::cmd_arctan {--span 60 --c 0}
} -returnCodes error -result "c must be positive, got 0.0"

test arctan-3.7 {negative f0 is refused} -body {
    ::kagtune::arctan_r 60 -50e6
} -returnCodes error -match glob -result "f0 must be positive*"

# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

test arctan-4.1 {text span is refused} -body {
    ::kagtune::cmd_arctan {--span sixty}
} -returnCodes error -result {span is not a number: "sixty"}

test arctan-4.2 {trailing junk is refused} -body {
    ::kagtune::arctan_r 60deg
} -returnCodes error -result {span is not a number: "60deg"}

test arctan-4.3 {infinite span is refused} -body {
    ::kagtune::arctan_r Inf
} -returnCodes error -result {span is not finite: "Inf"}

test arctan-4.4 {NaN capacitance is refused} -body {
    ::kagtune::arctan_r 60 50e6 NaN
} -returnCodes error -result {c is not finite: "NaN"}

test arctan-4.5 {missing span is refused} -body {
    ::kagtune::cmd_arctan {--f0 50e6}
} -returnCodes error -match glob -result "arctan: --span is required*"

test arctan-4.6 {option without a value is refused} -body {
    ::kagtune::cmd_arctan {--span}
} -returnCodes error -match glob -result "arctan: --span needs a value*"

test arctan-4.7 {unknown option is refused} -body {
    ::kagtune::cmd_arctan {--span 60 --width 3}
} -returnCodes error -match glob -result {arctan: unknown option "--width"*}

test arctan-4.8 {empty span is refused} -body {
    ::kagtune::cmd_arctan {--span {}}
} -returnCodes error -result {span is not a number: ""}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
