# ------------------------------------------------------------------------------
# flatness.tcl - all-pass gain deviation over the tuning window
# ------------------------------------------------------------------------------

namespace eval ::kagtune {
    variable flatness_points 2000
}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc ::kagtune::flatness_number {what value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) == Inf} {
        return -code error "$what is not a number: \"$value\""
    }
    return $number
}

# Angles at or past 90 deg are refused. For the EOTA such an angle means a
# negative real part, and the network is then no longer the budget's all-pass.
proc ::kagtune::flatness_angle_check {what angle where} {
    if {abs($angle) >= 90.0} {
        return -code error "$what: angle $angle deg$where lies outside -90 to 90 deg"
    }
}

# ------------------------------------------------------------------------------
# Angle files
# ------------------------------------------------------------------------------

# One point "x angle" a line, blank or comma separated, # for comments.
# Returns the flat list x angle x angle ... sorted by x.
proc ::kagtune::flatness_curve_read {what path} {
    if {[catch {open $path} channel]} {
        return -code error "$what: cannot read \"$path\":[lindex [split $channel :] end]"
    }
    set text [read $channel]
    close $channel

    set points [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {[^\s,]+} $line]
        if {[llength $words] != 2} {
            return -code error "$what: $path:$number: expected \"x angle\", got \"$line\""
        }
        lassign $words x_text angle_text
        if {[catch {flatness_number x $x_text} x]} {
            return -code error "$what: $path:$number: $x"
        }
        if {[catch {flatness_number angle $angle_text} angle]} {
            return -code error "$what: $path:$number: $angle"
        }
        if {$x <= 0.0} {
            return -code error "$what: $path:$number: x must be positive, got $x_text"
        }
        flatness_angle_check $what $angle " at $path:$number"
        if {[dict exists $points $x]} {
            return -code error "$what: $path:$number: x = $x_text given twice"
        }
        dict set points $x $angle
    }
    if {[dict size $points] < 2} {
        return -code error "$what: $path holds [dict size $points] points; at least two are needed"
    }

    set curve {}
    foreach x [lsort -real [dict keys $points]] {
        lappend curve $x [dict get $points $x]
    }
    return $curve
}

# A value is a number of degrees or the path of an angle file.
proc ::kagtune::flatness_source {what value} {
    if {[string is double -strict $value]} {
        set angle [flatness_number $what $value]
        flatness_angle_check $what $angle ""
        return [list value $angle]
    }
    if {![file isfile $value]} {
        return -code error "$what: \"$value\" is neither a number nor a file"
    }
    return [list curve [flatness_curve_read $what $value] $value]
}

# The file must cover the whole window; no extrapolation.
proc ::kagtune::flatness_span_check {what source x_lo x_hi} {
    if {[lindex $source 0] ne "curve"} {
        return
    }
    set curve [lindex $source 1]
    set first [lindex $curve 0]
    set last [lindex $curve end-1]
    if {$x_lo < $first || $x_hi > $last} {
        return -code error "$what: window x = $x_lo to $x_hi lies outside the span\
            of [lindex $source 2], x = $first to $last"
    }
}

# Linear in x between the file's points.
proc ::kagtune::flatness_angle {source x} {
    lassign $source kind data
    if {$kind eq "value"} {
        return $data
    }
    set count [expr {[llength $data] / 2}]
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $data [expr {2 * $middle}]] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $data [expr {2 * $low}]]
    set a0 [lindex $data [expr {2 * $low + 1}]]
    set x1 [lindex $data [expr {2 * $high}]]
    set a1 [lindex $data [expr {2 * $high + 1}]]
    return [expr {$a0 + ($a1 - $a0) * ($x - $x0) / ($x1 - $x0)}]
}

# ------------------------------------------------------------------------------
# Gain of the all-pass
# ------------------------------------------------------------------------------

# |H| = |1 - 2(1+eps) e^(-j theta) j x' / (1 + j x' (1 + p))|, x' = x e^(j phi),
# angles in degrees, p = Cx/C.
proc ::kagtune::flatness_gain {x theta phi eps p} {
    set radian [expr {acos(-1.0) / 180.0}]
    set phi [expr {$phi * $radian}]
    set lag [expr {$phi - $theta * $radian}]

    set scale [expr {2.0 * (1.0 + $eps) * $x}]
    set t_real [expr {-$scale * sin($lag)}]
    set t_imag [expr {$scale * cos($lag)}]

    set k [expr {$x * (1.0 + $p)}]
    set d_real [expr {1.0 - $k * sin($phi)}]
    set d_imag [expr {$k * cos($phi)}]

    return [expr {hypot($d_real - $t_real, $d_imag - $t_imag) / hypot($d_real, $d_imag)}]
}

# Log-spaced points, ends exact, with every file point inside the window.
proc ::kagtune::flatness_sweep {x_lo x_hi points sources} {
    set sweep [list $x_lo]
    set ratio [expr {log($x_hi / $x_lo)}]
    for {set index 1} {$index < $points - 1} {incr index} {
        lappend sweep [expr {$x_lo * exp($ratio * $index / ($points - 1))}]
    }
    lappend sweep $x_hi
    foreach source $sources {
        if {[lindex $source 0] ne "curve"} {
            continue
        }
        foreach {x angle} [lindex $source 1] {
            if {$x > $x_lo && $x < $x_hi} {
                lappend sweep $x
            }
        }
    }
    return [lsort -real -unique $sweep]
}

# Greatest and least |H| in dB over the window, signs as given.
proc ::kagtune::flatness_extremes {theta phi eps cx x_lo x_hi {points ""}} {
    variable flatness_points
    if {$points eq ""} {
        set points $flatness_points
    }
    flatness_span_check theta $theta $x_lo $x_hi
    flatness_span_check phi $phi $x_lo $x_hi
    set p [expr {$cx / 1000.0}]

    set greatest -Inf
    set least Inf
    foreach x [flatness_sweep $x_lo $x_hi $points [list $theta $phi]] {
        set gain [flatness_gain $x [flatness_angle $theta $x] [flatness_angle $phi $x] $eps $p]
        if {$gain <= 0.0} {
            return -code error "the gain is zero at x = $x"
        }
        set decibel [expr {20.0 * log10($gain)}]
        set greatest [expr {max($greatest, $decibel)}]
        set least [expr {min($least, $decibel)}]
    }
    return [list $greatest $least]
}

proc ::kagtune::flatness_deviation {theta phi eps cx x_lo x_hi {points ""}} {
    lassign [flatness_extremes $theta $phi $eps $cx $x_lo $x_hi $points] greatest least
    return [expr {$greatest - $least}]
}

# ------------------------------------------------------------------------------
# Worst sign
# ------------------------------------------------------------------------------

proc ::kagtune::flatness_flip {source} {
    lassign $source kind data name
    if {$kind eq "value"} {
        return [list value [expr {-$data}]]
    }
    set flipped {}
    foreach {x angle} $data {
        lappend flipped $x [expr {-$angle}]
    }
    return [list curve $flipped $name]
}

proc ::kagtune::flatness_nonzero {source} {
    lassign $source kind data
    if {$kind eq "value"} {
        return [expr {$data != 0.0}]
    }
    foreach {x angle} $data {
        if {$angle != 0.0} {
            return 1
        }
    }
    return 0
}

# Each of theta, phi and eps is taken with its own sign and with the
# opposite one; a file's curve flips as a whole, keeping its shape along x.
# Returns the greatest deviation and the signs (+ as given, - flipped).
proc ::kagtune::flatness_worst {theta phi eps cx x_lo x_hi {points ""}} {
    set theta_choices [list + $theta]
    if {[flatness_nonzero $theta]} {
        lappend theta_choices - [flatness_flip $theta]
    }
    set phi_choices [list + $phi]
    if {[flatness_nonzero $phi]} {
        lappend phi_choices - [flatness_flip $phi]
    }
    set eps_choices [list + $eps]
    if {$eps != 0.0} {
        lappend eps_choices - [expr {-$eps}]
    }

    set worst -1.0
    set signs {}
    foreach {theta_sign theta_case} $theta_choices {
        foreach {phi_sign phi_case} $phi_choices {
            foreach {eps_sign eps_case} $eps_choices {
                set deviation [flatness_deviation $theta_case $phi_case $eps_case $cx $x_lo $x_hi $points]
                if {$deviation > $worst} {
                    set worst $deviation
                    set signs [list $theta_sign $phi_sign $eps_sign]
                }
            }
        }
    }
    return [list $worst $signs]
}

# ------------------------------------------------------------------------------
# Command: kagtune flatness
# ------------------------------------------------------------------------------

proc ::kagtune::cmd_flatness {arguments} {
    if {[catch {flatness_command $arguments} result]} {
        if {![string match "flatness: *" $result]} {
            set result "flatness: $result"
        }
        return -code error $result
    }
    return $result
}

proc ::kagtune::flatness_command {arguments} {
    set usage "usage: flatness --theta DEG|FILE ?--phi DEG|FILE? ?--eps FRACTION?\
        --cx FF --x X_LO X_HI ?--signs worst|given? ?--digits N?"
    set options [dict create --phi 0 --eps 0 --signs worst --digits 2]

    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        if {$flag ni {--theta --phi --eps --cx --x --signs --digits}} {
            return -code error "flatness: unknown option \"$flag\"; $usage"
        }
        set needed [expr {$flag eq "--x" ? 2 : 1}]
        if {[llength $arguments] < $needed} {
            return -code error "flatness: $flag needs [expr {$needed == 2 ? {two values} : {a value}}]; $usage"
        }
        if {$needed == 2} {
            set arguments [lassign $arguments low high]
            dict set options $flag [list $low $high]
        } else {
            set arguments [lassign $arguments value]
            dict set options $flag $value
        }
    }
    foreach flag {--theta --cx --x} {
        if {![dict exists $options $flag]} {
            return -code error "flatness: $flag is required; $usage"
        }
    }

    # window
    lassign [dict get $options --x] lo_text hi_text
    set x_lo [flatness_number "--x low end" $lo_text]
    set x_hi [flatness_number "--x high end" $hi_text]
    if {$x_lo <= 0.0 || $x_hi <= $x_lo} {
        return -code error "flatness: --x needs 0 < X_LO < X_HI, got $lo_text $hi_text"
    }

    # path errors and Cx
    set eps [flatness_number --eps [dict get $options --eps]]
    if {$eps <= -1.0 || $eps >= 1.0} {
        return -code error "flatness: --eps $eps lies outside -1 to 1 (a fraction)"
    }
    set cx [flatness_number --cx [dict get $options --cx]]
    if {$cx < 0.0} {
        return -code error "flatness: --cx must not be negative, got $cx fF"
    }

    set digits [dict get $options --digits]
    if {![string is integer -strict $digits] || $digits < 0 || $digits > 6} {
        return -code error "flatness: --digits must be a whole number from 0 to 6, got \"$digits\""
    }

    # angles
    set theta [flatness_source --theta [dict get $options --theta]]
    set phi [flatness_source --phi [dict get $options --phi]]
    flatness_span_check --theta $theta $x_lo $x_hi
    flatness_span_check --phi $phi $x_lo $x_hi

    switch -- [dict get $options --signs] {
        worst {
            lassign [flatness_worst $theta $phi $eps $cx $x_lo $x_hi] deviation
        }
        given {
            set deviation [flatness_deviation $theta $phi $eps $cx $x_lo $x_hi]
        }
        default {
            return -code error "flatness: --signs must be worst or given, got \"[dict get $options --signs]\""
        }
    }
    return [format "gain_dev_db = %.*f" $digits $deviation]
}
