#!/usr/bin/env tclsh
# ==============================================================
# kag_ddcc.tcl -- sizes and bench figures of kag_ddcc
# ==============================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool lib]
package require kagtune

set options [dict create --out [file join $root build sizing ddcc] --schematics 1 --points all]
foreach {flag value} $argv {
    if {![dict exists $options $flag]} {
        puts stderr "kag_ddcc.tcl: unknown option $flag (known: [dict keys $options])"
        exit 2
    }
    dict set options $flag $value
}
set out [dict get $options --out]
file mkdir $out

# --------------------------------------------------------------
# Sizes
# --------------------------------------------------------------

# Both pairs have their bodies on their own sources, so the 0.2 V between
# the pairs' levels in DDCC1 does not move their gm through the body
# effect. In layout this needs each pair in its own isolated p-well.
# Tails and sink are cascodes. IB flows through RB, so the cascode
# gate NC sits IB*RB above NB and holds the lower devices saturated.
# CF feeds V3 into the mirror: the lead that offsets DDCC2's lag.
set sizes {
    M1   {W 40  L 0.5  nf 10}
    M2   {W 40  L 0.5  nf 10}
    M3   {W 40  L 0.5  nf 10}
    M4   {W 40  L 0.5  nf 10}
    MCA  {W 96  L 2    nf 24}
    MTA  {W 96  L 2    nf 24}
    MCB  {W 96  L 2    nf 24}
    MTB  {W 96  L 2    nf 24}
    MNC2 {W 16  L 2    nf 4}
    MNB  {W 16  L 2    nf 4}
    MP1  {W 8   L 0.35 nf 2}
    MP2  {W 8   L 0.35 nf 2}
    MP5  {W 26.4 L 0.35 nf 6}
    MN7  {W 320 L 2    nf 80}
    MN6  {W 320 L 2    nf 80}
    MS1  {W 20  L 0.35 nf 4}
    MS2  {W 60  L 0.35 nf 12}
    MSB  {W 10  L 0.15 nf 2}
    MNC  {W 1   L 0.5  nf 1}
    MNC3 {W 1   L 0.5  nf 1}
    MI1  {W 1   L 0.35 nf 1}
    MI2  {W 1   L 0.15 nf 1}
    CC   {W 13  L 13}
    CF   {W 18  L 18}
    RC   {L 6}
    RB   {L 36}
}

if {[dict get $options --schematics]} {
    dict for {name values} $sizes {
        ::kagtune::xschem_set [file join $root xschem kag_ddcc.sch] $name $values
    }
}

# --------------------------------------------------------------
# Bench runs
# --------------------------------------------------------------

set points {
    tt  {corner tt temp 27  vdd 1.60}
    ss  {corner ss temp -40 vdd 1.52}
    ff  {corner ff temp 125 vdd 1.52}
    ffh {corner ff temp 125 vdd 1.68}
}
set figures {
    theta_deg gain_err_ddcc2_pct gain_err_v1_pct gain_err_v2_pct gain_err_v3_pct
    pm_ddcc2_deg pm_ddcc1_deg ugf_ddcc2_mhz ugf_ddcc1_mhz idd_ddcc2_ma idd_ddcc1_ma
}

# The bench deck carries no models or cells, as sign-off supplies them,
# so they are put in after its title line here.
proc run_bench {name point} {
    global root out
    set channel [open [file join $root benches ddcc_ac.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set lib [file join [::kagtune::pdk_root] sky130A libs.tech combined sky130.lib.spice]
    set deck [lindex $lines 0]\n
    append deck ".lib $lib [dict get $point corner]\n"
    append deck ".include [file join $root netlist kag_ddcc.spice]\n"
    append deck ".temp [dict get $point temp]\n.param vdd = [dict get $point vdd]\n"
    append deck [join [lrange $lines 1 end] \n]
    set path [file join $out ddcc_ac_$name.spice]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    if {[catch {exec ngspice -b $path 2> [file join $out ddcc_ac_$name.log]} text]} {
        error "ngspice failed on $path: $text"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

# --------------------------------------------------------------
# Figures against the targets
# --------------------------------------------------------------

proc verdict {key value} {
    switch -glob -- $key {
        theta_deg       { set ok [expr {$value <= 3}] }
        gain_err_*      { set ok [expr {abs($value) <= 0.5}] }
        pm_*            { set ok [expr {$value >= 60}] }
        idd_ddcc2_ma    { set ok [expr {$value <= 0.75}] }
        idd_ddcc1_ma    { set ok [expr {$value <= 0.40}] }
        default         { return "" }
    }
    return [expr {$ok ? "met" : "missed"}]
}

set selected [dict get $options --points]
set failed 0
dict for {name point} $points {
    if {$selected ne "all" && $name ni [split $selected ,]} {
        continue
    }
    set values [run_bench $name $point]
    puts [format "%s: %s, %s C, %.2f V" $name [dict get $point corner] [dict get $point temp] [dict get $point vdd]]
    foreach key $figures {
        if {![dict exists $values $key]} {
            puts "  $key missing"
            set failed 1
            continue
        }
        set value [dict get $values $key]
        puts [format "  %-20s %9.3f  %s" $key $value [verdict $key $value]]
    }
}
exit $failed
