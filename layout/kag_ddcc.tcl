# ==============================================================
# kag_ddcc.tcl -- layout generator of the DDCC
# ==============================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

namespace eval ddcc {
    variable cap_gap  0.85
    variable cap_wire 1.0
    variable cap_step 1.6

    # met3 columns: nets left and right of the centre, x in um
    variable columns {
        D1  D2  0.4
        SA  SB  1.2
        V1  FB  2.0
        V2  V3  2.8
        TA  TB  3.6
        NC  NB  4.4
        PS  PS2 5.2
        PD  PDB 6.0
        OUT CZ  6.8
        T6  VDD 7.6
    }
}

# ==============================================================
# MIM capacitors
# ==============================================================

# Cap with its met3 top at y and its inner edge at x, the bottom-plate
# strip on the inner side; the strip and a riser from the top plate to
# level are met4 features that the columns reach
proc ddcc::cap {inst x y level} {
    set dev [lib::device $inst]
    set known [array size ::lib::geom]
    set cell [lib::mim_cell [dict get $dev model] [lib::param $inst w] [lib::param $inst l]]
    if {[array size ::lib::geom] != $known} {error "$inst: cell not built before the top cell"}
    set g $::lib::geom($cell)
    set orient [expr {$x < 0 ? "" : "h"}]
    lassign [lib::xform [dict get $g solid] 0 0 $orient] sx0 sy0 sx1 sy1
    set ox [expr {$x < 0 ? $x - $sx1 : $x - $sx0}]
    set oy [expr {$y - $sy1}]
    lib::place_cell $cell $ox $oy $orient
    lassign [dict get $dev nets] top bottom

    set strip [lib::xform [dict get $g bottom] $ox $oy $orient]
    lappend ::lib::features [dict create net $bottom layer m4 rect $strip kind plate]

    lassign [lib::xform [dict get $g top] $ox $oy $orient] px0 py0 px1 py1
    set xc [expr {($px0 + $px1) / 2}]
    set h [expr {[lib::iu $::ddcc::cap_wire] / 2}]
    lib::rect metal4 [expr {$xc - $h}] [expr {$py1 - $h}] [expr {$xc + $h}] [expr {$level + $h}]
    set pad [list [expr {$xc - $h}] [expr {$level - $h}] [expr {$xc + $h}] [expr {$level + $h}]]
    lappend ::lib::features [dict create net $top layer m4 rect $pad kind plate]
}

# ==============================================================
# Generator
# ==============================================================

# a failed step must fail the make rule, and Magic exits 0 by itself
if {[catch {
    lib::start kag_ddcc [file join $here .. netlist kag_ddcc.spice] kag_ddcc

    # n-type rows, bottom to top; p-tap bands keep every n-diffusion
    # within the 15 um latch-up distance of a tap
    foreach k {1 2 3 4 5 6 7 8} {
        lib::mos_row sink$k {D XMN6 XMN7 D} {XMN6 bottom XMN7 top} {VSS T6 OUT}
        if {$k % 4 == 0} {lib::tap_row tap$k}
    }
    lib::mos_row bias   {D XMNB XMNC2 D}          {XMNB bottom XMNC2 top}   {VSS NK NB}
    lib::mos_row tail_a {D XMTA XMTB XMTB XMTA D} {XMTA bottom XMTB bottom} {VSS TA TB}
    lib::mos_row tail_b {D XMTB XMTA XMTA XMTB D} {XMTA bottom XMTB bottom} {VSS TA TB}
    lib::tap_row tap9
    lib::mos_row casc_a {D XMCA XMCB XMCB XMCA D} {XMCA top XMCB top}       {TA TB SA SB}
    lib::mos_row casc_b {D XMCB XMCA XMCA XMCB D} {XMCA top XMCB top}       {TA TB SA SB}
    lib::mos_row pair_a {D XM1 XM2 D}             {XM1 top XM2 bottom}      {SA D1 D2}
    lib::mos_row pair_b {D XM2 XM1 D}             {XM1 top XM2 bottom}      {SA D1 D2}
    lib::mos_row pair_c {D XM3 XM4 D}             {XM3 top XM4 bottom}      {SB D1 D2}
    lib::mos_row pair_d {D XM4 XM3 D}             {XM3 top XM4 bottom}      {SB D1 D2}
    lib::res_row bias_r XRB
    lib::res_row zero_r XRC
    lib::tap_row tap10
    lib::mos_row switch {D XMNC XMNC3 XMI2 XMSB D} \
        {XMNC bottom XMNC3 bottom XMI2 bottom XMSB bottom} {VSS IB NC NB PDB}

    # n-well rows
    lib::mos_row supply {D XMS1 XMS2 XMI1 D} {XMS1 bottom XMS2 bottom XMI1 bottom} {VDD PS PS2 PDB}
    lib::mos_row output {D XMP5 D}           {XMP5 bottom}                        {PS2 OUT}
    lib::mos_row load_a {D XMP1 XMP2 D}      {XMP1 top XMP2 top}                  {PS D1 D2}
    lib::mos_row load_b {D XMP2 XMP1 D}      {XMP1 top XMP2 top}                  {PS D1 D2}

    # each input pair in its own p-well, body on its common source
    lib::iso_well {pair_a pair_b} SA
    lib::iso_well {pair_c pair_d} SB

    foreach inst {XCF XCC} {
        set dev [lib::device $inst]
        lib::mim_cell [dict get $dev model] [lib::param $inst w] [lib::param $inst l]
    }
    lib::build VSS VDD

    # MIM caps beside the n-well rows, over bare field to keep the
    # bottom plates' wiring capacitance low, clear of the columns
    set reach [lib::most [lmap {left right x} $::ddcc::columns {set x}]]
    set edge [lib::iu [expr {$reach + $::lib::column_w / 2 + $::ddcc::cap_gap}]]
    set step [lib::iu $::ddcc::cap_step]
    lassign [dict get $::lib::row(load_b) solid] a b c top
    set top [expr {$top - 2 * $step - [lib::iu $::ddcc::cap_wire]}]
    ddcc::cap XCF -$edge $top [expr {$top + $step}]
    ddcc::cap XCC  $edge $top [expr {$top + 2 * $step}]

    # pairs and mirror on the middle columns
    foreach {left right x} $::ddcc::columns {
        lib::column $left  -$x
        lib::column $right  $x
    }
    lib::route

    lib::pins {PD supply}
    lib::finish
    gds write kag_ddcc
} message]} {
    puts stderr "kag_ddcc.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
