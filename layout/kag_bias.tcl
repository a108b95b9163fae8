# ==============================================================
# kag_bias.tcl -- layout generator of the bias and reference block
# ==============================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

namespace eval bias {
    variable netlist [file join $here .. netlist kag_bias.spice]

    # MIMs: clearance to the rows beside them and to the ring, riser
    # width and reach past the cap, least gap between the two
    variable cap_gap    0.6
    variable cap_edge   0.4
    variable cap_wire   1.0
    variable cap_rise   1.2
    variable cap_apart  1.0

    # MOS capacitor rows: rows between p-tap bands, width past the
    # beta multiplier's
    variable mos_band   4
    variable mos_slack  1.0

    # spacing kept by the columns' wires (um), the last from a MIM's
    # met3 plate, which is wide metal
    variable m2_space   0.14
    variable m3_space   0.30
    variable m4_space   0.30
    variable wide_space 0.40

    variable span {}
}

# ==============================================================
# Rows
# ==============================================================

# Count and width (internal units) of an instance's one-finger units
proc bias::fingers {inst} {
    set nf [expr {int([lib::param $inst nf])}]
    lassign [lib::unit_size $inst $nf] fw
    set cell [lib::mos_cell [dict get [lib::device $inst] model] $fw [lib::param $inst l] 1 top]
    lassign [dict get $::lib::geom($cell) solid] x0 y0 x1 y1
    return [list $nf [expr {$x1 - $x0}]]
}

# MOS capacitors as one-finger units in rows no wider than limit, each
# instance's units side by side. A row holds two instances at most,
# gates on opposite sides, so that no strap's wire crosses another's.
# A p-tap band follows every few rows.
proc bias::mos_rows {insts limit} {
    foreach inst $insts {
        lassign [dict get [lib::device $inst] nets] drain gate source body
        if {$drain ne "VSS" || $source ne "VSS" || $body ne "VSS"} {
            error "$inst: drawn as a capacitor with drain, source and body on VSS"
        }
    }
    set gap [lib::iu $::lib::unit_gap]
    set rows {}
    set current {}
    set used 0
    foreach inst $insts {
        lassign [bias::fingers $inst] nf width
        for {set k 0} {$k < $nf} {incr k} {
            set kinds [lsort -unique [concat $current $inst]]
            if {[llength $current] && ($used + $gap + $width > $limit || [llength $kinds] > 2)} {
                lappend rows $current
                set current {}
                set used 0
            }
            if {[llength $current]} {incr used $gap}
            incr used $width
            lappend current $inst
        }
    }
    if {[llength $current]} {lappend rows $current}

    set index 0
    foreach pattern $rows {
        incr index
        set sides [dict create [lindex $pattern 0] top]
        if {[lindex $pattern end] ne [lindex $pattern 0]} {dict set sides [lindex $pattern end] bottom}
        lib::mos_row cap$index $pattern $sides {VSS}
        if {$index % $::bias::mos_band == 0 && $index < [llength $rows]} {lib::tap_row cap_tap$index}
    }
}

# Row of the instances of pattern that the netlist holds, every gate on
# side, with a track for each drain and source net in the order met
proc bias::row {name pattern side} {
    set kept {}
    set sides [dict create]
    set tracks {}
    foreach inst $pattern {
        if {$inst ne "D" && ![dict exists $::lib::devices $inst]} continue
        lappend kept $inst
        if {$inst eq "D"} continue
        dict set sides $inst $side
        lassign [dict get [lib::device $inst] nets] drain gate source
        foreach net [list $drain $source] {
            if {$net ni $tracks} {lappend tracks $net}
        }
    }
    if {[dict size $sides] == 0} {error "row $name: none of its instances is in the netlist"}
    lib::mos_row $name $kept $sides $tracks
}

# Every instance of the netlist drawn, in a row or as a MIM
proc bias::check_drawn {mims} {
    set drawn [concat [dict keys [lib::unit_counts]] $mims]
    foreach name $::lib::rows {
        if {[dict get $::lib::row($name) kind] eq "res"} {lappend drawn [dict get $::lib::row($name) instance]}
    }
    set missing {}
    foreach inst [dict keys $::lib::devices] {
        if {$inst ni $drawn} {lappend missing $inst}
    }
    if {[llength $missing]} {error "not drawn: [join $missing {, }]"}
}

# Bounding box of some placed rows
proc bias::row_box {names} {
    set box ""
    foreach name $names {set box [lib::union $box [dict get $::lib::row($name) solid]]}
    return $box
}

# ==============================================================
# MIM capacitors
# ==============================================================

# MIM with its outer edge at x and its bottom at y, the bottom-plate
# strip on the side facing the rows; a riser takes the top plate up or
# down past the cap. The strip and the riser's end are met4 features
# for the columns.
proc bias::mim {inst x y way} {
    set dev [lib::device $inst]
    set known [array size ::lib::geom]
    set cell [lib::mim_cell [dict get $dev model] [lib::param $inst w] [lib::param $inst l]]
    if {[array size ::lib::geom] != $known} {error "$inst: cell not built before the top cell"}
    set geom $::lib::geom($cell)
    set orient [expr {$x < 0 ? "" : "h"}]
    lassign [lib::xform [dict get $geom solid] 0 0 $orient] sx0 sy0 sx1 sy1
    set ox [expr {$x < 0 ? $x - $sx0 : $x - $sx1}]
    set oy [expr {$y - $sy0}]
    lib::place_cell $cell $ox $oy $orient
    lassign [dict get $dev nets] top bottom
    set rise [lib::iu $::bias::cap_rise]
    set level [expr {$way eq "up" ? $oy + $sy1 + $rise : $oy + $sy0 - $rise}]

    set strip [lib::xform [dict get $geom bottom] $ox $oy $orient]
    lappend ::lib::features [dict create net $bottom layer m4 rect $strip kind plate]

    set plate [lib::xform [dict get $geom top] $ox $oy $orient]
    lassign $plate px0 py0 px1 py1
    set xc [expr {($px0 + $px1) / 2}]
    set half [expr {[lib::iu $::bias::cap_wire] / 2}]
    set from [expr {$way eq "up" ? $py1 : $py0}]
    set riser [list [expr {$xc - $half}] [expr {min($from, $level) - $half}] \
                    [expr {$xc + $half}] [expr {max($from, $level) + $half}]]
    lib::rect metal4 {*}$riser
    set pad [list [expr {$xc - $half}] [expr {$level - $half}] [expr {$xc + $half}] [expr {$level + $half}]]
    lappend ::lib::features [dict create net $top layer m4 rect $pad kind plate]

    # met3 plate and met4 of the cap keep the columns away
    set solid [lib::xform [dict get $geom solid] $ox $oy $orient]
    bias::keep $bottom m3 $solid $::bias::wide_space
    bias::keep $top m4 $plate
    bias::keep $top m4 $riser
    bias::keep $bottom m4 $strip
    return $solid
}

# ==============================================================
# Column placement
# ==============================================================

# Shape that columns of other nets keep their spacing from, or the
# given one for wide metal
proc bias::keep {net layer rect {space ""}} {
    if {$space eq ""} {set space [set ::bias::${layer}_space]}
    lappend ::bias::shapes($layer) [list $net $rect [lib::iu $space]]
}

proc bias::near {a b space} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 + $space && $bx0 < $ax1 + $space &&
                  $ay0 < $by1 + $space && $by0 < $ay1 + $space}]
}

# Shapes that lib::route_columns draws for a column of net at x
proc bias::column_shapes {net x} {
    set th [expr {[lib::iu $::lib::track_w] / 2}]
    set ext [lib::iu 0.05]
    set v1 [expr {[lib::iu $::lib::via1_w] / 2}]
    set v2 [expr {[lib::iu $::lib::via2_w] / 2}]
    set cw [expr {[lib::iu $::lib::column_w] / 2}]
    set m4 [lib::iu 0.2]
    set out {}
    set ys {}
    foreach f $::lib::features {
        if {[dict get $f net] ne $net || [dict get $f kind] in {ring ntap ptap iso strip}} continue
        lassign [dict get $f rect] fx0 fy0 fx1 fy1
        set yc [expr {($fy0 + $fy1) / 2}]
        lappend ys $yc
        switch -- [dict get $f layer] {
            m2 {
                lappend out [list m2 [list [expr {min($fx0, $x - $v2 - $ext)}] $fy0 \
                                           [expr {max($fx1, $x + $v2 + $ext)}] $fy1]]
            }
            m4 {
                lappend out [list m4 [list [expr {min($fx0, $x - $m4)}] [expr {$yc - $m4}] \
                                           [expr {max($fx1, $x + $m4)}] [expr {$yc + $m4}]]]
            }
            default {
                set inset [expr {$v1 + $ext}]
                set vx [expr {max($fx0 + $inset, min($fx1 - $inset, $x))}]
                lappend out [list m2 [list [expr {min($vx, $x) - $v2 - $ext}] [expr {$yc - $th}] \
                                           [expr {max($vx, $x) + $v2 + $ext}] [expr {$yc + $th}]]]
            }
        }
    }
    lappend out [list m3 [list [expr {$x - $cw}] [expr {[lib::least $ys] - $v2 - $ext}] \
                               [expr {$x + $cw}] [expr {[lib::most $ys] + $v2 + $ext}]]]
    return $out
}

proc bias::clear {net candidate} {
    foreach item $candidate {
        lassign $item layer r
        if {![info exists ::bias::shapes($layer)]} continue
        foreach shape $::bias::shapes($layer) {
            lassign $shape other q space
            if {$other ne $net && [bias::near $r $q $space]} {return 0}
        }
    }
    return 1
}

# x window (internal units) where a column of net keeps the wires of
# its straps and heads off other nets' shapes on their levels, and
# stays clear of a MIM beside its span
proc bias::window {net} {
    set th [expr {[lib::iu $::lib::track_w] / 2}]
    set reach [expr {[lib::iu $::lib::via2_w] / 2 + [lib::iu 0.05]}]
    set space [lib::iu $::bias::m2_space]
    set cw [expr {[lib::iu $::lib::column_w] / 2}]
    lassign $::bias::span lo hi
    set ys {}
    foreach f $::lib::features {
        if {[dict get $f net] ne $net || [dict get $f kind] in {ring ntap ptap iso strip}} continue
        lassign [dict get $f rect] fx0 fy0 fx1 fy1
        set yc [expr {($fy0 + $fy1) / 2}]
        lappend ys $yc
        if {[dict get $f layer] ne "m1"} continue
        foreach shape $::bias::shapes(m2) {
            lassign $shape other q
            lassign $q qx0 qy0 qx1 qy1
            if {$other eq $net} continue
            if {$qy0 >= $yc + $th + $space || $qy1 <= $yc - $th - $space} continue
            if {$qx1 <= $fx0} {set lo [expr {max($lo, $qx1 + $space + $reach)}]}
            if {$qx0 >= $fx1} {set hi [expr {min($hi, $qx0 - $space - $reach)}]}
        }
    }
    set y0 [lib::least $ys]
    set y1 [lib::most $ys]
    foreach shape $::bias::shapes(m3) {
        lassign $shape other q space
        lassign $q qx0 qy0 qx1 qy1
        if {$qy0 > $y1 || $qy1 < $y0} continue
        set gap [expr {$space + $cw}]
        if {$qx0 + $qx1 < $lo + $hi} {
            set lo [expr {max($lo, $qx1 + $gap)}]
        } else {
            set hi [expr {min($hi, $qx0 - $gap)}]
        }
    }
    return [list $lo $hi]
}

# Every net joined across rows gets a met3 column. Nets with the
# narrowest windows go first, each at the free x nearest the middle of
# its shapes, searched over the whole span.
proc bias::place_columns {} {
    set step [lib::iu 0.05]

    # tracks, and room over every strap and head for its own via
    set count [dict create]
    foreach f $::lib::features {
        set net [dict get $f net]
        if {[dict get $f kind] in {track strap term}} {bias::keep $net m2 [dict get $f rect]}
        if {$net ni {VSS VDD} && [dict get $f kind] ni {ring ntap ptap iso strip}} {dict incr count $net}
    }
    set order {}
    dict for {net n} $count {
        if {$n < 2} continue
        lassign [bias::window $net] lo hi
        lappend order [list $net [expr {$hi - $lo}] $lo $hi]
    }

    lassign $::bias::span left right
    foreach item [lsort -integer -index 1 $order] {
        lassign $item net width lo hi
        set xs {}
        foreach f $::lib::features {
            if {[dict get $f net] ne $net || [dict get $f kind] in {ring ntap ptap iso strip}} continue
            lassign [dict get $f rect] x0 y0 x1 y1
            lappend xs [expr {($x0 + $x1) / 2}]
        }
        set wish [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        if {$lo <= $hi} {set wish [expr {max($lo, min($hi, $wish))}]}
        set wish [expr {$step * round(double($wish) / $step)}]
        set found ""
        for {set d 0} {$found eq "" && ($wish - $d >= $left || $wish + $d <= $right)} {incr d $step} {
            foreach x [list [expr {$wish - $d}] [expr {$wish + $d}]] {
                if {$x < $left || $x > $right} continue
                if {[bias::clear $net [bias::column_shapes $net $x]]} {
                    set found $x
                    break
                }
            }
        }
        if {$found eq ""} {error "net $net: no free place for its column"}
        foreach shape [bias::column_shapes $net $found] {bias::keep $net {*}$shape}
        lib::column $net [expr {$found * $::lib::grid}]
    }
}

# ==============================================================
# Ties to VSS
# ==============================================================

# Resistor heads on VSS: met2 out to the ring side beside them. The
# head's met1 stays apart from the ring's, because the ring check
# counts a device under ring metal as outside the ring.
proc bias::tie_heads {} {
    set half [expr {[lib::iu $::lib::track_w] / 2}]
    set reach [expr {[lib::iu $::lib::via1_w] / 2 + [lib::iu 0.05]}]
    set kept {}
    foreach f $::lib::features {
        if {[dict get $f net] ne "VSS" || [dict get $f kind] ne "term"} {
            lappend kept $f
            continue
        }
        lassign [dict get $f rect] x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2}]
        set yc [expr {($y0 + $y1) / 2}]
        set side [expr {$xc < 0 ? "w" : "e"}]
        lassign [dict get $::lib::ring $side] rx0 ry0 rx1 ry1
        set rx [expr {($rx0 + $rx1) / 2}]
        lib::via1 $xc $yc v
        lib::via1 $rx $yc v
        set bar [list [expr {min($rx, $xc) - $reach}] [expr {$yc - $half}] \
                      [expr {max($rx, $xc) + $reach}] [expr {$yc + $half}]]
        lib::rect m2 {*}$bar
        bias::keep VSS m2 $bar
    }
    set ::lib::features $kept
}

# ==============================================================
# Generator
# ==============================================================

# a failed step must fail the make rule, and Magic exits 0 by itself
if {[catch {
    lib::start kag_bias $::bias::netlist kag_bias

    # beta multiplier, 1:4 in common centroid
    lib::mos_row beta {D XMN2A XMN2B XMN1 XMN1 XMN2C XMN2D D} \
        {XMN2A bottom XMN2B bottom XMN1 bottom XMN2C bottom XMN2D bottom} {VSS NB NP RS}

    # laid out early for its width, which bounds the MOS capacitor rows
    lib::layout_mos_row beta [lib::unit_counts]
    lassign [dict get $::lib::row(beta) solid] bx0 by0 bx1 by1

    # resistors, tails and sinks
    lib::res_row bias_r XRB
    lib::res_row flat_r XRF
    bias::row tail {D XMT1X XMT2X XMC1 XMNFD XMC2 XMT2V XMT1V D} bottom
    bias::row sink {D XMK1X XMK2X XMNK XMK2V XMK1V D} bottom
    lib::tap_row tap1

    # MOS capacitors, a little wider than the beta multiplier at most
    bias::mos_rows {XMDCX XMKC XMDCV} [expr {$bx1 - $bx0 + [lib::iu $::bias::mos_slack]}]
    lib::tap_row tap2

    # buffers, switches and start-up, right of the two MIMs
    foreach inst {XCCX XCCV} {
        set dev [lib::device $inst]
        set mim [lib::mim_cell [dict get $dev model] [lib::param $inst w] [lib::param $inst l]]
    }
    lassign [dict get $::lib::geom($mim) solid] mx0 my0 mx1 my1
    set room [expr {($mx1 - $mx0) * $::lib::grid + $::bias::cap_edge + $::bias::cap_gap - $::lib::tap_gap}]
    set group_x {res_dx res_zx pair_x switch_n start}
    set group_v {res_dv res_zv pair_v flat flat_n}
    lib::res_row res_dx XRDX
    lib::res_row res_zx XRZX
    lib::mos_row pair_x {D XMI1X XMI2X XMI2X XMI1X D} {XMI1X top XMI2X bottom} {D1X D2X S1X S2X}
    bias::row switch_n {XMSC XMCN XMIN XMCF2 XMCF3 XMCD1 XMCD2 XMKD XMTNX XMTNV} bottom
    bias::row start {XMSN XMSU XMSF XMSC1 XMSC2} bottom
    lib::tap_row tap3
    lib::res_row res_dv XRDV
    lib::res_row res_zv XRZV
    lib::mos_row pair_v {D XMI1V XMI2V XMI2V XMI1V D} {XMI1V top XMI2V bottom} {D1V D2V S1V S2V}
    lib::mos_row flat {D XMF2 XMF2 D} {XMF2 top} {NF2 FB}
    bias::row flat_n {XMF1} bottom
    lib::tap_row tap4
    foreach name [concat $group_x $group_v] {lib::align_row $name right $room}

    # n-well rows: switches, flat reference mirror, outputs, loads and
    # NP mirror, with n-tap bands between them for the latch-up distance
    bias::row switch_p {XMH XMIP XMSP} bottom
    bias::row clamp_p {XMCP XMCF1 XMD2X XMD2V XMTPX XMTPV} top
    lib::tap_row ntap1 n
    lib::mos_row flat_pa {D XMPF3 XMPF2 XMPK D} {XMPF3 top XMPF2 top XMPK top} {VDP NF NFN NK}
    lib::mos_row flat_pb {D XMPK XMPF2 XMPF3 D} {XMPF3 top XMPF2 top XMPK top} {VDP NF NFN NK}
    lib::mos_row output {D XMOX XMOV D} {XMOX top XMOV bottom} {VDP XR VR}
    lib::tap_row ntap2 n
    lib::mos_row load_x {D XML1X XML2X XML2X XML1X D} {XML1X top XML2X top} {VDP D1X D2X}
    lib::mos_row load_v {D XML1V XML2V XML2V XML1V D} {XML1V top XML2V top} {VDP D1V D2V}
    lib::mos_row mirror {D XMP1 XMP2 XMO1 XMO2 XMO3 XMPF1 XMPF1 XMO3 XMO2 XMO1 XMP2 XMP1 D} \
        {XMP1 top XMP2 top XMO1 top XMO2 top XMO3 top XMPF1 top} {VDP NB NP IB IBT1 IBT2 FA}

    bias::check_drawn {XCCX XCCV}
    lib::build VSS VDD

    # MIMs at the ring's west side, one above the other beside the
    # buffers; the lower one's riser goes down, the upper one's up
    lassign [dict get $::lib::ring w] a b wx1
    lassign [dict get $::lib::ring e] ex0
    set margin [lib::iu $::bias::cap_edge]
    set x [expr {$wx1 + $margin}]
    lassign [bias::row_box [concat $group_x $group_v]] gx0 gy0 gx1 gy1
    set low [bias::mim XCCX $x $gy0 down]
    set height [expr {[lindex $low 3] - [lindex $low 1]}]
    set high [bias::mim XCCV $x [expr {$gy1 - $height}] up]
    if {[lindex $high 1] - [lindex $low 3] < [lib::iu $::bias::cap_apart]} {
        error "the buffer rows are too low for both MIMs beside them"
    }
    set clear [expr {[lib::iu $::bias::cap_gap] - 1}]
    foreach solid [list $low $high] {
        foreach name $::lib::rows {
            if {[dict get $::lib::row($name) kind] eq "tap"} continue
            if {[lib::overlaps [lib::grow $solid $clear] [dict get $::lib::row($name) solid]]} {
                error "a MIM overlaps row $name"
            }
        }
    }

    lib::route_rows
    bias::tie_heads

    # columns anywhere inside the ring
    set ::bias::span [list [expr {$wx1 + $margin}] [expr {$ex0 - $margin}]]
    bias::place_columns
    lib::route_columns

    lib::pins
    lib::finish
    gds write kag_bias
} message]} {
    puts stderr "kag_bias.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
