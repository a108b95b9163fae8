# ==============================================================
# kag_eota_headroom.tcl -- kag_eota headroom budget from the tables
# ==============================================================

namespace eval ::headroom {
    variable bar       0.05
    variable tolerance 0.03
    variable shapes    [dict create]
    variable reader    ::headroom::read
    variable table_dir ""
    variable vsb_grid  {0 0.2 0.4 0.6}
    variable vds_read  0.3
    variable notes     [dict create]
    variable steps     0
    variable hints     {}
    variable probing   0
    variable flags     {}
    variable memory    [dict create]
    variable context   ""
}

# --------------------------------------------------------------
# Shapes and table reads
# --------------------------------------------------------------

proc ::headroom::shape {name model l w nf} {
    variable shapes
    dict set shapes $name [list $model $l $w $nf]
}

proc ::headroom::note {name text} {
    variable notes
    variable probing
    variable flags
    if {$probing} {
        lappend flags $name $text
    } elseif {![dict exists $notes $name] || $text ni [dict get $notes $name]} {
        dict lappend notes $name $text
    }
}

# One quantity of a named device at its current (mode current) or at a
# gate voltage (mode vgs). Below the tables' first VDS line (50 mV) the
# device is taken as linear in VDS: its current scales with VDS at that
# line. A current outside a curve is read at its end (VGS 0 or 1.8 V)
# and noted, because such a device has no VGS left to give.
proc ::headroom::read {name point quantity vds vsb mode value} {
    variable shapes
    variable table_dir
    variable vsb_grid
    if {![dict exists $shapes $name]} {
        return -code error "headroom: no shape for $name"
    }
    lassign [dict get $shapes $name] model l w nf
    set where "headroom $name at [dict get $point corner], [dict get $point temp] C"
    set scale 1.0
    if {$vds < 0.05} {
        set scale [expr {max($vds, 0.001) / 0.05}]
        note $name "VDS below 50 mV, linear from the tables' first VDS line"
    }
    set top [lindex $vsb_grid end]
    if {$vsb > $top} {
        set below [lindex $vsb_grid end-1]
        note $name "VSB above $top V, extended from the two top VSB lines"
        set at_top [read $name $point $quantity $vds $top $mode $value]
        set at_below [read $name $point $quantity $vds $below $mode $value]
        return [expr {$at_top + ($at_top - $at_below) * ($vsb - $top) / ($top - $below)}]
    }
    set ask [list -l $l -w [expr {double($w) / $nf}] -vds [expr {min(1.8, max(0.05, $vds))}] -vsb $vsb]
    if {$table_dir ne ""} {
        lappend ask -dir $table_dir
    }
    if {$mode eq "current"} {
        set status [catch {::kagtune::lookup $model [dict get $point corner] [dict get $point temp] \
            $quantity {*}$ask -id_w [expr {$value / $scale / $w}]} result]
        if {$status == 0} {
            return $result
        }
        if {![regexp {id_w (\S+) A/um is outside the table range (\S+)\.\.(\S+) A/um} $result -> asked low high]} {
            return -code error "$where: $result"
        }
        if {$asked < $low} {
            note $name "current below the tables' at VGS = 0, read at VGS = 0"
            set value 0.0
        } else {
            note $name "current above the tables' at VGS = 1.8 V, read there"
            set value 1.8
        }
    }
    if {[catch {::kagtune::lookup $model [dict get $point corner] [dict get $point temp] \
            $quantity {*}$ask -vgs $value} result]} {
        return -code error "$where: $result"
    }
    if {$quantity eq "ID_W"} {
        set result [expr {$result * $scale}]
    }
    return $result
}

# --------------------------------------------------------------
# Levels
# --------------------------------------------------------------

# Source level of an nfet carrying a current under a gate level, with its
# body effect: the source sits at VSB = gate - VGS(VSB). Between two VSB
# lines of the tables VGS is linear in VSB, so the level is solved in
# closed form. Above the last line (0.6 V) the two top lines are
# extended, and the device is noted. The hint picks the first lines.
proc ::headroom::source_level {name point current vds gate {hint ""}} {
    variable reader
    variable vsb_grid
    if {$hint eq ""} {
        set hint [expr {$gate - 0.5}]
    }
    set last [expr {[llength $vsb_grid] - 2}]
    set index 0
    while {$index < $last && $hint > [lindex $vsb_grid [expr {$index + 1}]]} {
        incr index
    }
    set tried {}
    while 1 {
        set low [lindex $vsb_grid $index]
        set high [lindex $vsb_grid [expr {$index + 1}]]
        set at_low [$reader $name $point vgs $vds $low current $current]
        set at_high [$reader $name $point vgs $vds $high current $current]
        set slope [expr {($at_high - $at_low) / ($high - $low)}]
        set vsb [expr {($gate - $at_low + $slope * $low) / (1 + $slope)}]
        lappend tried $index
        if {$vsb < $low && $index > 0 && ($index - 1) ni $tried} {
            incr index -1
        } elseif {$vsb > $high && $index < $last && ($index + 1) ni $tried} {
            incr index
        } else {
            break
        }
    }
    if {$vsb < 0} {
        return -code error [format "headroom %s at %s, %s C: the source would sit %.0f mV below VSS" \
            $name [dict get $point corner] [dict get $point temp] [expr {-$vsb * 1000}]]
    }
    if {$vsb > [lindex $vsb_grid end]} {
        note $name "VSB above [lindex $vsb_grid end] V, extended from the two top VSB lines"
    }
    return [dict create vsb $vsb vgs [expr {$at_low + $slope * ($vsb - $low)}]]
}

# VGS and VDSAT of a device whose source sits on its rail
proc ::headroom::grounded_level {name point current vds {saturation 1}} {
    variable reader
    set vgs [$reader $name $point vgs $vds 0 current $current]
    set level [dict create vsb 0.0 vgs $vgs]
    if {$saturation} {
        dict set level vdsat [$reader $name $point vdsat $vds 0 vgs $vgs]
    }
    return $level
}

# Drop across an on switch, from its ID at VDS = 50 mV (the table's first
# line): the switches run far below that.
proc ::headroom::switch_drop {name point current vgs} {
    variable reader
    variable shapes
    set width [lindex [dict get $shapes $name] 2]
    set on [expr {$width * [$reader $name $point ID_W 0.05 0 vgs $vgs]}]
    return [expr {$current * 0.05 / $on}]
}

# --------------------------------------------------------------
# Root finding
# --------------------------------------------------------------

# Root of a residual that falls as its unknown rises, by secant steps kept
# inside the bracket [low, high] (bisection when a step leaves it), until
# the residual is under the tolerance or the bracket under the
# resolution. A bracket that closes on one of its ends has no root in it
# and is refused. The command is called with the unknown appended and
# returns the residual first; the root comes back with that answer and
# the last slope.
proc ::headroom::secant {what command low high start slope tolerance resolution} {
    variable steps
    set bottom $low
    set top $high
    set unknown $start
    set previous ""
    for {set step 1} {$step <= 60} {incr step} {
        set answer [{*}$command $unknown]
        set value [lindex $answer 0]
        incr steps
        if {abs($value) < $tolerance} {
            return [list $unknown $answer $slope]
        }
        if {$value > 0} {
            set low $unknown
        } else {
            set high $unknown
        }
        if {$high - $low < $resolution} {
            if {$low >= $top - $resolution || $high <= $bottom + $resolution} {
                return -code error "$what: no root inside $bottom .. $top (residual $value at $unknown)"
            }
            return [list $unknown $answer $slope]
        }
        if {$previous ne ""} {
            lassign $previous unknown_before value_before
            if {$value != $value_before && $unknown != $unknown_before} {
                set slope [expr {max(1e-9 * abs($slope), -($value - $value_before) / ($unknown - $unknown_before))}]
            }
        }
        set previous [list $unknown $value]
        set next [expr {$unknown + $value / $slope}]
        if {$next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2}]
        }
        set unknown $next
    }
    return -code error "$what does not settle (residual $value after 60 steps)"
}

# Budget roots: reads made while probing are noted only for the answer
# kept. A root already found for the same device, copy, VC and swing at
# the point before (the next supply of the same corner and temperature)
# seeds the start and slope, as an offset from a reference level.
proc ::headroom::root {what command low high start slope tolerance {key ""} {reference 0.0}} {
    variable probing
    variable flags
    variable memory
    variable context
    set key "$context $key"
    if {[dict exists $memory $key]} {
        lassign [dict get $memory $key] offset slope
        set start [expr {min($high, max($low, $reference + $offset))}]
    }
    set probing 1
    set status [catch {secant "headroom: $what" [list ::headroom::probe $command] $low $high $start $slope \
        $tolerance 1e-9} result]
    set probing 0
    if {$status} {
        return -code error $result
    }
    foreach {name text} $flags {
        note $name $text
    }
    lassign $result unknown answer slope
    dict set memory $key [list [expr {$unknown - $reference}] $slope]
    return [list $unknown $answer]
}

proc ::headroom::probe {command unknown} {
    variable flags
    set flags {}
    return [{*}$command $unknown]
}

# --------------------------------------------------------------
# Degenerated pair
# --------------------------------------------------------------

# Split of the pair's current for gate levels g1 and g2. Each side keeps
# its tail current I, and RD carries the difference x from S1 to S2:
# i1 = I + x, i2 = I - x and S1 - S2 = x RD. The residual falls as the
# ratio r = ln(i1 / i2) rises and is close to linear in it, in weak and
# strong inversion alike, so the secant works in r.
proc ::headroom::pair_residual {point bias g1 g2 ratio} {
    variable vds_read
    variable hints
    set tail [dict get $bias tail]
    set x [expr {$tail * tanh($ratio / 2)}]
    set one [source_level M1 $point [expr {$tail + $x}] $vds_read $g1 [lindex $hints 0]]
    set two [source_level M2 $point [expr {$tail - $x}] $vds_read $g2 [lindex $hints 1]]
    set hints [list [dict get $one vsb] [dict get $two vsb]]
    return [list [expr {[dict get $one vsb] - [dict get $two vsb] - $x * [dict get $bias rd]}] $x $one $two]
}

proc ::headroom::pair {point bias g1 g2} {
    variable hints
    set tail [dict get $bias tail]
    set x [expr {max(-0.9 * $tail, min(0.9 * $tail, [dict get $bias big_gm] * ($g1 - $g2) / 2))}]
    set ratio [expr {log(($tail + $x) / ($tail - $x))}]
    # d(residual)/dr at the start, from gm at the tail current
    set slope [expr {(2.0 / [dict get $bias gm] + [dict get $bias rd]) * ($tail * $tail - $x * $x) / (2 * $tail)}]
    set hints [list [dict get $bias source] [dict get $bias source]]
    set what [format "pair at %s, %s C, gates %.3f and %.3f V" [dict get $point corner] [dict get $point temp] $g1 $g2]
    lassign [root $what [list ::headroom::pair_residual $point $bias $g1 $g2] -14.0 14.0 $ratio $slope 2e-4 \
        pair] ratio answer
    lassign $answer value x one two
    return [dict create i1 [expr {$tail + $x}] i2 [expr {$tail - $x}] one $one two $two]
}

# --------------------------------------------------------------
# Cascodes
# --------------------------------------------------------------

# Source level P1 of M5 under gate VCP: the residual VCP + VSG5 - P1,
# with VSG5 read at VSD P1 - PG and VSB VDD - P1, falls as P1 rises. PG
# is M7's gate, at the VSG that carries the current at VSD VDD - P1.
proc ::headroom::cascode_residual {point current vdd vcp level} {
    variable reader
    set vsg7 [$reader M7 $point vgs [expr {$vdd - $level}] 0 current $current]
    set pg [expr {$vdd - $vsg7}]
    set vsb [expr {min(0.6, max(0.0, $vdd - $level))}]
    set vsg5 [$reader M5 $point vgs [expr {$level - $pg}] $vsb current $current]
    return [list [expr {$vcp + $vsg5 - $level}] $pg $vsg7]
}

# Source level P2 of M6. M8 shares M7's gate, so its current is read at
# VSG7 and its own VSD VDD - P2, and M6 carries it to the output. The
# output is a fixed level, or for OTA1 the open level of Y moved by the
# output current through Rconv.
proc ::headroom::output_residual {point vdd vcp vsg7 sink output level} {
    variable reader
    variable shapes
    set width [lindex [dict get $shapes M8] 2]
    set current [expr {$width * [$reader M8 $point ID_W [expr {$vdd - $level}] 0 vgs $vsg7]}]
    lassign $output kind value rconv
    set out [expr {$kind eq "fixed" ? $value : $value + $rconv * ($current - $sink)}]
    set vsb [expr {min(0.6, max(0.0, $vdd - $level))}]
    set vsg6 [$reader M6 $point vgs [expr {$level - $out}] $vsb current $current]
    return [list [expr {$vcp + $vsg6 - $level}] $current $out]
}

# pfet source level between VCP and VDD
proc ::headroom::pmos_level {name point vdd vcp command} {
    set what [format "%s at %s, %s C" $name [dict get $point corner] [dict get $point temp]]
    lassign [root $what $command $vcp $vdd [expr {$vdd - 0.1}] 1.0 3e-4 $name $vcp] level answer
    if {$vdd - $level > 0.6} {
        return -code error "headroom $what: VSB [format %.3f [expr {$vdd - $level}]] V is above the tables' 0.6 V"
    }
    return [concat $level [lrange $answer 1 end]]
}

# Source level N of an nfet cascode under gate vcn with its drain at a
# known level: the residual vcn - VGS(drain - N, N) - N falls as N rises.
# Read at its own VDS, because at the swing's ends the cascode can sit
# in triode, where VGS climbs steeply.
proc ::headroom::nmos_residual {name point current vcn drain level} {
    variable reader
    set vgs [$reader $name $point vgs [expr {$drain - $level}] [expr {max(0.0, $level)}] current $current]
    return [list [expr {$vcn - $vgs - $level}] $vgs]
}

proc ::headroom::nmos_level {name point current vcn drain start} {
    variable reader
    set what [format "%s at %s, %s C" $name [dict get $point corner] [dict get $point temp]]
    lassign [root $what [list ::headroom::nmos_residual $name $point $current $vcn $drain] \
        0.0 $vcn $start 1.2 3e-4 $name $vcn] level answer
    set vgs [lindex $answer 1]
    set vdsat [$reader $name $point vdsat [expr {$drain - $level}] $level vgs $vgs]
    return [dict create vsb $level vgs $vgs vdsat $vdsat]
}

# --------------------------------------------------------------
# Stacks
# --------------------------------------------------------------

proc ::headroom::margin {vds vdsat} {
    variable bar
    return [expr {$vds - $vdsat - $bar}]
}

# Levels of one kag_ota from its gate levels. The pair is read at VDS
# 0.3 V, as the bias model reads it. The cascodes and M7 are read at
# their own VDS: at the swing's ends they can run in triode, and the
# short pfets' VSG moves by about 90 mV per volt of VSD even in
# saturation.
proc ::headroom::ota_levels {point bias g1 g2 vcn} {
    variable reader
    variable vds_read
    set vdd [dict get $point vdd]
    set split [pair $point $bias $g1 $g2]
    set i1 [dict get $split i1]
    set i2 [dict get $split i2]

    # pair
    set one [dict get $split one]
    set two [dict get $split two]
    dict set one vdsat [$reader M1 $point vdsat $vds_read [dict get $one vsb] vgs [dict get $one vgs]]
    dict set two vdsat [$reader M2 $point vdsat $vds_read [dict get $two vsb] vgs [dict get $two vgs]]

    # pmos cascode, mirror and nfet cascode
    set vcp [dict get $bias vcp]
    lassign [pmos_level M5 $point $vdd $vcp [list ::headroom::cascode_residual $point $i1 $vdd $vcp]] \
        p1 pg vsg7
    set sat5 [$reader M5 $point vdsat [expr {$p1 - $pg}] [expr {$vdd - $p1}] vgs [expr {$p1 - $vcp}]]
    set sat7 [$reader M7 $point vdsat [expr {$vdd - $p1}] 0 vgs $vsg7]
    set start [expr {$vcn - [dict get $bias vgs]}]
    set three [nmos_level M3 $point $i1 $vcn $pg $start]

    return [dict create vdd $vdd i1 $i1 i2 $i2 vcp $vcp vcn $vcn start $start \
        s1 [dict get $one vsb] s2 [dict get $two vsb] n1 [dict get $three vsb] \
        p1 $p1 pg $pg sw [dict get $bias sw] \
        vdsat [dict create M1 [dict get $one vdsat] M2 [dict get $two vdsat] M3 [dict get $three vdsat] \
            M5 $sat5 M7 $sat7 \
            M9 [dict get $bias tail_vdsat] M10 [dict get $bias tail_vdsat]]]
}

# Output branch and rows {device margin vds vdsat} of one kag_ota. The
# output is {fixed LEVEL} or {rconv OPEN RCONV}.
proc ::headroom::ota_rows {copy point levels output} {
    variable reader
    set vdd [dict get $levels vdd]
    set vcp [dict get $levels vcp]
    set vsg7 [expr {$vdd - [dict get $levels pg]}]
    lassign [pmos_level M6 $point $vdd $vcp [list ::headroom::output_residual $point $vdd $vcp $vsg7 \
        [dict get $levels i2] $output]] p2 mirrored out
    set sat6 [$reader M6 $point vdsat [expr {$p2 - $out}] [expr {$vdd - $p2}] vgs [expr {$p2 - $vcp}]]
    set sat8 [$reader M8 $point vdsat [expr {$vdd - $p2}] 0 vgs $vsg7]
    set four [nmos_level M4 $point [dict get $levels i2] [dict get $levels vcn] $out [dict get $levels start]]
    dict with levels {}
    set n2 [dict get $four vsb]
    dict set vdsat M4 [dict get $four vdsat]
    dict set vdsat M6 $sat6
    dict set vdsat M8 $sat8
    set rows {}
    foreach {device vds} [list \
            M1  [expr {$n1 - $s1}] \
            M2  [expr {$n2 - $s2}] \
            M3  [expr {$pg - $n1}] \
            M4  [expr {$out - $n2}] \
            M5  [expr {$p1 - $pg}] \
            M6  [expr {$p2 - $out}] \
            M7  [expr {$vdd - $p1}] \
            M8  [expr {$vdd - $p2}] \
            M9  [expr {$s1 - $sw}] \
            M10 [expr {$s2 - $sw}]] {
        set saturation [dict get $vdsat $device]
        lappend rows [list "xdut.$copy.x[string tolower $device]" [margin $vds $saturation] $vds $saturation]
    }
    return [dict create rows $rows out $out mirrored $mirrored]
}

# Levels and margins shared by both copies at one VC: the bias replicas,
# the V-to-I, the switches and the tail's VDSAT.
proc ::headroom::bias_chain {point entry} {
    variable reader
    set vdd [dict get $point vdd]
    set reference [dict get $entry reference]
    set tail [dict get $entry tail]
    set ota [dict get $entry ota]

    set nbs [switch_drop MNBS $point $reference $vdd]
    set ncs [switch_drop MNCS $point $tail $vdd]
    set ss [switch_drop MVS $point $reference $vdd]
    set sw [switch_drop M11 $point [expr {2 * $tail}] $vdd]

    # The replica diodes of the bias model keep its readings; MPCB, which
    # sets VCP, is read again at its own VSD because the short pfet's VSG
    # moves by about 90 mV per volt of VSD.
    set vsg_pv [dict get $entry vsg_pv]
    set vgs_nb [dict get $entry vgs_tail]
    set pcb [grounded_level MPCB $point $tail 0.6 0]
    set pcb [grounded_level MPCB $point $tail [dict get $pcb vgs]]
    set vcp [expr {$vdd - [dict get $pcb vgs]}]
    set nb [expr {$nbs + $vgs_nb}]
    set vi [expr {$vdd - $vsg_pv}]
    set sv [expr {$ss + $reference * [dict get $point rs]}]

    set rows {}
    lappend rows [list xdut.xmpv $vsg_pv [$reader MPV $point vdsat 0.6 0 vgs $vsg_pv]]
    lappend rows [list xdut.xmnb $vgs_nb [$reader MNB $point vdsat 0.7 0 vgs $vgs_nb]]
    lappend rows [list xdut.xmpcb [dict get $pcb vgs] [dict get $pcb vdsat]]
    lappend rows [list xdut.xmv [expr {$vi - $sv}] \
        [$reader MV $point vdsat [expr {$vi - $sv}] $sv vgs [expr {[dict get $entry vc] - $sv}]]]
    lappend rows [list xdut.xmpo [expr {$vdd - $nb}] \
        [$reader MPO $point vdsat [expr {$vdd - $nb}] 0 vgs $vsg_pv]]
    lappend rows [list xdut.xmncb [expr {$vcp - $ncs}] \
        [$reader MNCB $point vdsat [expr {$vcp - $ncs}] $ncs vgs [expr {$nb - $ncs}]]]
    set rows [lmap row $rows {
        lassign $row device vds vdsat
        list $device [margin $vds $vdsat] $vds $vdsat
    }]

    set tail_vdsat [$reader M9 $point vdsat [dict get $ota source] 0 vgs $vgs_nb]
    set bias [dict create tail $tail rd [dict get $point rd] gm [dict get $ota gm] vgs [dict get $ota vgs] \
        big_gm [dict get $ota big_gm] source [dict get $ota source] vcp $vcp sw $sw tail_vdsat $tail_vdsat]
    return [dict create rows $rows bias $bias]
}

# --------------------------------------------------------------
# Budget at one point
# --------------------------------------------------------------

# Rows {device margin vds vdsat vc dx y} of every saturated device at each
# VC of the curve and each excursion of X about X0 = XR. Y follows OTA1's
# output current through Rconv from the open level of RA and RB.
proc ::headroom::budget {point curve swings} {
    variable context
    set vdd [dict get $point vdd]
    set xr [dict get $point xr]
    set ra [dict get $point ra]
    set rb [dict get $point rb]
    set rconv [expr {$ra * $rb / ($ra + $rb)}]
    set rows {}
    foreach entry $curve {
        set vc [dict get $entry vc]
        set chain [bias_chain $point $entry]
        set bias [dict get $chain bias]
        foreach row [dict get $chain rows] {
            lappend rows [concat $row [list $vc "" ""]]
        }
        set rbb [switch_drop MRS $point [expr {$vdd / ($ra + $rb)}] $vdd]
        set y_open [expr {($vdd * $rb + $rbb * $ra) / ($ra + $rb)}]
        foreach dx $swings {
            set x [expr {$xr + $dx}]
            set context "xo1 $vc $dx"
            set first [ota_rows xo1 $point [ota_levels $point $bias $x $xr [dict get $point vcn1]] \
                [list rconv $y_open $rconv]]
            set y [dict get $first out]
            set context "xo2 $vc $dx"
            set second [ota_rows xo2 $point [ota_levels $point $bias $xr $y [dict get $point vcn2]] [list fixed $x]]
            foreach row [concat [dict get $first rows] [dict get $second rows]] {
                lappend rows [concat $row [list $vc $dx $y]]
            }
        }
    }
    return $rows
}

# Least margin of each device over rows {device margin ...} with the
# point appended by the caller; the first of equal margins is kept.
proc ::headroom::least {rows} {
    set least [dict create]
    foreach row $rows {
        set device [lindex $row 0]
        if {![string is double -strict [lindex $row 1]]} {
            return -code error "headroom: margin of $device is not a number: \"[lindex $row 1]\""
        }
        if {![dict exists $least $device] || [lindex $row 1] < [lindex [dict get $least $device] 1]} {
            dict set least $device $row
        }
    }
    return $least
}

# Table figure against ngspice at one crossing, in volts
proc ::headroom::agrees {table spice} {
    variable tolerance
    return [expr {abs($table - $spice) <= $tolerance}]
}
