# ==============================================================
# kag_eota.tcl -- layout generator of the tunable EOTA
# ==============================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

namespace eval eota {
    variable slot_pitch  0.8
    variable level_pitch 0.65
    variable bus_w       0.33
    variable res_gap     0.6
    variable res_row_gap 0.6
    variable res_margin  1.0
    variable ring_margin 0.6
    variable ota_gap     0.8
    variable tie_w       0.3
    variable heads  {}
    variable used   {}
    variable levels {}
}

# ==============================================================
# Shapes of a saved cell
# ==============================================================

proc eota::shapes {layers} {
    set planes [dict create metal1 m1 viali m1 via1 {m1 m2} metal2 m2 via2 {m2 m3} metal3 m3]
    set out {}
    dict for {layer rects} $layers {
        if {![dict exists $planes $layer]} continue
        foreach r $rects {lappend out [list [dict get $planes $layer] $r]}
    }
    return $out
}

proc eota::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

# Indices of the shapes joined to a point on a plane
proc eota::connected {shapes plane x y} {
    set n [llength $shapes]
    set seen [lrepeat $n 0]
    set queue {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] planes r
        lassign $r x0 y0 x1 y1
        if {$plane in $planes && $x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1} {
            lset seen $i 1
            lappend queue $i
        }
    }
    set members {}
    while {[llength $queue]} {
        set i [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lappend members $i
        lassign [lindex $shapes $i] planes r
        for {set j 0} {$j < $n} {incr j} {
            if {[lindex $seen $j]} continue
            lassign [lindex $shapes $j] others rj
            foreach p $others {
                if {$p in $planes && [lib::overlaps $r $rj]} {
                    lset seen $j 1
                    lappend queue $j
                    break
                }
            }
        }
    }
    return $members
}

proc eota::merge {spans} {
    set out {}
    foreach s [lsort -integer -index 0 $spans] {
        lassign $s a b
        if {[llength $out] && $a <= [lindex $out end 1]} {
            lset out end 1 [expr {max([lindex $out end 1], $b)}]
        } else {
            lappend out [list $a $b]
        }
    }
    return $out
}

# Where a pin of the OTA is taken up to met4, in its own coordinates:
# a met3 column (kind m3, x, lo, hi) or a stack on met1 or met2
proc eota::access {shapes pins net {taken {}}} {
    lassign [dict get $pins $net] layer r
    set plane [dict get {metal1 m1 metal2 m2 metal3 m3} $layer]
    lassign $r x0 y0 x1 y1
    set lx [expr {($x0 + $x1) / 2}]
    set ly [expr {($y0 + $y1) / 2}]
    set members [eota::connected $shapes $plane $lx $ly]

    set columns [dict create]
    foreach i $members {
        lassign [lindex $shapes $i] planes r
        if {"m3" ni $planes} continue
        lassign $r x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2}]
        if {[dict exists $columns $xc]} {
            lassign [dict get $columns $xc] lo hi
            dict set columns $xc [list [expr {min($lo, $y0)}] [expr {max($hi, $y1)}]]
        } else {
            dict set columns $xc [list $y0 $y1]
        }
    }
    if {[dict size $columns]} {
        set best ""
        dict for {xc span} $columns {
            lassign $span lo hi
            if {$best eq "" || $hi - $lo > [lindex $best 2] - [lindex $best 1]} {
                set best [list $xc $lo $hi]
            }
        }
        lassign $best xc lo hi
        set e [expr {[lib::iu $::lib::via3_w] / 2 + [lib::iu 0.03]}]
        return [dict create kind m3 x $xc lo [expr {$lo + $e}] hi [expr {$hi - $e}]]
    }

    # stack on the strap or track: met2 and met3 pads clear of other nets
    set spans {}
    set others2 {}
    set others3 {}
    for {set i 0} {$i < [llength $shapes]} {incr i} {
        lassign [lindex $shapes $i] planes r
        lassign $r x0 y0 x1 y1
        if {$i in $members} {
            if {$plane in $planes && $y0 <= $ly && $ly <= $y1} {lappend spans [list $x0 $x1]}
            continue
        }
        if {"m2" in $planes} {lappend others2 $r}
        if {"m3" in $planes} {lappend others3 $r}
    }
    foreach r $taken {
        lappend others2 $r
        lappend others3 $r
    }
    set spans [eota::merge $spans]
    set inset [lib::iu 0.25]
    set pad2 [lib::grow [list [lib::iu -0.19] [lib::iu -0.14] [lib::iu 0.19] [lib::iu 0.14]] [lib::iu 0.14]]
    set pad3 [lib::grow [list [lib::iu -0.25] [lib::iu -0.25] [lib::iu 0.25] [lib::iu 0.25]] [lib::iu 0.30]]
    for {set d 0} {$d < [lib::iu 10]} {incr d [lib::iu 0.05]} {
        foreach x [list [expr {$lx + $d}] [expr {$lx - $d}]] {
            set inside 0
            foreach s $spans {
                if {[lindex $s 0] <= $x - $inset && $x + $inset <= [lindex $s 1]} {set inside 1}
            }
            if {!$inside} continue
            set clear 1
            if {$plane eq "m1"} {
                set box [lib::xform $pad2 $x $ly ""]
                foreach r $others2 {if {[eota::touch $box $r]} {set clear 0; break}}
            }
            set box [lib::xform $pad3 $x $ly ""]
            foreach r $others3 {if {[eota::touch $box $r]} {set clear 0; break}}
            if {$clear} {return [dict create kind $plane x $x y $ly]}
        }
    }
    error "kag_ota pin $net: no place for a via stack"
}

# ==============================================================
# Slots and levels
# ==============================================================

# met3 vertical x (internal units) near a wish, inside one of the spans
proc eota::slot {wish spans} {
    variable used
    set gap [lib::iu $::eota::slot_pitch]
    set step [lib::iu 0.05]
    set wish [expr {$step * round(double($wish) / $step)}]
    for {set d 0} {$d < [lib::iu 100]} {incr d $step} {
        foreach x [list [expr {$wish + $d}] [expr {$wish - $d}]] {
            set ok 0
            foreach s $spans {
                if {$x >= [lindex $s 0] && $x <= [lindex $s 1]} {set ok 1}
            }
            if {!$ok} continue
            foreach u $used {
                if {abs($x - $u) < $gap} {set ok 0; break}
            }
            if {$ok} {
                lappend used $x
                return $x
            }
        }
    }
    error [format "no free met3 slot near x = %.2f um" [expr {$wish * $::lib::grid}]]
}

# met4 level (internal units) in a range, clear of every level taken
proc eota::level {lo hi} {
    variable levels
    set gap [lib::iu $::eota::level_pitch]
    set step [lib::iu 0.05]
    for {set y $lo} {$y <= $hi} {incr y $step} {
        set ok 1
        foreach l $levels {
            if {abs($y - $l) < $gap} {set ok 0; break}
        }
        if {$ok} {
            lappend levels $y
            return $y
        }
    }
    error [format "no free met4 level from %.2f to %.2f um" [expr {$lo * $::lib::grid}] [expr {$hi * $::lib::grid}]]
}

# ==============================================================
# Drawing
# ==============================================================

proc eota::stack {kind x y} {
    if {$kind eq "m1"} {lib::via1 $x $y h}
    if {$kind in {m1 m2}} {
        set h [expr {[lib::iu $::lib::via2_w] / 2 + [lib::iu 0.05]}]
        set t [expr {[lib::iu $::lib::track_w] / 2}]
        lib::rect m2 [expr {$x - $h}] [expr {$y - $t}] [expr {$x + $h}] [expr {$y + $t}]
        lib::via2 $x $y
        # met3 pad large enough for the minimum area
        set c [lib::iu 0.25]
        lib::rect m3 [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
    lib::via3 $x $y v
}

proc eota::m3 {x y0 y1} {
    set c [expr {[lib::iu $::lib::column_w] / 2}]
    lib::rect m3 [expr {$x - $c}] [expr {min($y0, $y1)}] [expr {$x + $c}] [expr {max($y0, $y1)}]
}

proc eota::m4 {x0 x1 y} {
    set h [expr {[lib::iu $::eota::bus_w] / 2}]
    set r [list [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]]
    lib::rect metal4 {*}$r
    return $r
}

# Riser from a point up or down a met3 vertical to a met4 level
proc eota::riser {x y0 y1} {
    eota::m3 $x $y0 $y1
    lib::via3 $x $y1 v
}

# y centres of a net's routed features
proc eota::feature_ys {net} {
    set ys {}
    foreach f $::lib::features {
        if {[dict get $f net] ne $net || [dict get $f kind] in {ring ntap ptap}} continue
        lassign [dict get $f rect] x0 y0 x1 y1
        lappend ys [expr {($y0 + $y1) / 2}]
    }
    if {![llength $ys]} {error "net $net has no routed feature"}
    return $ys
}

proc eota::features {net kinds} {
    set out {}
    foreach f $::lib::features {
        if {[dict get $f net] eq $net && [dict get $f kind] in $kinds} {lappend out $f}
    }
    return $out
}

proc eota::span_of {features} {
    set box ""
    foreach f $features {set box [lib::union $box [dict get $f rect]]}
    return $box
}

proc eota::middle {net kinds} {
    lassign [eota::span_of [eota::features $net $kinds]] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2}]
}

# x span of a net's features, widened for a short jog
proc eota::around {net kinds} {
    lassign [eota::span_of [eota::features $net $kinds]] x0 y0 x1 y1
    set reach [lib::iu 0.4]
    return [list [list [expr {$x0 - $reach}] [expr {$x1 + $reach}]]]
}

# y range of an OTA met3 column, placed
proc eota::column_range {access pin oy} {
    return [list [expr {[dict get $access $pin lo] + $oy}] [expr {[dict get $access $pin hi] + $oy}]]
}

# ==============================================================
# Resistor rows
# ==============================================================

# items: instance left-net right-net; rows left-aligned at x, bottom at y
proc eota::res_row {x y items} {
    variable heads
    set gap [lib::iu $::eota::res_gap]
    set cursor $x
    set top $y
    foreach {inst left right} $items {
        set dev [lib::device $inst]
        set model [dict get $dev model]
        set nets [lrange [dict get $dev nets] 0 1]
        if {[lsort $nets] ne [lsort [list $left $right]]} {
            error "$inst joins [join $nets /], drawn as $left/$right"
        }
        set cell [lib::res_cell $model [dict get [sky130::${model}_defaults] w] [lib::param $inst l]]
        set g $::lib::geom($cell)
        lassign [lib::xform [dict get $g solid] 0 0 90] sx0 sy0 sx1 sy1
        set ox [expr {$cursor - $sx0}]
        set oy [expr {$y - $sy0}]
        lib::place_cell $cell $ox $oy 90
        set terms {}
        foreach t [dict get $g terms] {lappend terms [lib::xform $t $ox $oy 90]}
        set terms [lsort -integer -index 0 $terms]
        dict set heads $inst [list $left [lindex $terms 0] $right [lindex $terms 1]]
        foreach net [list $left $right] r $terms {
            lappend ::lib::features [dict create net $net layer m1 rect $r kind term row res]
        }
        set cursor [expr {$sx1 + $ox + $gap}]
        set top [expr {max($top, $sy1 + $oy)}]
    }
    return [list $x $y [expr {$cursor - $gap}] $top]
}

# met1 bar between two heads in one row or one above the other
proc eota::join_heads {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set w [lib::iu 0.2]
    if {$ax1 < $bx0 || $bx1 < $ax0} {
        set yc [expr {($ay0 + $ay1) / 2}]
        lib::rect m1 [expr {min($ax1, $bx1) - $w}] [expr {$yc - $w}] [expr {max($ax0, $bx0) + $w}] [expr {$yc + $w}]
    } else {
        set xc [expr {(max($ax0, $bx0) + min($ax1, $bx1)) / 2}]
        lib::rect m1 [expr {$xc - $w}] [expr {min($ay0, $by0) + $w}] [expr {$xc + $w}] [expr {max($ay1, $by1) - $w}]
    }
}

proc eota::head {inst net} {
    dict for {name r} [dict get $::eota::heads $inst] {
        if {$name eq $net} {return $r}
    }
    error "$inst has no head on $net"
}

# ==============================================================
# MOS capacitors
# ==============================================================

# One unit as the netlist gives it, gate contacts on top
proc eota::cap_cell {inst} {
    lassign [lib::unit_size $inst 1] fw nf
    return [lib::mos_cell [dict get [lib::device $inst] model] $fw [lib::param $inst l] $nf top]
}

# Gate on one net, drain, source and body on VSS; placed with the top
# of the cell at y and either its right edge or its gate pad at x.
# The diffusion stripes are tied to the ring side nearer the cell.
proc eota::cap {inst orient x y align ring} {
    set dev [lib::device $inst]
    lassign [dict get $dev nets] drain gate source body
    if {$drain ne "VSS" || $source ne "VSS" || $body ne "VSS"} {
        error "$inst: drawn as a capacitor with drain, source and body on VSS"
    }
    set known [array size ::lib::geom]
    set cell [eota::cap_cell $inst]
    if {[array size ::lib::geom] != $known} {error "$inst: cell not built before the top cell"}
    set g $::lib::geom($cell)

    # origin from the wanted edge
    lassign [lib::xform [dict get $g solid] 0 0 $orient] sx0 sy0 sx1 sy1
    set pad ""
    foreach p [dict get $g pads] {set pad [lib::union $pad [lib::xform $p 0 0 $orient]]}
    switch -- $align {
        right   {set ox [expr {$x - $sx1}]}
        pad     {set ox [expr {$x - ([lindex $pad 0] + [lindex $pad 2]) / 2}]}
        default {error "unknown alignment '$align'"}
    }
    set oy [expr {$y - $sy1}]
    lib::place_cell $cell $ox $oy $orient
    set solid [lib::xform [dict get $g solid] $ox $oy $orient]
    set strap [lib::xform $pad $ox $oy ""]
    set stripes {}
    foreach s [dict get $g stripes] {lappend stripes [lib::xform $s $ox $oy $orient]}

    # inside the ring, clear of the bias block
    lassign $solid x0 y0 x1 y1
    if {$x0 < [lindex [dict get $ring w] 2] || $x1 > [lindex [dict get $ring e] 0] ||
        $y0 < [lindex [dict get $ring s] 3] || $y1 > [lindex [dict get $ring n] 1]} {
        error "$inst lies outside the guard ring"
    }
    if {[lib::overlaps $solid [lib::grow $::lib::outline [lib::iu $::lib::tap_gap]]]} {
        error "$inst overlaps the bias block"
    }

    # gate strap
    lib::rect m1 {*}$strap

    # stripe bar on the side away from the gate, lead to the ring.
    # The bar stays off the gate ends and stubs reach back to the
    # stripes, because the ring check counts a gate under ring metal
    # as outside the ring.
    set w [lib::iu $::eota::tie_w]
    set lap [lib::iu 0.05]
    set gap [lib::iu 0.14]
    lassign [lib::bbox_of [dict create m1 $stripes] .] tx0 ty0 tx1 ty1
    if {[lindex $strap 1] >= $ty1} {
        set bar [list $tx0 [expr {$ty0 - $gap - $w}] $tx1 [expr {$ty0 - $gap}]]
        foreach r $stripes {
            lib::rect m1 [lindex $r 0] [expr {$ty0 - $gap}] [lindex $r 2] [expr {[lindex $r 1] + $lap}]
        }
    } elseif {[lindex $strap 0] >= $tx1} {
        set bar [list [expr {$tx0 - $gap - $w}] $ty0 [expr {$tx0 - $gap}] $ty1]
        foreach r $stripes {
            lib::rect m1 [expr {$tx0 - $gap}] [lindex $r 1] [expr {[lindex $r 0] + $lap}] [lindex $r 3]
        }
    } else {
        error "$inst: gate pads neither above nor east of the stripes"
    }
    lib::rect m1 {*}$bar
    lassign $bar bx0 by0 bx1 by1
    set side [expr {$bx0 + $bx1 < 0 ? "w" : "e"}]
    set band [dict get $ring $side]
    set rx [expr {([lindex $band 0] + [lindex $band 2]) / 2}]
    set yc [expr {($by0 + $by1) / 2}]
    lib::rect m1 [expr {min($rx, $bx0)}] [expr {$yc - $w / 2}] [expr {max($rx, $bx1)}] [expr {$yc + $w / 2}]
    return $strap
}

# ==============================================================
# Generator
# ==============================================================

# a failed step must fail the make rule, and Magic exits 0 by itself
if {[catch {
    lib::start kag_eota [file join $here .. netlist kag_eota.spice] kag_eota

    # bias rows, bottom to top
    lib::mos_row switch {D XMRS XMRS XMRS XMRS XMBS XMVS XMNBS XMNCS XMIN D} \
        {XMRS bottom XMBS bottom XMVS bottom XMNBS bottom XMNCS bottom XMIN bottom} \
        {VSS RBB SB SS NBS NCS EN}
    lib::mos_row mirror {D XMV XMNB XMNCB D} {XMV top XMNB top XMNCB top} \
        {VI SV NB NBS VCP NCS}
    lib::mos_row source {D XMPV XMPO XMPCB XMIP D} \
        {XMPV bottom XMPO bottom XMPCB bottom XMIP bottom} {VDD VI NB VCP EN}
    foreach inst {XR1 XR2 XR3 XR4 XR5 XR6 XR7 XRA XRB XRS} {
        set model [dict get [lib::device $inst] model]
        lib::res_cell $model [dict get [sky130::${model}_defaults] w] [lib::param $inst l]
    }
    foreach inst {XMCXR XMCX} {eota::cap_cell $inst}
    lib::build VSS VDD 0
    lassign $::lib::outline bx0 by0 bx1 by1

    # OTA row above the bias block, OTA1 at the left end
    set ota_layers [lib::read_mag kag_ota.mag]
    set ota_pins [lib::read_pins kag_ota.mag]
    set ota_ring [lib::bbox_of $ota_layers {^psubdiff$}]
    if {$ota_ring eq ""} {error "kag_ota.mag has no p-tap ring"}
    lassign $ota_ring rx0 ry0 rx1 ry1
    set pitch [expr {$rx1 - $rx0 - [lib::iu $::lib::tap_w]}]
    set oy [expr {$by1 + [lib::iu $::eota::ota_gap] - $ry0}]
    set otas {XO1 XO2 XO3 XO4 XO5}
    set centres {}
    foreach inst $otas k {-2 -1 0 1 2} {
        if {[dict get [lib::device $inst] model] ne "kag_ota"} {error "$inst is no kag_ota"}
        lappend centres [expr {$k * $pitch - ($rx0 + $rx1) / 2}]
        lib::place_cell kag_ota [lindex $centres end] $oy
    }
    set xl [expr {[lindex $centres 0] + $rx0}]
    set xr [expr {[lindex $centres end] + $rx1}]
    set yt [expr {$oy + $ry1}]

    # resistor rows below the bias block, bottom to top
    set rx [expr {$xl + [lib::iu $::eota::ring_margin]}]
    set rows {
        {XR6 R56 R67 XR7 R67 SB}
        {XR5 R56 R45 XR4 R45 XR}
        {XR1 VDD VCN1 XR2 VCN1 VCN2 XR3 VCN2 XR}
        {XRA VDD Y XRB Y RBB XRS SV SS}
    }
    set height 0
    foreach inst {XR1 XR2 XR3 XR4 XR5 XR6 XR7 XRA XRB XRS} {
        set model [dict get [lib::device $inst] model]
        set cell [lib::res_cell $model [dict get [sky130::${model}_defaults] w] [lib::param $inst l]]
        lassign [lib::xform [dict get $::lib::geom($cell) solid] 0 0 90] a b c d
        set height [expr {max($height, $d - $b)}]
    }
    set step [expr {$height + [lib::iu $::eota::res_row_gap]}]
    set y [expr {$by0 - [lib::iu $::eota::res_margin] - [llength $rows] * $step + [lib::iu $::eota::res_row_gap]}]
    set yb $y
    foreach items $rows {
        lassign [eota::res_row $rx $y $items] a b c d
        if {$c > $xr - [lib::iu $::eota::ring_margin]} {error "resistor row [lindex $items 0] is wider than the OTA row"}
        set y [expr {$y + $step}]
    }
    eota::join_heads [eota::head XR5 R56] [eota::head XR6 R56]
    eota::join_heads [eota::head XR5 R45] [eota::head XR4 R45]
    eota::join_heads [eota::head XR6 R67] [eota::head XR7 R67]
    eota::join_heads [eota::head XR1 VCN1] [eota::head XR2 VCN1]
    eota::join_heads [eota::head XR2 VCN2] [eota::head XR3 VCN2]
    eota::join_heads [eota::head XRA Y] [eota::head XRB Y]

    # guard ring round everything, abutting the OTA rings
    set yb [expr {$yb - [lib::iu $::eota::ring_margin]}]
    set ring [lib::guard_ring $xl $yb $xr $yt VSS]
    set li [lib::iu [expr {$::lib::tap_li_w - 0.02}]]
    set m1 [lib::iu [expr {$::lib::tap_m1_w}]]
    set oy0 [expr {$oy + $ry0}]
    foreach layer {li m1} half [list $li $m1] {
        lib::rect $layer [expr {$xl - $half}] $oy0 [expr {$xl + $half}] [expr {$yt + $half}]
        lib::rect $layer [expr {$xr - $half}] $oy0 [expr {$xr + $half}] [expr {$yt + $half}]
        lib::rect $layer [expr {$xl - $half}] [expr {$yt - $half}] [expr {$xr + $half}] [expr {$yt + $half}]
    }

    lib::route_rows

    # bias ground track out to the ring
    set updated {}
    foreach f $::lib::features {
        if {[dict get $f net] eq "VSS" && [dict get $f kind] eq "track"} {
            lassign [dict get $f rect] fx0 fy0 fx1 fy1
            set yc [expr {($fy0 + $fy1) / 2}]
            set w [dict get $ring w]
            set e [dict get $ring e]
            set wx [expr {([lindex $w 0] + [lindex $w 2]) / 2}]
            set ex [expr {([lindex $e 0] + [lindex $e 2]) / 2}]
            lib::via1 $wx $yc v
            lib::via1 $ex $yc v
            set v [expr {[lib::iu $::lib::via1_w] / 2 + [lib::iu 0.05]}]
            dict set f rect [list [expr {$wx - $v}] $fy0 [expr {$ex + $v}] $fy1]
        }
        lappend updated $f
    }
    set ::lib::features $updated

    # OTA pin access
    set shapes [eota::shapes $ota_layers]
    set access [dict create]
    set reach [lib::most [list [expr {-[lindex [lib::bbox_of $ota_layers {^(metal3|via2)$}] 0]}] \
                               [lindex [lib::bbox_of $ota_layers {^(metal3|via2)$}] 2]]]
    set taken {}
    foreach pin {INP INN OUT VCN VCP NB EN VDD} {
        set a [eota::access $shapes $ota_pins $pin $taken]
        dict set access $pin $a
        if {[dict get $a kind] ne "m3"} {
            set h [lib::iu 0.25]
            lappend taken [lib::xform [list -$h -$h $h $h] [dict get $a x] [dict get $a y] ""]
        }
        set reach [expr {max($reach, abs([dict get $a x]) + [lib::iu 0.25])}]
    }
    set z_in [expr {$reach + [lib::iu 0.30] + [lib::iu 0.17]}]
    set zones {}
    set edge [expr {$xl + [lib::iu 0.2]}]
    foreach c $centres {
        lappend zones [list $edge [expr {$c - $z_in}]]
        set edge [expr {$c + $z_in}]
    }
    lappend zones [list $edge [expr {$xr - [lib::iu 0.2]}]]
    set left_zone [lrange $zones 0 0]
    set right_zones [lrange $zones 1 end]

    # bus levels, global y
    foreach pin {EN NB VCN VCP VDD} {
        lappend eota::levels [expr {[dict get $access $pin y] + $oy}]
    }
    set level(Y)   [eota::level {*}[eota::column_range $access INN $oy]]
    set level(XRs) [eota::level {*}[eota::column_range $access INN $oy]]
    set level(XR)  [eota::level {*}[eota::column_range $access INP $oy]]
    set level(Xs)  [eota::level {*}[eota::column_range $access INP $oy]]
    set level(X)   [eota::level {*}[eota::column_range $access OUT $oy]]
    set level(Ys)  [eota::level {*}[eota::column_range $access OUT $oy]]
    foreach pin {EN NB VCP VDD} {set level($pin) [expr {[dict get $access $pin y] + $oy}]}
    set level(VCN) [expr {[dict get $access VCN y] + $oy}]

    # OTA1 hops: its inputs and output sit on other nets' levels
    set c0 [lindex $centres 0]
    set hop(X)  [eota::slot [expr {$c0 + $z_in}] [lrange $zones 1 1]]
    set hop(XR) [eota::slot [expr {$c0 + $z_in}] [lrange $zones 1 1]]
    set hop(Y)  [eota::slot [expr {$c0 + $z_in}] [lrange $zones 1 1]]

    # columns through the bias block and resistor rows
    set anywhere [list [list $xl $xr]]
    set x(VDD)  [eota::slot [eota::middle VDD term] $left_zone]
    set x(VCN1) [eota::slot [eota::middle VCN1 term] $left_zone]
    set x(VCN2) [eota::slot [eota::middle VCN2 term] $right_zones]
    set x(XR)   [eota::slot [eota::middle XR term] $right_zones]
    set x(Y)    [eota::slot [eota::middle Y term] $right_zones]
    foreach {net inst} {SB XR7 RBB XRB SV XRS SS XRS} {
        set r [eota::head $inst $net]
        set inset [lib::iu 0.25]
        set x($net) [eota::slot [expr {([lindex $r 0] + [lindex $r 2]) / 2}] \
                         [list [list [expr {[lindex $r 0] + $inset}] [expr {[lindex $r 2] - $inset}]]]]
    }
    set x(VCP) [eota::slot [eota::middle VCP strap] [eota::around VCP strap]]
    set x(NB)  [eota::slot [eota::middle NB strap] [eota::around NB strap]]
    set x(EN)  [eota::slot [eota::middle EN strap] [eota::around EN strap]]
    lassign [eota::span_of [eota::features PD strap]] a b pd1
    set x(PD)  [eota::slot [expr {$pd1 + [lib::iu 0.2]}] [list [list [expr {$pd1 - [lib::iu 0.3]}] $xr]]]
    lassign [eota::span_of [eota::features VI strap]] vi0
    set x(VI)  [eota::slot [expr {$vi0 - [lib::iu 0.2]}] [list [list $xl [expr {$vi0 + [lib::iu 0.3]}]]]]
    set x(NBS) [eota::slot [eota::middle NBS track] $anywhere]
    set x(NCS) [eota::slot [eota::middle NCS track] $anywhere]

    # MOS capacitors in the bands beside the bias block: XMCXR under
    # the XR column, XMCX under the X hop of OTA1. XMCX lies on its
    # side to fit above the VDD track and keep X short.
    set top [expr {$oy0 - [lib::iu $::eota::ring_margin]}]
    set strap [eota::cap XMCXR "" [expr {$xr - [lib::iu $::eota::ring_margin]}] $top right $ring]
    if {[lindex $strap 0] > $x(XR) || [lindex $strap 2] < $x(XR)} {error "XMCXR strap misses the XR column"}
    lappend ::lib::features [dict create net XR layer m1 rect $strap kind strap row caps]
    set strap [eota::cap XMCX 90 $hop(X) $top pad $ring]
    set yc [expr {([lindex $strap 1] + [lindex $strap 3]) / 2}]
    lib::via_stack $hop(X) $yc m3 v
    eota::m3 $hop(X) $yc $level(Xs)

    foreach net {VDD VCN1 VCN2 XR Y SB RBB SV SS VCP NB EN PD VI NBS NCS} {
        lib::column $net [expr {$x($net) * $::lib::grid}]
    }
    lib::route_columns

    # risers into the OTA row
    foreach net {VDD VCN2 XR Y} top {VDD VCN XR Y} {
        set ys [eota::feature_ys $net]
        eota::riser $x($net) [lib::least $ys] $level($top)
    }
    eota::riser $x(VCN1) [lib::least [eota::feature_ys VCN1]] $level(VCN)
    foreach net {NB VCP EN} {
        set ys [eota::feature_ys $net]
        set jog [eota::level [lib::least $ys] [lib::most $ys]]
        lib::via3 $x($net) $jog v
        set z [eota::slot $x($net) $right_zones]
        set rise($net) $z
        eota::m4 $x($net) $z $jog
        lib::via3 $z $jog v
        eota::riser $z $jog $level($net)
    }

    # OTA stacks and buses
    set bus [dict create]
    foreach inst $otas c $centres {
        set nets [dict get [lib::device $inst] nets]
        set pinmap [dict create]
        foreach port {VDD VSS INP INN OUT VCN VCP NB EN} net $nets {dict set pinmap $port $net}
        foreach pin {VCN VCP NB EN VDD} {
            set a [dict get $access $pin]
            set px [expr {[dict get $a x] + $c}]
            set py [expr {[dict get $a y] + $oy}]
            eota::stack [dict get $a kind] $px $py
            dict lappend bus [dict get $pinmap $pin] [list $px $py]
        }
        foreach pin {INP INN OUT} {
            set a [dict get $access $pin]
            set px [expr {[dict get $a x] + $c}]
            set net [dict get $pinmap $pin]
            if {$inst eq "XO1"} {
                set py $level([dict get {X Xs XR XRs Y Ys} $net])
                lib::via3 $px $py v
                eota::m4 $px $hop($net) $py
                lib::via3 $hop($net) $py v
                eota::m3 $hop($net) $py $level($net)
                lib::via3 $hop($net) $level($net) v
                dict lappend bus $net [list $hop($net) $level($net)]
            } else {
                set py $level($net)
                lib::via3 $px $py v
                dict lappend bus $net [list $px $py]
            }
        }
    }
    foreach net {VDD XR Y VCN2} lvl {VDD XR Y VCN} {
        dict lappend bus $net [list $x($net) $level($lvl)]
    }
    dict lappend bus VCN1 [list $x(VCN1) $level(VCN)]
    foreach net {NB VCP EN} {dict lappend bus $net [list $rise($net) $level($net)]}
    set wires [dict create]
    dict for {net points} $bus {
        set xs {}
        set ys {}
        foreach p $points {lappend xs [lindex $p 0]; lappend ys [lindex $p 1]}
        if {[llength [lsort -unique $ys]] != 1} {error "bus $net is not on one level"}
        dict set wires $net [eota::m4 [lib::least $xs] [lib::most $xs] [lindex $ys 0]]
    }

    # pins
    lib::pin VDD metal4 [dict get $wires VDD] 1
    lib::pin VSS metal1 [dict get $ring s] 2
    lib::pin X   metal4 [dict get $wires X] 3
    lib::pin XR  metal4 [dict get $wires XR] 4
    lib::pin VC  metal1 [dict get [lindex [eota::features VC strap] 0] rect] 5
    set ys [eota::feature_ys PD]
    set ym [expr {([lib::least $ys] + [lib::most $ys]) / 2}]
    lib::pin PD  metal3 [list $x(PD) $ym $x(PD) $ym] 6

    set ::lib::outline ""
    dict for {side band} $ring {set ::lib::outline [lib::union $::lib::outline $band]}
    lib::finish
    gds write kag_eota
} message]} {
    puts stderr "kag_eota.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
