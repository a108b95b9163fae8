# ==============================================================
# budget.test -- pieces of kag_ddcc's headroom budget and report
# ==============================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tool lib]
source [file join $root sizing kag_ddcc_budget.tcl]

proc near {value reference} {
    return [expr {abs($value - $reference) <= 1e-9}]
}
proc row {result stack} {
    return [dict get [dict get $result rows] $stack]
}

# --------------------------------------------------------------
# Stacks by hand
# --------------------------------------------------------------

# VDD 1.6 V: VREF 0.8 V, X0 1.04 V; the pair needs 0.5 V of VGS, the
# mirror diode 0.6 V, so the pairs' drains sit at 1.0 V.
set levels [dict create vdd 1.6 x0 1.04 swing_in 0.125 swing_x 0.235 gain 1 \
    vgs_pair 0.5 sat_pair 0.08 sat_tail 0.1 sat_casc 0.1 vsg_load 0.6 \
    sat_out 0.2 sat_sink 0.1 sat_sinkc 0.1]

# DDCC1: source A 0.675 - 0.5, less 0.1 + 0.1 + 2 x 0.05; source B
# 0.805 - 0.5; pair A drain 1.0 against 0.925 - 0.5; pair B against
# 1.275 - 0.5; MP5 1.6 - 0.925 - 0.2; sink 0.675 - 0.2, each less its bars.
test budget-1.1 {DDCC1 stacks by hand} -body {
    set result [::ddccbudget::stacks ddcc1 $levels]
    list [near [row $result "tail A"] -0.125] [near [row $result "tail B"] 0.005] \
        [near [row $result "pair A"] 0.445] [near [row $result "pair B"] 0.095] \
        [near [row $result "output pfet"] 0.425] [near [row $result "sink"] 0.375] \
        [near [dict get [dict get $result sources] A] 0.175]
} -result {1 1 1 1 1 1 1}

# DDCC2 doubles IN: OUT and FB swing 250 mV, both pairs about VREF.
test budget-1.2 {DDCC2 stacks by hand} -body {
    set result [::ddccbudget::stacks ddcc2 [dict replace $levels gain 2]]
    list [near [row $result "tail A"] -0.125] [near [row $result "tail B"] -0.125] \
        [near [row $result "pair A"] 0.32] [near [row $result "pair B"] 0.445] \
        [near [row $result "output pfet"] 0.3] [near [row $result "sink"] 0.25]
} -result {1 1 1 1 1 1}

test budget-1.3 {a level missing} -body {
    ::ddccbudget::stacks ddcc1 [dict remove $levels sat_casc]
} -returnCodes error -result {headroom levels: sat_casc missing or not a number}

test budget-1.4 {a garbled level} -body {
    ::ddccbudget::stacks ddcc1 [dict replace $levels vgs_pair abc]
} -returnCodes error -result {headroom levels: vgs_pair missing or not a number}

test budget-1.5 {an unknown use} -body {
    ::ddccbudget::stacks ddcc3 $levels
} -returnCodes error -result {headroom levels: use ddcc3 is neither ddcc1 nor ddcc2}

# --------------------------------------------------------------
# The 50 mV bar
# --------------------------------------------------------------

test budget-2.1 {49 mV is short, 51 mV is not} -body {
    list [::ddccbudget::short 0.049] [::ddccbudget::short 0.051]
} -result {1 0}

# --------------------------------------------------------------
# Least simulated margin
# --------------------------------------------------------------

set first_low "point -0.125 0\ndevice MTA 0.10 0.08\ndevice MCA 0.30 0.10\npoint 0.125 0\ndevice MTA 0.20 0.08\ndevice MCA 0.15 0.10\n"
set last_low "point -0.125 0\ndevice MTA 0.20 0.08\ndevice MCA 0.15 0.10\npoint 0.125 0\ndevice MTA 0.10 0.08\ndevice MCA 0.30 0.10\n"

test budget-3.1 {least at the first point} -body {
    set worst [::ddccbudget::least_margins $first_low {MTA MCA} test]
    list [near [lindex [dict get $worst MTA] 0] 0.02] [lindex [dict get $worst MTA] 1] \
        [near [lindex [dict get $worst MCA] 0] 0.05] [lindex [dict get $worst MCA] 1]
} -result {1 {IN -125 X +0 mV} 1 {IN +125 X +0 mV}}

test budget-3.2 {least at the last point} -body {
    set worst [::ddccbudget::least_margins $last_low {MTA MCA} test]
    list [lindex [dict get $worst MTA] 1] [lindex [dict get $worst MCA] 1]
} -result {{IN +125 X +0 mV} {IN -125 X +0 mV}}

test budget-3.3 {pfet magnitudes} -body {
    set worst [::ddccbudget::least_margins "point 0 0\ndevice MP1 -0.40 -0.30\n" {MP1} test]
    near [lindex [dict get $worst MP1] 0] 0.1
} -result 1

test budget-3.4 {a tie keeps the first point} -body {
    set worst [::ddccbudget::least_margins "point 0 0\ndevice MTA 0.1 0.05\npoint 0.125 0\ndevice MTA 0.1 0.05\n" {MTA} test]
    lindex [dict get $worst MTA] 1
} -result {IN +0 X +0 mV}

test budget-3.5 {a device not read} -body {
    ::ddccbudget::least_margins $first_low {MTA MCA MP5} "ddcc1 ss"
} -returnCodes error -result {margins ddcc1 ss: no line for MP5}

test budget-3.6 {a garbled figure} -body {
    ::ddccbudget::least_margins "point 0 0\ndevice MTA nan 0.05\n" {MTA} "ddcc1 ss"
} -returnCodes error -result {margins ddcc1 ss: unparsed line "device MTA nan 0.05"}

test budget-3.6a {an infinite figure} -body {
    ::ddccbudget::least_margins "point 0 0\ndevice MTA 0.1 inf\n" {MTA} "ddcc1 ss"
} -returnCodes error -result {margins ddcc1 ss: unparsed line "device MTA 0.1 inf"}

test budget-3.7 {a device before any point} -body {
    ::ddccbudget::least_margins "device MTA 0.1 0.05\n" {MTA} "ddcc1 ss"
} -returnCodes error -result {margins ddcc1 ss: device line before any point}

test budget-3.8 {no output at all} -body {
    ::ddccbudget::least_margins "" {MTA} "ddcc1 ss"
} -returnCodes error -result {margins ddcc1 ss: no line for MTA}

# --------------------------------------------------------------
# Verdicts of the report
# --------------------------------------------------------------

test budget-4.1 {bars just inside and just past} -body {
    list [::ddccbudget::verdict theta_deg 3.0] [::ddccbudget::verdict theta_deg 3.01] \
        [::ddccbudget::verdict theta_deg -3.01] \
        [::ddccbudget::verdict gain_err_v2_pct -0.5] [::ddccbudget::verdict gain_err_v2_pct 0.51] \
        [::ddccbudget::verdict pm_ddcc1_deg 60] [::ddccbudget::verdict pm_ddcc1_deg 59.9] \
        [::ddccbudget::verdict idd_ddcc2_ma 0.75] [::ddccbudget::verdict idd_ddcc2_ma 0.751] \
        [::ddccbudget::verdict idd_ddcc1_ma 0.40] [::ddccbudget::verdict idd_ddcc1_ma 0.401] \
        [::ddccbudget::verdict cx_v2_ff 30] [::ddccbudget::verdict cx_v2_ff 30.1]
} -result {met missed missed met missed met missed met missed met missed met missed}

test budget-4.2 {figures without a bar} -body {
    list [::ddccbudget::verdict gain_err_v1_1mhz_pct 3] [::ddccbudget::verdict ugf_ddcc1_mhz 100]
} -result {{} {}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
