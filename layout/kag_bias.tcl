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

    # column grid (um) and how many times a stranded column may widen
    # the span by one pitch
    variable pitch      [expr {$::lib::column_w + $m3_space}]
    variable widen_most 8

    variable span {}
    variable ties {}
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

# Features of net that its column reaches
proc bias::reached {net} {
    set reached {}
    foreach f $::lib::features {
        if {[dict get $f net] eq $net && [dict get $f kind] ni {ring ntap ptap iso strip}} {lappend reached $f}
    }
    return $reached
}

# Shapes that lib::route_columns draws for a column at x reaching the
# given features
proc bias::column_shapes {reached x} {
    set th [expr {[lib::iu $::lib::track_w] / 2}]
    set ext [lib::iu 0.05]
    set v1 [expr {[lib::iu $::lib::via1_w] / 2}]
    set v2 [expr {[lib::iu $::lib::via2_w] / 2}]
    set cw [expr {[lib::iu $::lib::column_w] / 2}]
    set m4 [lib::iu 0.2]
    set out {}
    set ys {}
    foreach f $reached {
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

# Other nets' shapes level with a column's shapes: a column's shapes
# keep their heights wherever it goes, so only these can come near
proc bias::obstacles {net shapes} {
    set found {}
    foreach item $shapes {
        lassign $item layer r
        lassign $r x0 y0 x1 y1
        if {![info exists ::bias::shapes($layer)]} continue
        foreach shape $::bias::shapes($layer) {
            lassign $shape other q space
            lassign $q qx0 qy0 qx1 qy1
            if {$other ne $net && $qy0 < $y1 + $space && $y0 < $qy1 + $space} {
                lappend found [list $layer $q $space]
            }
        }
    }
    return [lsort -unique $found]
}

proc bias::clear {shapes obstacles} {
    foreach item $shapes {
        lassign $item layer r
        foreach obstacle $obstacles {
            lassign $obstacle level q space
            if {$level eq $layer && [bias::near $r $q $space]} {return 0}
        }
    }
    return 1
}

# x window (internal units) where a column of net reaching the given
# features keeps the wires of its straps and heads off other nets'
# shapes on their levels, and stays clear of a MIM beside its span
proc bias::window {net reached} {
    set th [expr {[lib::iu $::lib::track_w] / 2}]
    set reach [expr {[lib::iu $::lib::via2_w] / 2 + [lib::iu 0.05]}]
    set space [lib::iu $::bias::m2_space]
    set cw [expr {[lib::iu $::lib::column_w] / 2}]
    lassign $::bias::span lo hi
    set ys {}
    foreach f $reached {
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

# Free x for a column nearest wish, or "". Grid places come first, so
# that the columns pack at their pitch and leave no slivers too narrow
# for another column; a finer place is taken only when no grid place
# is free.
proc bias::free_place {net reached wish} {
    set step [lib::iu 0.05]
    set pitch [lib::iu $::bias::pitch]
    lassign $::bias::span left right
    set obstacles [bias::obstacles $net [bias::column_shapes $reached $wish]]

    # grid places
    set places {}
    for {set x $left} {$x <= $right} {incr x $pitch} {lappend places [list $x [expr {abs($x - $wish)}]]}
    foreach place [lsort -integer -index 1 $places] {
        set x [lindex $place 0]
        if {[bias::clear [bias::column_shapes $reached $x] $obstacles]} {return $x}
    }

    # fine places
    for {set d 0} {$wish - $d >= $left || $wish + $d <= $right} {incr d $step} {
        foreach x [list [expr {$wish - $d}] [expr {$wish + $d}]] {
            if {$x < $left || $x > $right} continue
            if {[bias::clear [bias::column_shapes $reached $x] $obstacles]} {return $x}
        }
    }
    return ""
}

# Track of a strap's rail nearest the strap, in its own row if the row
# has one
proc bias::rail_track {strap} {
    set net [dict get $strap net]
    lassign [dict get $strap rect] x0 y0 x1 y1
    set candidates {}
    foreach f $::lib::features {
        if {[dict get $f net] ne $net || [dict get $f kind] ne "track"} continue
        lassign [dict get $f rect] tx0 ty0 tx1 ty1
        lappend candidates [list [expr {[dict get $f row] ne [dict get $strap row]}] \
                                 [expr {abs($ty0 + $ty1 - $y0 - $y1)}] $f]
    }
    if {![llength $candidates]} {error "a gate on $net in row [dict get $strap row] has no $net track to tie to"}
    return [lindex [lsort -integer -index 0 [lsort -integer -index 1 $candidates]] 0 2]
}

# Every net joined across rows gets a met3 column, at the free place
# nearest the middle of its shapes, and so does a gate on a rail, joined
# to a track of that rail. The most constrained go first: the narrowest
# window, then the tallest column, then by name. A column left with no
# place is moved to the front and the columns are placed again; one
# stranded a second time is returned, with no column placed.
proc bias::place_columns {} {
    set step [lib::iu 0.05]

    # tracks, and room over every strap and head for its own via
    set count [dict create]
    foreach f $::lib::features {
        set net [dict get $f net]
        if {[dict get $f kind] in {track strap term}} {bias::keep $net m2 [dict get $f rect]}
        if {$net ni {VSS VDD} && [dict get $f kind] ni {ring ntap ptap iso strip}} {dict incr count $net}
    }

    # columns of nets, and ties of gates on a rail
    set columns [dict create]
    dict for {net n} $count {
        if {$n > 1} {dict set columns $net [dict create net $net reached [bias::reached $net] tie 0]}
    }
    set index 0
    foreach f $::lib::features {
        if {[dict get $f kind] ne "strap" || [dict get $f net] ni {VSS VDD}} continue
        set reached [list $f [bias::rail_track $f]]
        dict set columns "[dict get $f net] gate [incr index]" [dict create net [dict get $f net] reached $reached tie 1]
    }

    # wish, window and height of each column
    set order {}
    dict for {name column} $columns {
        set net [dict get $column net]
        set reached [dict get $column reached]
        lassign [bias::window $net $reached] lo hi
        set xs {}
        set ys {}
        foreach f $reached {
            lassign [dict get $f rect] x0 y0 x1 y1
            lappend xs [expr {($x0 + $x1) / 2}]
            lappend ys [expr {($y0 + $y1) / 2}]
        }
        set wish [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        if {$lo <= $hi} {set wish [expr {max($lo, min($hi, $wish))}]}
        set wish [expr {$step * round(double($wish) / $step)}]
        dict set columns $name wish $wish
        lappend order [list $name [expr {$hi - $lo}] [expr {[lib::most $ys] - [lib::least $ys]}]]
    }

    # most constrained first
    set order [lsort -integer -index 1 [lsort -integer -decreasing -index 2 [lsort -index 0 $order]]]
    set order [lmap item $order {lindex $item 0}]

    # a column with no place among the rows' own wires has none in any
    # order, nor in a wider span
    foreach name $order {
        set column [dict get $columns $name]
        if {[bias::free_place [dict get $column net] [dict get $column reached] [dict get $column wish]] eq ""} {
            error "net $name: no place for its column even with no other column placed"
        }
    }

    # place, moving a stranded column to the front
    set fixed [array get ::bias::shapes]
    set first {}
    while 1 {
        array unset ::bias::shapes
        array set ::bias::shapes $fixed
        set placed {}
        set stranded ""
        set sequence $first
        foreach name $order {
            if {$name ni $first} {lappend sequence $name}
        }
        foreach name $sequence {
            set net [dict get $columns $name net]
            set reached [dict get $columns $name reached]
            set x [bias::free_place $net $reached [dict get $columns $name wish]]
            if {$x eq ""} {
                set stranded $name
                break
            }
            foreach shape [bias::column_shapes $reached $x] {bias::keep $net {*}$shape}
            lappend placed $name $x
        }
        if {$stranded eq ""} break
        if {$stranded in $first} {return $stranded}
        set first [linsert $first 0 $stranded]
    }
    set ::bias::ties {}
    foreach {name x} $placed {
        set net [dict get $columns $name net]
        if {[dict get $columns $name tie]} {
            lappend ::bias::ties [list $net $x [dict get $columns $name reached]]
        } else {
            lib::column $net [expr {$x * $::lib::grid}]
        }
    }
    return ""
}

# Columns of the gates on a rail, each drawn by lib::route_columns on
# just the strap and track that it joins
proc bias::route_ties {} {
    set features $::lib::features
    set columns $::lib::columns
    foreach tie $::bias::ties {
        lassign $tie net x reached
        set ::lib::features $reached
        set ::lib::columns [list [list $net $x]]
        lib::route_columns
    }
    set ::lib::features $features
    set ::lib::columns $columns
}

# Widening (internal units) of the east-aligned rows' room that moves
# the ring's east side one pitch out, whatever bounds it now
proc bias::widening {} {
    set left 0
    foreach name $::lib::rows {
        if {[dict exists $::lib::row($name) align]} continue
        set left [expr {min($left, [lindex [dict get $::lib::row($name) solid] 0])}]
    }
    set edge $left
    foreach name $::lib::rows {
        if {![dict exists $::lib::row($name) align] || [dict get $::lib::row($name) align] ne "right"} continue
        lassign [dict get $::lib::row($name) solid] x0 y0 x1 y1
        set edge [expr {max($edge, $left + [dict get $::lib::row($name) room] + $x1 - $x0)}]
    }
    lassign [dict get $::lib::ring e] ex0
    return [expr {$ex0 - [lib::iu $::lib::tap_gap] + [lib::iu $::bias::pitch] - $edge}]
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

# Cell drawn with extra (internal units) of room east of the MIMs, up
# to its columns. Returns the net stranded without a column, the cell
# left to discard, or "" with every column placed.
proc bias::generate {extra} {
    lib::start kag_bias $::bias::netlist kag_bias
    set ::lib::outline ""
    array unset ::bias::shapes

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
    set room [expr {($mx1 - $mx0 + $extra) * $::lib::grid + $::bias::cap_edge + $::bias::cap_gap - $::lib::tap_gap}]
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
    return [bias::place_columns]
}

# a failed step must fail the make rule, and Magic exits 0 by itself
if {[catch {
    # widen the span until every column has a place; a stranded
    # attempt's cell is dropped from memory, so that the next starts empty
    set extra 0
    for {set widened 0} {1} {incr widened} {
        set stranded [bias::generate $extra]
        if {$stranded eq ""} break
        if {$widened == $::bias::widen_most} {
            error "net $stranded: no free place for its column, span widened $widened times"
        }
        set extra [expr {$extra + [bias::widening]}]
        puts [format "kag_bias: net %s has no place for its column, room east of the MIMs widened by %.2f um" \
                  $stranded [expr {$extra * $::lib::grid}]]
        cellname delete kag_bias
    }
    bias::route_ties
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
