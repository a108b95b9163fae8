# ==============================================================
# headroom.test -- pieces of kag_eota's headroom budget
# ==============================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tool lib]
package require kagtune
source [file join $root sizing kag_eota_headroom.tcl]

set scratch [file join $root build tests sizing_eota]
file delete -force $scratch
file mkdir $scratch

foreach {name model l w nf} {
    M1 nfet_01v8_lvt 0.5 8 4   M2 nfet_01v8_lvt 0.5 8 4   M3 nfet_01v8_lvt 0.5 8 2
    M4 nfet_01v8_lvt 0.5 8 2   M5 pfet_01v8_lvt 0.35 16 4 M6 pfet_01v8_lvt 0.35 16 4
    M7 pfet_01v8_lvt 0.35 16 4 M8 pfet_01v8_lvt 0.35 16 4
} {
    ::headroom::shape $name $model $l $w $nf
}

proc near {value reference {tolerance 1e-6}} {
    return [expr {abs($value - $reference) <= $tolerance}]
}

# --------------------------------------------------------------
# Hand-figure tables
# --------------------------------------------------------------

# Every nfet needs 0.6 V and every pfet 0.5 V whatever its current, VDS
# and VSB; VDSAT is 0.1 V and 0.15 V; any device at any VGS carries
# 20 uA. The levels then follow by hand.
proc flat {name point quantity vds vsb mode value} {
    set pfet [string match pfet* [lindex [dict get $::headroom::shapes $name] 0]]
    switch -- $quantity {
        vgs   { return [expr {$pfet ? 0.5 : 0.6}] }
        vdsat { return [expr {$pfet ? 0.15 : 0.1}] }
        ID_W  { return [expr {20e-6 / [lindex [dict get $::headroom::shapes $name] 2]}] }
    }
    error "flat: no $quantity"
}

# VGS rises 0.2 V per volt of VSB from 0.5 V
proc sloped {name point quantity vds vsb mode value} {
    return [expr {0.5 + 0.2 * $vsb}]
}

proc with_reader {reader script} {
    set ::headroom::reader $reader
    set ::headroom::memory [dict create]
    set ::headroom::notes [dict create]
    set status [catch {uplevel 1 $script} result]
    set ::headroom::reader ::headroom::read
    return -code $status $result
}

set point {corner tt temp 27 vdd 1.6}
set bias {tail 50e-6 rd 2000 gm 5e-4 vgs 0.6 big_gm 3e-4 source 0.4 vcp 0.95 sw 0.01 tail_vdsat 0.12}

# --------------------------------------------------------------
# Margins of one stack
# --------------------------------------------------------------

test headroom-1.1 {the bar is 50 mV below VDS - VDSAT} -body {
    near [::headroom::margin 0.2 0.1] 0.05
} -result 1

test headroom-1.2 {49 mV over VDSAT is short of the bar, 51 mV is not} -body {
    list [expr {[::headroom::margin 0.249 0.2] < 0}] [expr {[::headroom::margin 0.251 0.2] < 0}]
} -result {1 0}

# Gates 1.15 and 1.10 V put S1 at 0.55 and S2 at 0.50 V, so RD (2 kohm)
# carries 25 uA: i1 = 75 uA, i2 = 25 uA. N1 = N2 = 1.35 - 0.6 = 0.75 V,
# PG = 1.6 - 0.5 = 1.1 V, P1 = P2 = 0.95 + 0.5 = 1.45 V. M8 carries
# 20 uA against M4's 25 uA, so Y = 1.0 - 2500 * 5 uA = 0.9875 V.
# M7 and M8 keep 0.15 V of VSD against 0.15 V of VDSAT: both are short
# of the bar by 50 mV. The pair settles to 0.2 mV of residual, so the
# split holds to 0.1 uA and Y to 0.25 mV.
test headroom-2.1 {one OTA1 stack against hand figures} -body {
    with_reader flat {
        set levels [::headroom::ota_levels $point $bias 1.15 1.10 1.35]
        set output [::headroom::ota_rows xo1 $point $levels {rconv 1.0 2500}]
    }
    set result [list [near [dict get $levels i1] 75e-6 1e-7] [near [dict get $levels i2] 25e-6 1e-7] \
        [near [dict get $output out] 0.9875 2.5e-4] [near [dict get $output mirrored] 20e-6 1e-12]]
    foreach row [dict get $output rows] expected {0.05 0.10 0.20 0.0875 0.15 0.2625 -0.05 -0.05 0.37 0.32} {
        lappend result [lindex $row 0] [near [lindex $row 1] $expected 2.5e-4]
    }
    set result
} -result {1 1 1 1 xdut.xo1.xm1 1 xdut.xo1.xm2 1 xdut.xo1.xm3 1 xdut.xo1.xm4 1 xdut.xo1.xm5 1 xdut.xo1.xm6 1 xdut.xo1.xm7 1 xdut.xo1.xm8 1 xdut.xo1.xm9 1 xdut.xo1.xm10 1}

test headroom-2.2 {a fixed output level sets M4 and M6 alone} -body {
    with_reader flat {
        set levels [::headroom::ota_levels $point $bias 1.15 1.10 1.35]
        set output [::headroom::ota_rows xo2 $point $levels {fixed 1.2}]
    }
    set rows [dict get $output rows]
    # M4: 1.2 - 0.75 - 0.15; M6: 1.45 - 1.2 - 0.2
    list [near [lindex $rows 3 1] 0.30 2.5e-4] [near [lindex $rows 5 1] 0.05 2.5e-4] [near [lindex $rows 0 1] 0.05]
} -result {1 1 1}

test headroom-2.3 {a body effect of 0.2 V/V: source level by hand} -body {
    with_reader sloped {
        set level [::headroom::source_level M1 $point 1e-5 0.3 1.1]
    }
    # S = (1.1 - 0.5) / 1.2
    list [near [dict get $level vsb] 0.5] [near [dict get $level vgs] 0.6] [dict exists $::headroom::notes M1]
} -result {1 1 0}

test headroom-2.4 {a source above the tables' last VSB line is extended and noted} -body {
    with_reader sloped {
        set level [::headroom::source_level M3 $point 1e-5 0.3 1.34]
    }
    list [near [dict get $level vsb] 0.7] [dict get $::headroom::notes M3]
} -result {1 {{VSB above 0.6 V, extended from the two top VSB lines}}}

# S = (0.4 - 0.5) / 1.2
test headroom-2.5 {a gate too low for the current is refused} -body {
    with_reader sloped {
        ::headroom::source_level M1 $point 1e-5 0.3 0.4
    }
} -returnCodes error -result {headroom M1 at tt, 27 C: the source would sit 83 mV below VSS}

test headroom-2.6 {a pair gated past what RD can carry has no split} -body {
    with_reader flat {
        ::headroom::ota_levels $point $bias 1.30 1.10 1.35
    }
} -returnCodes error -match glob -result {headroom: pair at tt, 27 C, gates 1.300 and 1.100 V: no root inside*}

# --------------------------------------------------------------
# Least margin and the comparison
# --------------------------------------------------------------

set rows_a {{xdut.xo1.xm1 0.020 0.3 0.23 0.60 -0.216} {xdut.xo1.xm1 -0.010 0.2 0.16 0.90 0.216}}

test headroom-3.1 {the least of unequal margins, lower one last} -body {
    lrange [dict get [::headroom::least $rows_a] xdut.xo1.xm1] 1 end
} -result {-0.010 0.2 0.16 0.90 0.216}

test headroom-3.2 {the least of unequal margins, lower one first} -body {
    lrange [dict get [::headroom::least [lreverse $rows_a]] xdut.xo1.xm1] 1 end
} -result {-0.010 0.2 0.16 0.90 0.216}

test headroom-3.3 {equal margins keep the first point} -body {
    lindex [dict get [::headroom::least {{m 0.01 a b 0.60 x} {m 0.01 a b 0.90 y}}] m] 4
} -result 0.60

test headroom-3.4 {each device keeps its own least} -body {
    set least [::headroom::least {{a 0.3} {b -0.1} {a 0.2} {b 0.4}}]
    list [lindex [dict get $least a] 1] [lindex [dict get $least b] 1]
} -result {0.2 -0.1}

test headroom-3.5 {a garbled margin is refused} -body {
    ::headroom::least {{a 0.3} {a abc}}
} -returnCodes error -result {headroom: margin of a is not a number: "abc"}

test headroom-3.6 {30.5 mV apart is flagged, 29.5 mV is not, in both orders} -body {
    list [::headroom::agrees -0.1000 -0.1305] [::headroom::agrees -0.1305 -0.1000] \
        [::headroom::agrees -0.1000 -0.1295] [::headroom::agrees -0.1295 -0.1000]
} -result {0 0 1 1}

# --------------------------------------------------------------
# Root finding
# --------------------------------------------------------------

test headroom-4.1 {a falling residual's root} -body {
    lassign [::headroom::secant test {apply {{x} {list [expr {0.3 - $x * $x}]}}} 0.0 1.0 0.9 1.0 1e-12 1e-15] root
    near $root [expr {sqrt(0.3)}] 1e-9
} -result 1

test headroom-4.2 {a residual with no root in its bracket is refused} -body {
    ::headroom::secant test {apply {{x} {list [expr {2.0 - $x}]}}} 0.0 1.0 0.5 1.0 1e-12 1e-12
} -returnCodes error -match glob -result {test: no root inside 0.0 .. 1.0*}

# --------------------------------------------------------------
# Tables
# --------------------------------------------------------------

set empty [file join $scratch empty]
set nfet_only [file join $scratch nfet_only]
file mkdir $empty $nfet_only
set tables [::kagtune::default_table_folder]
file copy [file join $tables nfet_01v8_lvt_tt_27.tsv] $nfet_only

proc from_folder {folder script} {
    set ::headroom::table_dir $folder
    set status [catch {uplevel 1 $script} result]
    set ::headroom::table_dir ""
    return -code $status $result
}

test headroom-5.1 {a missing table is refused by name} -body {
    from_folder $empty {
        ::headroom::read M1 $point vgs 0.3 0.2 current 1e-5
    }
} -returnCodes error -match glob -result "headroom M1 at tt, 27 C: table */empty/nfet_01v8_lvt_tt_27.tsv does not exist*"

test headroom-5.2 {with the nfet table alone, the pfet's is refused by name} -body {
    from_folder $nfet_only {
        set vgs [::headroom::read M1 $point vgs 0.3 0.2 current 1e-5]
        catch {::headroom::read M5 $point vgs 0.3 0.1 current 1e-5} message
    }
    list [expr {$vgs > 0.3 && $vgs < 0.8}] [string match "headroom M5 at tt, 27 C: table */nfet_only/pfet_01v8_lvt_tt_27.tsv does not exist*" $message]
} -result {1 1}

test headroom-5.3 {a corner outside the set is refused by name} -body {
    ::headroom::read M1 {corner xx temp 27} vgs 0.3 0.2 current 1e-5
} -returnCodes error -match glob -result {headroom M1 at xx, 27 C: corner xx is not known*}

test headroom-5.4 {a device without a shape is refused} -body {
    ::headroom::read MX $point vgs 0.3 0.2 current 1e-5
} -returnCodes error -result {headroom: no shape for MX}

test headroom-5.5 {below 50 mV of VDS, half the VDS reads as twice the current} -body {
    set ::headroom::notes [dict create]
    set low [::headroom::read M7 $point vgs 0.025 0 current 4e-6]
    set line [::headroom::read M7 $point vgs 0.05 0 current 8e-6]
    list [near $low $line 1e-12] [dict get $::headroom::notes M7]
} -result {1 {{VDS below 50 mV, linear from the tables' first VDS line}}}

test headroom-5.6 {above the last VSB line the two top lines are extended} -body {
    set top [::headroom::read M3 $point vgs 0.3 0.6 current 2e-5]
    set below [::headroom::read M3 $point vgs 0.3 0.4 current 2e-5]
    set beyond [::headroom::read M3 $point vgs 0.3 0.7 current 2e-5]
    near $beyond [expr {$top + ($top - $below) / 2}] 1e-12
} -result 1

test headroom-5.7 {a current under the VGS = 0 current reads VGS 0 and is noted} -body {
    set ::headroom::notes [dict create]
    set vgs [::headroom::read M5 {corner ff temp 125} vgs 0.3 0.1 current 1e-9]
    list $vgs [dict get $::headroom::notes M5]
} -result {0.0 {{current below the tables' at VGS = 0, read at VGS = 0}}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
