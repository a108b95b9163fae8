# ------------------------------------------------------------------------------
# thd.tcl - coherent THD of an ngspice transient record
# ------------------------------------------------------------------------------

namespace eval ::kagtune {
    variable thd_harmonics    9
    variable thd_floor        1e-3
    variable thd_step_limit   1e-6
    variable thd_grid_limit   1e-3
    variable thd_clip_band    0.01
    variable thd_clip_limit   0.12
    variable thd_help_text {usage: kagtune thd FILE --freq F ?--periods N? ?--points P? ?--column C?

THD of harmonics 2 to 9 against the fundamental, from a plain DFT of a
coherent record (no window). Prints thd_db, the peak amplitudes h1 to h9 and
the DC, all in volts.

FILE is written by ngspice's wrdata after linearize: whitespace columns
"time value", one pair a vector; --column C takes the C-th pair (default 1).
Lines starting with # are skipped.

The record must hold exactly N periods of 1/F (N = 8 or 16, default 8) at P
points a period (default 64, at least 20). It holds N*P rows, or N*P + 1 rows
ending one step past the last period, as linearize writes it; that last row
is dropped. Its mean step must equal 1/(F*P) within 1 ppm, and every time
must lie within 0.1% of a step of the even grid.

Refused, by name: a missing or garbled file, a record that is not coherent,
a dead output (flat, or a fundamental under 1 mV peak) and a clipped output.
A record is clipped when more than 12% of its points lie within 1% of its
peak-to-peak swing of its maximum, or of its minimum. A sampled sine puts 4
or 5 of every 64 points (6 to 8%) in each of these bands.}
    variable thd_sum_help_text {usage: kagtune thd_sum --share DB[@REF] ?--share DB[@REF] ...?

In-phase sum of THD shares at one output. Each share is a THD in dB against
its own fundamental. REF is that fundamental over the output's fundamental
(default 1, must be positive). Prints
thd_sum_db = 20*log10(sum of REF*10^(DB/20)).}
}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

# Plain decimal numbers only, so nan, inf and hex count as garbled.
proc ::kagtune::thd_is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc ::kagtune::thd_number {what text} {
    if {![thd_is_number $text] || [catch {expr {double($text)}} number]
            || abs($number) == Inf} {
        return -code error "$what is not a number: \"$text\""
    }
    return $number
}

# ------------------------------------------------------------------------------
# Record reading
# ------------------------------------------------------------------------------

# Returns the lists of times and values of value column $column (1-based).
proc ::kagtune::thd_read {path column} {
    if {[file isdirectory $path] || [catch {open $path} channel]} {
        return -code error "cannot read \"$path\""
    }
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set width ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {$width eq ""} {
            set width [llength $words]
            if {$width % 2 != 0} {
                return -code error "$path:$number: garbled line, expected time and value pairs, got \"[string trim $line]\""
            }
            if {2 * $column > $width} {
                return -code error "$path holds [expr {$width / 2}] value column(s); --column $column is past them"
            }
        } elseif {[llength $words] != $width} {
            return -code error "$path:$number: garbled line of [llength $words] word(s), against $width in the first row"
        }
        foreach word $words {
            if {![thd_is_number $word]} {
                return -code error "$path:$number: garbled line, \"$word\" is not a number"
            }
        }
        lappend times [expr {double([lindex $words [expr {2 * $column - 2}]])}]
        lappend values [expr {double([lindex $words [expr {2 * $column - 1}]])}]
    }
    if {[llength $times] == 0} {
        return -code error "$path holds no data rows"
    }
    return [list $times $values]
}

# ------------------------------------------------------------------------------
# Coherence
# ------------------------------------------------------------------------------

# Returns the values of exactly $periods periods, or refuses the record.
proc ::kagtune::thd_coherent {path times values freq periods points} {
    variable thd_step_limit
    variable thd_grid_limit
    set rows [llength $times]
    set step [expr {1.0 / ($freq * $points)}]
    if {$rows < 2} {
        return -code error "$path: not coherent: one row only"
    }

    # mean step
    set first [lindex $times 0]
    set mean [expr {([lindex $times end] - $first) / ($rows - 1)}]
    set error [expr {$mean / $step - 1.0}]
    if {abs($error) > $thd_step_limit} {
        return -code error [format "%s: not coherent: mean step %.6g s differs from 1/(F*P) = %.6g s by %.3g ppm (limit %g ppm)" \
            $path $mean $step [expr {$error * 1e6}] [expr {$thd_step_limit * 1e6}]]
    }

    # even grid
    set index 0
    foreach time $times {
        set offset [expr {($time - $first) / $step - $index}]
        if {abs($offset) > $thd_grid_limit} {
            return -code error [format "%s: not coherent: uneven step, row %d at t = %.9g s lies %.3g steps off the grid" \
                $path [expr {$index + 1}] $time $offset]
        }
        incr index
    }

    # whole periods
    set length [expr {$periods * $points}]
    if {$rows == $length + 1} {
        set rows $length
    }
    if {$rows != $length} {
        set span [expr {double($rows) / $points}]
        if {$rows % $points == 1} {
            set span [expr {double($rows - 1) / $points}]
        }
        if {abs($span - round($span)) > 1e-9} {
            return -code error [format "%s: not coherent: %d rows span %.4g periods of %g Hz, not a whole number" \
                $path $rows $span $freq]
        }
        return -code error [format "%s: not coherent: %d rows span %d periods; --periods %d needs %d rows (or %d ending one step past)" \
            $path $rows [expr {round($span)}] $periods $length [expr {$length + 1}]]
    }
    return [lrange $values 0 [expr {$length - 1}]]
}

# ------------------------------------------------------------------------------
# Dead and clipped outputs
# ------------------------------------------------------------------------------

proc ::kagtune::thd_flat_check {path values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} {
        return -code error [format "%s: dead output: flat record at %.6g V" $path $low]
    }
}

# Fraction of points near each extreme; more than the limit is a flat top.
proc ::kagtune::thd_clip_fractions {values} {
    variable thd_clip_band
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set band [expr {$thd_clip_band * ($high - $low)}]
    set top 0
    set bottom 0
    foreach value $values {
        if {$value >= $high - $band} {
            incr top
        }
        if {$value <= $low + $band} {
            incr bottom
        }
    }
    set count [llength $values]
    return [list [expr {double($top) / $count}] [expr {double($bottom) / $count}]]
}

proc ::kagtune::thd_clip_check {path values} {
    variable thd_clip_band
    variable thd_clip_limit
    lassign [thd_clip_fractions $values] top bottom
    foreach fraction [list $top $bottom] side {maximum minimum} {
        if {$fraction > $thd_clip_limit} {
            return -code error [format "%s: clipped output: %.1f%% of the points lie within %g%% of the swing of the %s (limit %g%%)" \
                $path [expr {100.0 * $fraction}] [expr {100.0 * $thd_clip_band}] $side [expr {100.0 * $thd_clip_limit}]]
        }
    }
}

# ------------------------------------------------------------------------------
# Coherent DFT
# ------------------------------------------------------------------------------

# One bin of a plain DFT, |X_bin| scaled to a peak amplitude (DC signed).
proc ::kagtune::thd_bin {values bin} {
    set count [llength $values]
    set radian [expr {2.0 * acos(-1.0) / $count}]
    set real 0.0
    set imag 0.0
    set index 0
    foreach value $values {
        set angle [expr {$radian * (($bin * $index) % $count)}]
        set real [expr {$real + $value * cos($angle)}]
        set imag [expr {$imag - $value * sin($angle)}]
        incr index
    }
    if {$bin == 0} {
        return [expr {$real / $count}]
    }
    return [expr {2.0 * hypot($real, $imag) / $count}]
}

# Returns DC, then the peak amplitudes of harmonics 1 to 9.
proc ::kagtune::thd_spectrum {values periods} {
    variable thd_harmonics
    set spectrum {}
    for {set harmonic 0} {$harmonic <= $thd_harmonics} {incr harmonic} {
        lappend spectrum [thd_bin $values [expr {$harmonic * $periods}]]
    }
    return $spectrum
}

proc ::kagtune::thd_ratio {spectrum} {
    set fundamental [lindex $spectrum 1]
    set power 0.0
    foreach amplitude [lrange $spectrum 2 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [expr {sqrt($power) / $fundamental}]
}

# Returns the dict thd_db, dc, h1 ... h9 of one record.
proc ::kagtune::thd_measure {path freq periods points column} {
    variable thd_floor
    lassign [thd_read $path $column] times values
    set values [thd_coherent $path $times $values $freq $periods $points]
    thd_flat_check $path $values

    set spectrum [thd_spectrum $values $periods]
    set fundamental [lindex $spectrum 1]
    if {$fundamental < $thd_floor} {
        return -code error [format "%s: dead output: fundamental %.4g mV peak, under the %g mV floor" \
            $path [expr {$fundamental * 1e3}] [expr {$thd_floor * 1e3}]]
    }
    thd_clip_check $path $values

    set ratio [thd_ratio $spectrum]
    set result [dict create thd_db [expr {$ratio > 0.0 ? 20.0 * log10($ratio) : -Inf}]]
    set harmonic 0
    foreach amplitude $spectrum {
        dict set result [expr {$harmonic == 0 ? "dc" : "h$harmonic"}] $amplitude
        incr harmonic
    }
    return $result
}

# ------------------------------------------------------------------------------
# Command: kagtune thd
# ------------------------------------------------------------------------------

proc ::kagtune::cmd_thd {arguments} {
    if {[catch {thd_command $arguments} result]} {
        return -code error "thd: $result"
    }
    return $result
}

proc ::kagtune::thd_command {arguments} {
    variable thd_help_text
    set usage "usage: thd FILE --freq F ?--periods 8|16? ?--points P? ?--column C?"
    set options [dict create --periods 8 --points 64 --column 1]
    set files {}

    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        if {$flag in {--help -h}} {
            return $thd_help_text
        }
        if {![string match -* $flag]} {
            lappend files $flag
            continue
        }
        if {$flag ni {--freq --periods --points --column}} {
            return -code error "unknown option \"$flag\"; $usage"
        }
        if {[llength $arguments] == 0} {
            return -code error "$flag needs a value; $usage"
        }
        set arguments [lassign $arguments value]
        dict set options $flag $value
    }
    if {[llength $files] != 1} {
        return -code error "one record file expected, got [llength $files]; $usage"
    }
    if {![dict exists $options --freq]} {
        return -code error "--freq is required; $usage"
    }

    set freq [thd_number --freq [dict get $options --freq]]
    if {$freq <= 0.0} {
        return -code error "--freq must be positive, got [dict get $options --freq]"
    }
    set periods [dict get $options --periods]
    if {$periods ni {8 16}} {
        return -code error "--periods must be 8 or 16, got \"$periods\""
    }
    set points [dict get $options --points]
    if {![string is integer -strict $points] || $points < 20} {
        return -code error "--points must be a whole number of at least 20\
            (harmonic 9 under half the sample rate), got \"$points\""
    }
    set column [dict get $options --column]
    if {![string is integer -strict $column] || $column < 1} {
        return -code error "--column must be a whole number from 1, got \"$column\""
    }

    set result [thd_measure [lindex $files 0] $freq $periods $points $column]
    set lines [list [format "thd_db = %.2f" [dict get $result thd_db]]]
    foreach key {h1 h2 h3 h4 h5 h6 h7 h8 h9 dc} {
        lappend lines [format "%s = %.6g" $key [dict get $result $key]]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command: kagtune thd_sum
# ------------------------------------------------------------------------------

# Returns the in-phase sum in dB of shares given as {db ref} pairs.
proc ::kagtune::thd_sum {shares} {
    set total 0.0
    foreach share $shares {
        lassign $share decibel reference
        set total [expr {$total + $reference * pow(10.0, $decibel / 20.0)}]
    }
    return [expr {20.0 * log10($total)}]
}

proc ::kagtune::thd_share {text} {
    set parts [split $text @]
    if {[llength $parts] > 2} {
        return -code error "--share \"$text\" is garbled; expected DB or DB@REF"
    }
    lassign $parts decibel_text reference_text
    if {[llength $parts] == 1} {
        set reference_text 1
    }
    if {![thd_is_number $decibel_text] || ![thd_is_number $reference_text]} {
        return -code error "--share \"$text\" is garbled; expected DB or DB@REF"
    }
    set decibel [thd_number "--share $text" $decibel_text]
    set reference [thd_number "--share $text" $reference_text]
    if {$reference <= 0.0} {
        return -code error "--share \"$text\": REF must be positive"
    }
    return [list $decibel $reference]
}

proc ::kagtune::cmd_thd_sum {arguments} {
    variable thd_sum_help_text
    set usage "usage: thd_sum --share DB\[@REF\] ?--share DB\[@REF\] ...?"
    set shares {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        if {$flag in {--help -h}} {
            return $thd_sum_help_text
        }
        if {$flag ne "--share"} {
            return -code error "thd_sum: unknown option \"$flag\"; $usage"
        }
        if {[llength $arguments] == 0} {
            return -code error "thd_sum: --share needs a value; $usage"
        }
        set arguments [lassign $arguments value]
        if {[catch {thd_share $value} share]} {
            return -code error "thd_sum: $share"
        }
        lappend shares $share
    }
    if {[llength $shares] == 0} {
        return -code error "thd_sum: no share given; $usage"
    }
    return [format "thd_sum_db = %.2f" [thd_sum $shares]]
}
