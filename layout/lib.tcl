# ==============================================================
# lib.tcl -- shared helpers for the kagtune layout generators
# ==============================================================

# Shapes are in Magic internal units of 0.005 um, rows centred on x = 0
namespace eval lib {
    variable grid         0.005

    # spacing and widths (um)
    variable unit_gap     0.34
    variable row_gap      0.40
    variable res_gap      0.60
    variable res_edge     0.08
    variable track_w      0.28
    variable track_pitch  0.44
    variable track_margin 0.18
    variable column_w     0.34
    variable via1_w       0.26
    variable via2_w       0.28
    variable via3_w       0.32
    variable tap_w        0.41
    variable tap_li_w     0.33
    variable tap_m1_w     0.37
    variable tap_gap      0.40
    variable well_margin  0.18
    variable psd_well_gap 0.30
    variable min_allc     0.26

    # isolated p-wells: row edge to n-well, n-well over the deep
    # n-well edge inside and outside, n-well bar between wells
    variable iso_gap      0.45
    variable dnwell_in    1.05
    variable dnwell_out   0.45
    variable iso_bar      1.00

    variable top      ""
    variable devices  {}
    variable ports    {}
    variable rows     {}
    variable row
    variable geom
    variable columns  {}
    variable features {}
    variable ring     {}
    variable pnet     VSS
    variable nnet     VDD
    variable with_ring 1
    variable outline  {}
    variable wells    {}
}

# ==============================================================
# Units and shapes
# ==============================================================

proc lib::iu {um} {
    return [expr {int(round($um / $::lib::grid))}]
}

proc lib::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc lib::grow {r d} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]]
}

proc lib::union {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                 [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

proc lib::least {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc lib::most {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc lib::overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

# Orientation names as Magic's getcell takes them
proc lib::xform {r dx dy orient} {
    switch -- $orient {
        ""      {set m {1 0 0 1}}
        h       {set m {-1 0 0 1}}
        v       {set m {1 0 0 -1}}
        90      {set m {0 1 -1 0}}
        180     {set m {-1 0 0 -1}}
        270     {set m {0 -1 1 0}}
        default {error "unknown orientation '$orient'"}
    }
    lassign $m a b d e
    lassign $r x0 y0 x1 y1
    set ax [expr {$a * $x0 + $b * $y0 + $dx}]
    set ay [expr {$d * $x0 + $e * $y0 + $dy}]
    set bx [expr {$a * $x1 + $b * $y1 + $dx}]
    set by [expr {$d * $x1 + $e * $y1 + $dy}]
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
                 [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# ==============================================================
# Netlist
# ==============================================================

proc lib::number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(u?)$} $text -> value suffix]} {
        error "unreadable value '$text'"
    }
    return [expr {double($value)}]
}

proc lib::read_subckt {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set devices [dict create]
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $name]} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$key eq ".ends"} {
            if {$inside} break
            continue
        }
        if {!$inside || [string index $key 0] eq "."} continue

        set nets {}
        set params [dict create]
        set tokens [regexp -all -inline {[^\s=]+='[^']*'|[^\s=]+=\{[^\}]*\}|[^\s=]+=\S+|\S+} $line]
        foreach word [lrange $tokens 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> k v]} {
                dict set params [string tolower $k] $v
            } else {
                lappend nets $word
            }
        }
        foreach k {m mult} {
            if {[dict exists $params $k] && [lib::number [dict get $params $k]] != 1} {
                error "[lindex $words 0]: $k other than 1 is not drawn"
            }
        }
        set model [lindex $nets end]
        dict set devices [lindex $words 0] \
            [dict create model $model nets [lrange $nets 0 end-1] params $params]
    }
    if {!$inside} {error "subckt $name not found in $path"}
    if {[dict size $devices] == 0} {error "subckt $name in $path holds no devices"}
    return [list $ports $devices]
}

proc lib::device {name} {
    if {![dict exists $::lib::devices $name]} {error "no instance $name in the netlist"}
    return [dict get $::lib::devices $name]
}

proc lib::param {name key} {
    set params [dict get [lib::device $name] params]
    if {![dict exists $params $key]} {error "$name has no $key"}
    return [lib::number [dict get $params $key]]
}

# ==============================================================
# Device cells
# ==============================================================

proc lib::read_mag {path} {
    set layers [dict create]
    set layer ""
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[string match "use *" $line]} {set layer ""}
        if {$layer ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list $a $b $c $d]
        }
    }
    close $handle
    return $layers
}

proc lib::bbox_of {layers pattern} {
    set box ""
    dict for {layer rects} $layers {
        if {![regexp $pattern $layer]} continue
        foreach r $rects {set box [lib::union $box $r]}
    }
    return $box
}

proc lib::new_cell {name} {
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0
}

proc lib::short_number {value} {
    return [string map {. p} [format %g $value]]
}

# One MOS unit from the kit's generator; gate contacts on one side
proc lib::mos_cell {model w l nf side} {
    variable geom
    set tag [expr {[string match *pfet* $model] ? "p" : "n"}]
    append tag [string map {sky130_fd_pr__ "" _01v8 "" nfet "" pfet ""} $model]
    set name [format "kag_%s_w%s_l%s_f%d_%s" $tag [lib::short_number $w] \
                  [lib::short_number $l] $nf [string index $side 0]]
    if {[info exists geom($name)]} {return $name}

    lib::new_cell $name
    set params [dict merge [sky130::${model}_defaults] [dict create \
        w $w l $l nf $nf m 1 guard 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] \
        viasrc 100 viadrn 100 viagate 100 full_metal 1]]
    sky130::${model}_draw $params
    save $name

    set layers [lib::read_mag $name.mag]
    set stripes {}
    set contacts {}
    dict for {layer rects} $layers {
        if {[regexp {^(mv)?[np]diffc$} $layer]} {set contacts [concat $contacts $rects]}
    }
    set centres [dict create]
    foreach r $contacts {
        lassign $r x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2}]
        set old [expr {[dict exists $centres $xc] ? [dict get $centres $xc] : ""}]
        dict set centres $xc [lib::union $old $r]
    }
    # stripe metal as the kit's mcon draw makes it
    foreach xc [lsort -integer [dict keys $centres]] {
        lassign [dict get $centres $xc] x0 y0 x1 y1
        lappend stripes [list [expr {$x0 - 6}] [expr {$y0 - 12}] [expr {$x1 + 6}] [expr {$y1 + 12}]]
    }
    set pads {}
    if {[dict exists $layers polycont]} {
        foreach r [dict get $layers polycont] {
            lassign $r x0 y0 x1 y1
            lappend pads [list [expr {$x0 - 12}] [expr {$y0 - 6}] [expr {$x1 + 12}] [expr {$y1 + 6}]]
        }
    }
    if {[llength $stripes] != $nf + 1} {error "$name: found [llength $stripes] diffusion stripes"}
    if {[llength $pads] != $nf} {error "$name: found [llength $pads] gate contacts"}
    set geom($name) [dict create \
        kind    mos \
        diff    [lib::bbox_of $layers {^(mv)?[np](diff|diffc|mos\w*|fet\w*)$|^nnmos$}] \
        solid   [lib::bbox_of $layers {^(?!checkpaint$|nwell$|pwell$)}] \
        well    [lib::bbox_of $layers {^nwell$}] \
        stripes $stripes \
        pads    [lsort -index 0 -integer $pads] \
        pfet    [string match *pfet* $model]]
    return $name
}

proc lib::res_cell {model w l} {
    variable geom
    set name [format "kag_%s_l%s" [string map {sky130_fd_pr__ ""} $model] [lib::short_number $l]]
    if {[info exists geom($name)]} {return $name}

    lib::new_cell $name
    set params [dict merge [sky130::${model}_defaults] [dict create \
        w $w l $l m 1 nx 1 guard 0]]
    sky130::${model}_draw $params
    save $name

    set layers [lib::read_mag $name.mag]
    set terms {}
    foreach head [dict get $layers xpolycontact] {
        set pad ""
        foreach r [dict get $layers metal1] {
            if {[lib::overlaps $r $head]} {set pad [lib::union $pad $r]}
        }
        lappend terms $pad
    }
    if {[llength $terms] != 2} {error "$name: found [llength $terms] resistor heads"}
    set geom($name) [dict create \
        kind  res \
        solid [lib::bbox_of $layers {^(?!checkpaint$|nwell$|pwell$)}] \
        terms $terms]
    return $name
}

# MIM capacitor; top is the met4 over the top plate, bottom the met4
# strip on the bottom plate's contacts
proc lib::mim_cell {model w l} {
    variable geom
    set name [format "kag_%s_w%s_l%s" [string map {sky130_fd_pr__ ""} $model] \
                  [lib::short_number $w] [lib::short_number $l]]
    if {[info exists geom($name)]} {return $name}

    lib::new_cell $name
    set params [dict merge [sky130::${model}_defaults] [dict create w $w l $l nx 1 ny 1]]
    sky130::${model}_draw $params
    save $name

    set layers [lib::read_mag $name.mag]
    foreach layer {mimcapcontact via3 metal4} {
        if {![dict exists $layers $layer]} {error "$name: no $layer drawn"}
    }
    set strip [lib::bbox_of $layers {^via3$}]
    set bottom ""
    foreach r [dict get $layers metal4] {
        if {[lib::overlaps $r $strip]} {set bottom [lib::union $bottom $r]}
    }
    set geom($name) [dict create \
        kind   mim \
        solid  [lib::bbox_of $layers {^(?!checkpaint$)}] \
        top    [lib::bbox_of $layers {^mimcapcontact$}] \
        bottom $bottom]
    return $name
}

# Finger width and fingers of one unit when an instance is split in count
proc lib::unit_size {name count} {
    set w  [lib::param $name w]
    set nf [expr {int([lib::param $name nf])}]
    for {set split 1} {($nf * $split) % $count != 0} {incr split} {}
    set fw [expr {$w / $nf / $split}]
    set fw [expr {round($fw / $::lib::grid) * $::lib::grid}]
    if {abs($fw * $nf * $split - $w) > 0.01 * $w} {
        error "$name: W=$w does not split into $count units on the grid"
    }
    if {$fw < 0.42} {error "$name: unit finger width $fw under 0.42 um"}
    return [list $fw [expr {$nf * $split / $count}]]
}

# ==============================================================
# Rows
# ==============================================================

proc lib::start {top netlist subckt} {
    lassign [lib::read_subckt $netlist $subckt] ::lib::ports ::lib::devices
    set ::lib::top $top
    set ::lib::rows {}
    set ::lib::columns {}
    set ::lib::features {}
    set ::lib::wells {}
    snap internal
    drc off
}

# pattern: instance names, D for a dummy; sides: instance -> top|bottom
proc lib::mos_row {name pattern sides tracks} {
    variable row
    lappend ::lib::rows $name
    set row($name) [dict create kind mos pattern $pattern sides $sides tracks $tracks]
}

proc lib::res_row {name instance} {
    variable row
    lappend ::lib::rows $name
    set row($name) [dict create kind res instance $instance]
}

# Row set against the left or right edge of the centred rows instead
# of centred, keeping room (um) free on its other side; the aligned
# rows of a side share one edge, past the centred rows when need be
proc lib::align_row {name side {room 0}} {
    variable row
    if {$side ni {left right}} {error "row $name: unknown side '$side'"}
    dict set row($name) align $side
    dict set row($name) room [lib::iu $room]
}

# p-tap band across the ring, for rows far from its sides; type n
# gives an n-tap band across the n-well, among its rows
proc lib::tap_row {name {type p}} {
    variable row
    if {$type ni {p n}} {error "tap row $name: unknown type '$type'"}
    lappend ::lib::rows $name
    set row($name) [dict create kind tap type $type]
}

# Rows in an isolated p-well of a deep n-well, p-taps on net; wells
# declared for adjacent rows share one deep n-well
proc lib::iso_well {rows net} {
    lappend ::lib::wells [dict create rows $rows net $net]
}

proc lib::well_of {name} {
    set index 0
    foreach well $::lib::wells {
        if {$name in [dict get $well rows]} {return $index}
        incr index
    }
    return -1
}

proc lib::unit_counts {} {
    variable row
    set counts [dict create]
    foreach name $::lib::rows {
        if {[dict get $row($name) kind] ne "mos"} continue
        foreach slot [dict get $row($name) pattern] {
            if {$slot ne "D"} {dict incr counts $slot}
        }
    }
    return $counts
}

# Cells for every slot, laid left to right from x = 0, diffusion bottom at y = 0
proc lib::layout_mos_row {name counts} {
    variable row
    variable geom
    set spec $row($name)
    set pattern [dict get $spec pattern]
    set sides [dict get $spec sides]
    set n [llength $pattern]

    set slots {}
    for {set i 0} {$i < $n} {incr i} {
        set dev [lindex $pattern $i]
        set dummy [expr {$dev eq "D"}]
        if {$dummy} {
            set mate [lindex $pattern [expr {$i < $n / 2 ? $i + 1 : $i - 1}]]
            if {$mate eq "D"} {error "row $name: a dummy needs a device beside it"}
            lassign [lib::unit_size $mate [dict get $counts $mate]] fw nfu
            set nfu 1
            set side [dict get $sides $mate]
            set ref $mate
        } else {
            lassign [lib::unit_size $dev [dict get $counts $dev]] fw nfu
            if {![dict exists $sides $dev]} {error "row $name: no gate side for $dev"}
            set side [dict get $sides $dev]
            set ref $dev
        }
        set model [dict get [lib::device $ref] model]
        set l [lib::param $ref l]
        # short gates alternate their poly contacts in the kit, so
        # such a unit is drawn as single fingers side by side
        set cells {}
        if {$l < $::lib::min_allc && $nfu > 1} {
            for {set k 0} {$k < $nfu} {incr k} {
                lappend cells [lib::mos_cell $model $fw $l 1 $side]
            }
        } else {
            lappend cells [lib::mos_cell $model $fw $l $nfu $side]
        }
        lappend slots [dict create dev $dev dummy $dummy cells $cells \
                           orient [expr {$i < $n / 2 ? "" : "h"}] \
                           side $side left [expr {$i < $n / 2}]]
    }

    # x placement
    set gap [lib::iu $::lib::unit_gap]
    set cursor 0
    set solid ""
    set placed {}
    foreach slot $slots {
        foreach cell [dict get $slot cells] {
            set g $geom($cell)
            set orient [dict get $slot orient]
            lassign [lib::xform [dict get $g solid] 0 0 $orient] sx0
            lassign [dict get $g diff] dx0 dy0
            set ox [expr {$cursor - $sx0}]
            set oy [expr {-$dy0}]
            set s [lib::xform [dict get $g solid] $ox $oy $orient]
            set solid [lib::union $solid $s]
            set cursor [expr {[lindex $s 2] + $gap}]
            lappend placed [dict merge $slot [dict create cell $cell x $ox y $oy]]
        }
    }
    # track band: stripe span common to every unit, grown on a side
    # without gate contacts when the tracks need more height
    set band0 -1000000
    set band1 1000000
    foreach unit $placed {
        if {[dict get $unit dummy]} continue
        foreach s [dict get $geom([dict get $unit cell]) stripes] {
            lassign [lib::xform $s [dict get $unit x] [dict get $unit y] [dict get $unit orient]] sx0 sy0 sx1 sy1
            set band0 [expr {max($band0, $sy0)}]
            set band1 [expr {min($band1, $sy1)}]
        }
    }
    set n [llength [dict get $spec tracks]]
    set need [expr {($n - 1) * [lib::iu $::lib::track_pitch] + 2 * [lib::iu $::lib::track_margin]}]
    set short [expr {$need - ($band1 - $band0)}]
    if {$short > 0} {
        set used [lsort -unique [dict values $sides]]
        lassign $solid sx0 sy0 sx1 sy1
        if {"top" ni $used} {
            set band1 [expr {$band1 + $short}]
            set solid [list $sx0 $sy0 $sx1 [expr {max($sy1, $band1)}]]
        } elseif {"bottom" ni $used} {
            set band0 [expr {$band0 - $short}]
            set solid [list $sx0 [expr {min($sy0, $band0)}] $sx1 $sy1]
        } else {
            error [format "row %s: %d tracks need %.2f um of finger width, %.2f um drawn" \
                       $name $n [expr {($need) * $::lib::grid}] [expr {($band1 - $band0) * $::lib::grid}]]
        }
    }
    dict set row($name) band [list $band0 $band1]
    dict set row($name) units $placed
    dict set row($name) solid $solid
    dict set row($name) pfet [dict get $geom([lindex [dict get [lindex $slots 0] cells] 0]) pfet]
}

proc lib::layout_res_row {name} {
    variable row
    variable geom
    set inst [dict get $row($name) instance]
    set dev [lib::device $inst]
    set model [dict get $dev model]
    set cell [lib::res_cell $model [dict get [sky130::${model}_defaults] w] [lib::param $inst l]]
    # drawn along x
    set s [lib::xform [dict get $geom($cell) solid] 0 0 90]
    lassign $s x0 y0
    set unit [dict create cell $cell orient 90 x [expr {-$x0}] y [expr {-$y0}] dev $inst dummy 0]
    dict set row($name) units [list $unit]
    # ends kept clear of a tap beside the row: a poly resistor needs
    # more than the tap gap from diffusion
    lassign [lib::xform [dict get $geom($cell) solid] [expr {-$x0}] [expr {-$y0}] 90] sx0 sy0 sx1 sy1
    set edge [lib::iu $::lib::res_edge]
    dict set row($name) solid [list [expr {$sx0 - $edge}] $sy0 [expr {$sx1 + $edge}] $sy1]
    dict set row($name) pfet 0
}

# ==============================================================
# Build: place rows, taps and wells
# ==============================================================

# ring 1: closed p-tap ring round the rows; ring 0: p-tap columns
# beside the n-type rows, the caller draws its own ring
proc lib::build {pnet nnet {ring 1}} {
    variable row
    variable geom
    set ::lib::pnet $pnet
    set ::lib::nnet $nnet
    set ::lib::with_ring $ring
    set counts [lib::unit_counts]
    foreach well $::lib::wells {
        set places {}
        foreach name [dict get $well rows] {
            if {$name ni $::lib::rows} {error "isolated well row $name is not a row"}
            lappend places [lsearch -exact $::lib::rows $name]
        }
        set places [lsort -integer $places]
        if {[lindex $places end] - [lindex $places 0] != [llength $places] - 1} {
            error "isolated well rows [dict get $well rows] are not adjacent"
        }
    }
    foreach name $::lib::rows {
        switch -- [dict get $row($name) kind] {
            mos {lib::layout_mos_row $name $counts}
            res {lib::layout_res_row $name}
            tap {
                dict set row($name) units {}
                dict set row($name) solid [list 0 0 0 [lib::iu $::lib::tap_w]]
                dict set row($name) pfet [expr {[dict get $row($name) type] eq "n"}]
            }
        }
    }

    # stack bottom to top, centred on x = 0, aligned rows against the
    # centred rows' edge or past it
    set left 0
    set right 0
    foreach name $::lib::rows {
        if {[dict exists $row($name) align]} continue
        lassign [dict get $row($name) solid] sx0 sy0 sx1 sy1
        set dx [expr {-(($sx0 + $sx1) / 2)}]
        set left [expr {min($left, $sx0 + $dx)}]
        set right [expr {max($right, $sx1 + $dx)}]
    }
    set far(left) $left
    set far(right) $right
    foreach name $::lib::rows {
        if {![dict exists $row($name) align]} continue
        lassign [dict get $row($name) solid] sx0 sy0 sx1 sy1
        set room [expr {[dict get $row($name) room] + $sx1 - $sx0}]
        if {[dict get $row($name) align] eq "left"} {
            set far(left) [expr {min($far(left), $right - $room)}]
        } else {
            set far(right) [expr {max($far(right), $left + $room)}]
        }
    }
    set y 0
    set previous ""
    set in_well 0
    foreach name $::lib::rows {
        lassign [dict get $row($name) solid] sx0 sy0 sx1 sy1
        set pfet [dict get $row($name) pfet]
        if {$in_well && !$pfet} {error "row $name: n-type rows must lie below the n-well rows"}
        set in_well $pfet
        if {$previous ne ""} {
            set gap $::lib::row_gap
            if {[dict get $row($name) kind] eq "res" || [dict get $row($previous) kind] eq "res"} {
                set gap $::lib::res_gap
            }
            set here [lib::well_of $name]
            set before [lib::well_of $previous]
            if {$here != $before} {
                if {$here >= 0 && $before >= 0} {
                    set wall $::lib::iso_bar
                } else {
                    set wall [expr {$::lib::dnwell_in + $::lib::dnwell_out}]
                }
                set gap [expr {max($gap, 2 * $::lib::iso_gap + $wall)}]
            }
            set y [expr {$y + [lib::iu $gap]}]
        }
        set dx [expr {-(($sx0 + $sx1) / 2)}]
        if {[dict exists $row($name) align]} {
            set dx [expr {[dict get $row($name) align] eq "left" ? $far(left) - $sx0 : $far(right) - $sx1}]
        }
        set dy [expr {$y - $sy0}]
        dict set row($name) dx $dx
        dict set row($name) dy $dy
        dict set row($name) solid [list [expr {$sx0 + $dx}] [expr {$sy0 + $dy}] \
                                        [expr {$sx1 + $dx}] [expr {$sy1 + $dy}]]
        set y [expr {$sy1 + $dy}]
        set previous $name
    }

    lib::new_cell $::lib::top
    foreach name $::lib::rows {lib::place_row $name}
    lib::draw_taps
}

proc lib::place_row {name} {
    variable row
    variable geom
    set dx [dict get $row($name) dx]
    set dy [dict get $row($name) dy]
    set units {}
    foreach unit [dict get $row($name) units] {
        set x [expr {[dict get $unit x] + $dx}]
        set y [expr {[dict get $unit y] + $dy}]
        set orient [dict get $unit orient]
        set cell [dict get $unit cell]
        box values 0 0 0 0
        if {$orient eq ""} {
            getcell $cell child 0 0 parent $x $y
        } else {
            getcell $cell child 0 0 parent $x $y $orient
        }
        set g $geom($cell)
        dict set unit solid [lib::xform [dict get $g solid] $x $y $orient]
        if {[dict get $g kind] eq "mos"} {
            if {[dict get $unit dummy]} {
                set nets {dummy dummy dummy dummy}
            } else {
                set nets [dict get [lib::device [dict get $unit dev]] nets]
            }
            set stripes {}
            set k 0
            foreach s [dict get $g stripes] {
                lappend stripes [list [lindex $nets [expr {$k % 2 == 0 ? 0 : 2}]] \
                                     [lib::xform $s $x $y $orient]]
                incr k
            }
            set pads {}
            foreach p [dict get $g pads] {lappend pads [lib::xform $p $x $y $orient]}
            dict set unit stripes $stripes
            dict set unit pads $pads
            dict set unit gate [lindex $nets 1]
            dict set unit well [expr {[dict get $g well] eq "" ? "" : [lib::xform [dict get $g well] $x $y $orient]}]
        } else {
            set terms {}
            foreach t [dict get $g terms] {lappend terms [lib::xform $t $x $y $orient]}
            set terms [lsort -integer -index 0 $terms]
            set nets [dict get [lib::device [dict get $unit dev]] nets]
            dict set unit terms [list [list [lindex $nets 0] [lindex $terms 0]] \
                                      [list [lindex $nets 1] [lindex $terms 1]]]
        }
        lappend units $unit
    }
    dict set row($name) units $units
}

# Tap band along some sides of an outer box: diffusion, contacts, li, met1
proc lib::tap_ring {x0 y0 x1 y1 kind sides} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    set w   [lib::iu $::lib::tap_w]
    set li  [expr {([lib::iu $::lib::tap_w] - [lib::iu $::lib::tap_li_w]) / 2}]
    set m1  [expr {([lib::iu $::lib::tap_w] - [lib::iu $::lib::tap_m1_w]) / 2}]
    set ch  [expr {([lib::iu $::lib::tap_w] - [lib::iu 0.17]) / 2}]
    set end [expr {$w + [lib::iu 0.17]}]
    set bands {}
    foreach side $sides {
        switch -- $side {
            n {set band [list $x0 [expr {$y1 - $w}] $x1 $y1]}
            s {set band [list $x0 $y0 $x1 [expr {$y0 + $w}]]}
            e {set band [list [expr {$x1 - $w}] $y0 $x1 $y1]}
            w {set band [list $x0 $y0 [expr {$x0 + $w}] $y1]}
        }
        lassign $band bx0 by0 bx1 by1
        lib::rect $diff {*}$band
        if {$side in {n s}} {
            lib::rect li  $bx0 [expr {$by0 + $li}] $bx1 [expr {$by1 - $li}]
            lib::rect m1  $bx0 [expr {$by0 + $m1}] $bx1 [expr {$by1 - $m1}]
            set cx0 [expr {$bx0 + $end}]
            set cx1 [expr {$bx1 - $end}]
            lib::rect $cont $cx0 [expr {$by0 + $ch}] $cx1 [expr {$by1 - $ch}]
            lib::rect mcon  $cx0 [expr {$by0 + $ch}] $cx1 [expr {$by1 - $ch}]
        } else {
            lib::rect li  [expr {$bx0 + $li}] $by0 [expr {$bx1 - $li}] $by1
            lib::rect m1  [expr {$bx0 + $m1}] $by0 [expr {$bx1 - $m1}] $by1
            set cy0 [expr {$by0 + $end}]
            set cy1 [expr {$by1 - $end}]
            lib::rect $cont [expr {$bx0 + $ch}] $cy0 [expr {$bx1 - $ch}] $cy1
            lib::rect mcon  [expr {$bx0 + $ch}] $cy0 [expr {$bx1 - $ch}] $cy1
        }
        lappend bands $side $band
    }
    return $bands
}

# Isolated p-wells: p-tap columns beside their rows, an n-well ring
# with an n-tap ring over the deep n-well edge, n-well bars between
# wells; returns the outer n-well box
proc lib::draw_wells {} {
    variable row
    set gap  [lib::iu $::lib::tap_gap]
    set w    [lib::iu $::lib::tap_w]
    set edge [lib::iu $::lib::iso_gap]
    set groups {}
    set last -1
    foreach name $::lib::rows {
        set index [lib::well_of $name]
        if {$index >= 0 && $index != $last} {
            if {$last >= 0} {
                lset groups end [concat [lindex $groups end] $index]
            } else {
                lappend groups [list $index]
            }
        }
        set last $index
    }

    # wells first: tap diffusion painted over n-well turns n-type
    set outer ""
    foreach group $groups {
        set holes {}
        set span ""
        foreach index $group {
            set well [lindex $::lib::wells $index]
            set box ""
            foreach name [dict get $well rows] {set box [lib::union $box [dict get $row($name) solid]]}
            lassign $box x0 y0 x1 y1
            set taps [list [expr {$x0 - $gap - $w}] $y0 [expr {$x1 + $gap + $w}] $y1]
            lappend holes [list $index $taps [lib::grow $taps $edge]]
            set span [lib::union $span [lib::grow $taps $edge]]
        }
        set deep [lib::grow $span [lib::iu $::lib::dnwell_in]]
        set nwell [lib::grow $deep [lib::iu $::lib::dnwell_out]]
        lib::rect dnwell {*}$deep
        lib::rect nwell {*}$nwell
        foreach hole $holes {
            box values {*}[lindex $hole 2]
            erase nwell
        }
        foreach hole $holes {
            lassign $hole index taps
            set net [dict get [lindex $::lib::wells $index] net]
            dict for {side band} [lib::tap_ring {*}$taps p {e w}] {
                lappend ::lib::features [dict create net $net layer m1 rect $band kind iso side $side well $index]
            }
        }
        set bands [lib::tap_ring {*}[lib::grow $span [expr {[lib::iu 0.25] + $w}]] n {n s e w}]
        lappend ::lib::features [dict create net $::lib::nnet layer m1 rect [dict get $bands n] kind wellring side n]
        set outer [lib::union $outer $nwell]
    }
    return $outer
}

# Closed p-tap guard ring (tap, licon, li, met1) round an inner box
proc lib::guard_ring {x0 y0 x1 y1 net} {
    set w [lib::iu $::lib::tap_w]
    set bands [lib::tap_ring [expr {$x0 - $w}] [expr {$y0 - $w}] \
                   [expr {$x1 + $w}] [expr {$y1 + $w}] p {n s e w}]
    dict for {side band} $bands {
        lappend ::lib::features [dict create net $net layer m1 rect $band kind ring side $side]
    }
    return $bands
}

proc lib::draw_taps {} {
    variable row
    set gap  [lib::iu $::lib::tap_gap]
    set w    [lib::iu $::lib::tap_w]
    set well [lib::iu $::lib::well_margin]

    # n-well rows: n-tap columns and top band
    set pbox ""
    set nbox ""
    set wellbox ""
    foreach name $::lib::rows {
        if {[dict get $row($name) pfet]} {
            set pbox [lib::union $pbox [dict get $row($name) solid]]
            foreach unit [dict get $row($name) units] {
                set wellbox [lib::union $wellbox [dict get $unit well]]
            }
        } else {
            set nbox [lib::union $nbox [dict get $row($name) solid]]
        }
    }
    set inner ""
    if {$nbox ne ""} {set inner [lib::grow $nbox $gap]}
    set deep [lib::draw_wells]
    if {$deep ne ""} {
        set inner [lib::union $inner [lib::grow $deep [lib::iu $::lib::psd_well_gap]]]
    }
    if {$pbox ne ""} {
        lassign $pbox px0 py0 px1 py1
        lassign $wellbox wx0 wy0 wx1 wy1
        set tx0 [expr {$px0 - $gap - $w}]
        set tx1 [expr {$px1 + $gap + $w}]
        set ty0 [expr {$wy0 + $well}]
        set ty1 [expr {$py1 + $gap + $w}]
        set bands [lib::tap_ring $tx0 $ty0 $tx1 $ty1 n {n e w}]
        dict for {side band} $bands {
            lappend ::lib::features [dict create net $::lib::nnet layer m1 rect $band kind ntap side $side]
        }
        set nwell [list [expr {$tx0 - $well}] $wy0 [expr {$tx1 + $well}] [expr {$ty1 + $well}]]
        lib::rect nwell {*}$nwell
        foreach name $::lib::rows {
            if {[dict get $row($name) kind] ne "tap" || [dict get $row($name) type] ne "n"} continue
            lassign [dict get $row($name) solid] a by0 b by1
            set bands [lib::tap_ring $tx0 $by0 $tx1 $by1 n {n}]
            lappend ::lib::features [dict create net $::lib::nnet layer m1 rect [dict get $bands n] kind strip]
        }
        set inner [lib::union $inner [lib::grow $nwell [lib::iu $::lib::psd_well_gap]]]
    }
    if {$::lib::with_ring} {
        lassign $inner x0 y0 x1 y1
        set ::lib::ring [lib::guard_ring $x0 $y0 $x1 $y1 $::lib::pnet]
        dict for {side band} $::lib::ring {set ::lib::outline [lib::union $::lib::outline $band]}
        set wx0 [lindex [dict get $::lib::ring w] 0]
        set ex1 [lindex [dict get $::lib::ring e] 2]
        foreach name $::lib::rows {
            if {[dict get $row($name) kind] ne "tap" || [dict get $row($name) type] ne "p"} continue
            lassign [dict get $row($name) solid] a ty0 b ty1
            set bands [lib::tap_ring $wx0 $ty0 $ex1 $ty1 p {n}]
            lappend ::lib::features [dict create net $::lib::pnet layer m1 rect [dict get $bands n] kind strip]
        }
        return
    }
    foreach name $::lib::rows {
        if {[dict get $row($name) kind] eq "tap" && [dict get $row($name) type] eq "p"} {
            error "tap row $name needs the closed ring"
        }
    }

    # p-tap columns beside the n-type rows
    set ::lib::ring {}
    set ::lib::outline ""
    if {$nbox ne ""} {
        lassign $nbox nx0 ny0 nx1 ny1
        set bands [lib::tap_ring [expr {$nx0 - $gap - $w}] $ny0 [expr {$nx1 + $gap + $w}] $ny1 p {e w}]
        dict for {side band} $bands {
            lappend ::lib::features [dict create net $::lib::pnet layer m1 rect $band kind ptap side $side]
            set ::lib::outline [lib::union $::lib::outline $band]
        }
    }
    if {$pbox ne ""} {set ::lib::outline [lib::union $::lib::outline $nwell]}
}

# ==============================================================
# Routing
# ==============================================================

# met1 takes the longer overlap along dir: v on stripes, h on straps
proc lib::via1 {x y dir} {
    set h [expr {[lib::iu $::lib::via1_w] / 2}]
    set e [expr {$h + [lib::iu 0.05]}]
    if {$dir eq "v"} {
        lib::rect m1 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    } else {
        lib::rect m1 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    }
    lib::rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc lib::via2 {x y} {
    set h [expr {[lib::iu $::lib::via2_w] / 2}]
    lib::rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# met3 takes its one-direction overlap along dir, met4 a thin rim
proc lib::via3 {x y dir} {
    set h [expr {[lib::iu $::lib::via3_w] / 2}]
    set e [expr {$h + [lib::iu 0.03]}]
    set m [expr {$h + [lib::iu 0.005]}]
    if {$dir eq "v"} {
        lib::rect m3 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    } else {
        lib::rect m3 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    }
    lib::rect metal4 [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    lib::rect via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vertical met3 column for a net at x offset from the centre (um)
proc lib::column {net x_um} {
    lappend ::lib::columns [list $net [lib::iu $x_um]]
}

# Rail sides a row ties to: p-tap ring, p-tap or n-tap columns,
# or its isolated well's p-taps
proc lib::rail_sides {name} {
    variable row
    set index [lib::well_of $name]
    if {$index >= 0} {
        set sides {}
        foreach f $::lib::features {
            if {[dict get $f kind] eq "iso" && [dict get $f well] == $index} {
                lappend sides [dict get $f side] [dict get $f rect]
            }
        }
        return $sides
    }
    if {[dict get $row($name) pfet]} {
        set kind ntap
    } else {
        set kind [expr {$::lib::with_ring ? "ring" : "ptap"}]
    }
    set sides {}
    foreach f $::lib::features {
        if {[dict get $f kind] eq $kind && [dict get $f side] in {e w}} {
            lappend sides [dict get $f side] [dict get $f rect]
        }
    }
    return $sides
}

proc lib::route {} {
    lib::route_rows
    lib::route_columns
}

# Straps, stripe vias, track features and dummy ties, row by row
proc lib::route_rows {} {
    variable row
    set th [expr {[lib::iu $::lib::track_w] / 2}]
    set ext [lib::iu 0.05]
    set v1 [expr {[lib::iu $::lib::via1_w] / 2}]

    foreach name $::lib::rows {
        set units [dict get $row($name) units]
        set rail [expr {[dict get $row($name) pfet] ? $::lib::nnet : $::lib::pnet}]
        set index [lib::well_of $name]
        if {$index >= 0} {set rail [dict get [lindex $::lib::wells $index] net]}

        if {[dict get $row($name) kind] eq "tap"} continue
        if {[dict get $row($name) kind] eq "res"} {
            foreach t [dict get [lindex $units 0] terms] {
                lassign $t net r
                lappend ::lib::features [dict create net $net layer m1 rect $r kind term row $name]
            }
            continue
        }

        # gate straps
        set straps [dict create]
        foreach unit $units {
            if {[dict get $unit dummy]} continue
            foreach p [dict get $unit pads] {
                set key [dict get $unit dev]
                set old [expr {[dict exists $straps $key] ? [dict get $straps $key] : ""}]
                dict set straps $key [lib::union $old $p]
            }
        }
        dict for {dev r} $straps {
            lib::rect m1 {*}$r
            set net [lindex [dict get [lib::device $dev] nets] 1]
            lappend ::lib::features [dict create net $net layer m1 rect $r kind strap row $name]
        }

        # tracks over the diffusion, stripes lengthened into the band
        lassign [dict get $row($name) band] band0 band1
        set band0 [expr {$band0 + [dict get $row($name) dy]}]
        set band1 [expr {$band1 + [dict get $row($name) dy]}]
        foreach unit $units {
            if {[dict get $unit dummy]} continue
            foreach s [dict get $unit stripes] {
                lassign [lindex $s 1] sx0 sy0 sx1 sy1
                if {$sy0 > $band0} {lib::rect m1 $sx0 $band0 $sx1 $sy0}
                if {$sy1 < $band1} {lib::rect m1 $sx0 $sy1 $sx1 $band1}
            }
        }
        set margin [lib::iu $::lib::track_margin]
        set lo [expr {$band0 + $margin}]
        set hi [expr {$band1 - $margin}]
        set tracks [dict get $row($name) tracks]
        set n [llength $tracks]
        if {$n > 1} {
            set pitch [expr {($hi - $lo) / ($n - 1)}]
        } else {
            set pitch 0
            set lo [expr {($lo + $hi) / 2}]
        }

        set rails [lib::rail_sides $name]
        set i 0
        foreach net $tracks {
            set yc [expr {$lo + $i * $pitch}]
            incr i
            set xs {}
            foreach unit $units {
                if {[dict get $unit dummy]} continue
                foreach s [dict get $unit stripes] {
                    lassign $s snet r
                    if {$snet eq $net} {
                        set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
                        lib::via1 $xc $yc v
                        lappend xs $xc
                    }
                }
            }
            if {$net eq $rail} {
                foreach {side r} $rails {
                    set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
                    lib::via1 $xc $yc v
                    lappend xs $xc
                }
            }
            if {[llength $xs] == 0} {error "row $name: no stripe on net $net"}
            set r [list [expr {[lib::least $xs] - $v1 - $ext}] [expr {$yc - $th}] \
                        [expr {[lib::most $xs] + $v1 + $ext}] [expr {$yc + $th}]]
            lappend ::lib::features [dict create net $net layer m2 rect $r kind track row $name]
        }
        foreach unit $units {
            if {![dict get $unit dummy]} {
                foreach s [dict get $unit stripes] {
                    if {[lindex $s 0] ni $tracks} {error "row $name: net [lindex $s 0] has no track"}
                }
            }
        }

        # dummies tied to the rail beside them: a bar along the gate
        # contacts and the stripes run out to it, so that no metal lies
        # over the channel and the ring check sees the dummy inside
        foreach unit $units {
            if {![dict get $unit dummy]} continue
            set box ""
            set pad ""
            foreach s [dict get $unit stripes] {set box [lib::union $box [lindex $s 1]]}
            foreach p [dict get $unit pads] {set pad [lib::union $pad $p]}
            set box [lib::union $box $pad]
            lassign $box bx0 by0 bx1 by1
            lassign $pad px0 py0 px1 py1
            set side [expr {[dict get $unit left] ? "w" : "e"}]
            set r [dict get $rails $side]
            lassign $r rx0 ry0 rx1 ry1
            if {$side eq "w"} {
                lib::rect m1 $rx0 $py0 $bx1 $py1
            } else {
                lib::rect m1 $bx0 $py0 $rx1 $py1
            }
            set reach [lib::iu 0.2]
            if {$py1 < $ry0 + $reach} {lib::rect m1 $rx0 $py0 $rx1 [expr {$ry0 + $reach}]}
            if {$py0 > $ry1 - $reach} {lib::rect m1 $rx0 [expr {$ry1 - $reach}] $rx1 $py1}
            foreach s [dict get $unit stripes] {
                lassign [lindex $s 1] sx0 sy0 sx1 sy1
                if {$py0 > $sy1} {
                    lib::rect m1 $sx0 $sy1 $sx1 $py1
                } else {
                    lib::rect m1 $sx0 $py0 $sx1 $sy0
                }
            }
        }
    }

}

# met3 columns, then the tracks they lengthened
proc lib::route_columns {} {
    set th [expr {[lib::iu $::lib::track_w] / 2}]
    set ext [lib::iu 0.05]
    set v1 [expr {[lib::iu $::lib::via1_w] / 2}]
    set cw [expr {[lib::iu $::lib::column_w] / 2}]
    set v2 [expr {[lib::iu $::lib::via2_w] / 2}]
    foreach column $::lib::columns {
        lassign $column net x
        set ys {}
        set updated {}
        foreach f $::lib::features {
            if {[dict get $f net] ne $net || [dict get $f kind] in {ring ntap ptap iso strip}} {
                lappend updated $f
                continue
            }
            lassign [dict get $f rect] fx0 fy0 fx1 fy1
            set yc [expr {($fy0 + $fy1) / 2}]
            if {[dict get $f layer] eq "m2"} {
                set fx0 [expr {min($fx0, $x - $v2 - $ext)}]
                set fx1 [expr {max($fx1, $x + $v2 + $ext)}]
                dict set f rect [list $fx0 $fy0 $fx1 $fy1]
            } elseif {[dict get $f layer] eq "m4"} {
                # met4 from the shape to a via3 on the column
                set m4 [lib::iu 0.2]
                lib::via3 $x $yc v
                lib::rect metal4 [expr {min($fx0, $x - $m4)}] [expr {$yc - $m4}] \
                                 [expr {max($fx1, $x + $m4)}] [expr {$yc + $m4}]
                lappend ys $yc
                lappend updated $f
                continue
            } else {
                set inset [expr {$v1 + $ext}]
                set vx [expr {max($fx0 + $inset, min($fx1 - $inset, $x))}]
                lib::via1 $vx $yc h
                lib::rect m2 [expr {min($vx, $x) - $v2 - $ext}] [expr {$yc - $th}] \
                             [expr {max($vx, $x) + $v2 + $ext}] [expr {$yc + $th}]
            }
            lib::via2 $x $yc
            lappend ys $yc
            lappend updated $f
        }
        set ::lib::features $updated
        if {[llength $ys] < 2} {error "column $net reaches [llength $ys] shapes"}
        lib::rect m3 [expr {$x - $cw}] [expr {[lib::least $ys] - $v2 - $ext}] \
                     [expr {$x + $cw}] [expr {[lib::most $ys] + $v2 + $ext}]
    }

    foreach f $::lib::features {
        if {[dict get $f kind] eq "track"} {lib::rect m2 {*}[dict get $f rect]}
    }
}

# ==============================================================
# Pins and output
# ==============================================================

# rows: net -> row whose shape takes the label, where the first is
# too small to hold it clear of a via
proc lib::pins {{rows {}}} {
    set index 1
    foreach net $::lib::ports {
        set best ""
        set where [expr {[dict exists $rows $net] ? [dict get $rows $net] : ""}]
        foreach kind {track strap term ntap ptap ring} {
            foreach f $::lib::features {
                if {$where ne "" && (![dict exists $f row] || [dict get $f row] ne $where)} continue
                if {[dict get $f net] eq $net && [dict get $f kind] eq $kind} {
                    set best $f
                    break
                }
            }
            if {$best ne ""} break
        }
        if {$best eq ""} {error "port $net has no shape to label"}
        set layer [expr {[dict get $best layer] eq "m2" ? "metal2" : "metal1"}]
        lib::pin $net $layer [dict get $best rect] $index
        incr index
    }
}

# Port label at the centre of a shape
proc lib::pin {net layer r index} {
    lassign $r x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    set h [lib::iu 0.07]
    box values [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    label $net c $layer
    port make $index
}

# Port labels of a saved cell: net -> {layer rect}
proc lib::read_pins {path} {
    set pins [dict create]
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> layer a b c d net]} {
            dict set pins $net [list $layer [list $a $b $c $d]]
        }
    }
    close $handle
    return $pins
}

# Subcell at a position, origin at (x, y); returns its bounding box
proc lib::place_cell {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y $orient
    }
    return [box values]
}

# Straight wire of a given width between two points on one axis
proc lib::wire {layer x0 y0 x1 y1 width_um} {
    set h [expr {[lib::iu $width_um] / 2}]
    if {$y0 == $y1} {
        lib::rect $layer [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    } elseif {$x0 == $x1} {
        lib::rect $layer [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}]
    } else {
        error "wire on $layer is neither horizontal nor vertical"
    }
}

# Via stack from met1 up to met2 or met3 at one point
proc lib::via_stack {x y top {dir h}} {
    lib::via1 $x $y $dir
    set h [expr {[lib::iu $::lib::via2_w] / 2 + [lib::iu 0.05]}]
    set t [expr {[lib::iu $::lib::track_w] / 2}]
    lib::rect m2 [expr {$x - $h}] [expr {$y - $t}] [expr {$x + $h}] [expr {$y + $t}]
    if {$top eq "m3"} {
        lib::via2 $x $y
        set c [expr {[lib::iu $::lib::column_w] / 2}]
        lib::rect m3 [expr {$x - $c}] [expr {$y - $h}] [expr {$x + $c}] [expr {$y + $h}]
    }
}

proc lib::finish {} {
    load $::lib::top
    lassign $::lib::outline x0 y0 x1 y1
    puts [format "cell %s: %.2f x %.2f um" $::lib::top \
              [expr {($x1 - $x0) * $::lib::grid}] [expr {($y1 - $y0) * $::lib::grid}]]
    save $::lib::top
}
