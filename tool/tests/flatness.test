# ------------------------------------------------------------------------------
# flatness.test - all-pass gain deviation against hand figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set tool [file dirname [file dirname [file normalize [info script]]]]
set project [file dirname $tool]
lappend auto_path [file join $tool lib]
package require kagtune

set kagtune [file join $tool kagtune]
set cases [file join $project tests cases flatness]
set scratch [file join $project build tests flatness]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc flatness {args} {
    ::kagtune::cmd_flatness $args
}

proc refusal {args} {
    catch {::kagtune::cmd_flatness $args} message
    return $message
}

proc cli {args} {
    set status [catch {exec [info nameofexecutable] $::kagtune flatness {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

proc given {theta phi eps cx x_lo x_hi} {
    return [::kagtune::flatness_deviation [list value $theta] [list value $phi] $eps $cx $x_lo $x_hi]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test flatness-1.1 {DDCC2 lag of 8.6 deg over x = 0.2 to 5} -body {
    flatness --theta 8.6 --cx 0 --x 0.2 5
} -result "gain_dev_db = 1.09"

test flatness-1.2 {the same with phi 0 named} -body {
    flatness --theta 8.6 --phi 0 --cx 0 --x 0.2 5
} -result "gain_dev_db = 1.09"

test flatness-1.3 {lag 4 deg, capacitive EOTA 2 deg, Cx 30 fF} -body {
    flatness --theta 4 --phi -2 --cx 30 --x 0.2 5
} -result "gain_dev_db = 0.89"

test flatness-1.4 {lag 4 deg with Cx 30 fF} -body {
    flatness --theta 4 --cx 30 --x 0.2 5
} -result "gain_dev_db = 0.69"

test flatness-1.5 {Cx 50 fF alone, and with the 8.6 deg lag} -body {
    list [flatness --theta 0 --cx 50 --x 0.2 5] [flatness --theta 8.6 --cx 50 --x 0.2 5]
} -result {{gain_dev_db = 0.80} {gain_dev_db = 1.40}}

test flatness-1.6 {EOTA at -38 deg alone over x = 0.58 to 1.73} -body {
    flatness --theta 0 --phi -38 --cx 0 --x 0.58 1.73
} -result "gain_dev_db = 1.07"

test flatness-1.7 {angle changing sign along x, lag 3 deg, Cx 30 fF} -body {
    flatness --theta 3 --phi [case r13_sign_change.txt] --cx 30 --x 0.2 1.35
} -result "gain_dev_db = 1.02"

test flatness-1.8 {the same case: greatest and least gain} -body {
    lassign [::kagtune::flatness_extremes {value 3} \
        [::kagtune::flatness_source phi [case r13_sign_change.txt]] 0 30 0.2 1.35] greatest least
    format "%.3f %.3f" $greatest $least
} -result "-0.079 -1.102"

# The EOTA's own capacitance C_E = 25 fF at X as an angle -atan(x C_E / C),
# written at 30 points from x = 0.91 to 6.9.
test flatness-1.9 {EOTA angle of a 25 fF capacitance over x = 0.91 to 6.9} -body {
    set path [file join $::scratch shunt_25ff.txt]
    set channel [open $path w]
    for {set index 0} {$index < 30} {incr index} {
        set x [expr {0.91 * (6.9 / 0.91) ** ($index / 29.0)}]
        if {$index == 29} {
            set x 6.9
        }
        puts $channel "$x [expr {-atan($x * 0.025) * 180.0 / acos(-1.0)}]"
    }
    close $channel
    flatness --theta 0 --phi $path --cx 0 --x 0.91 6.9
} -result "gain_dev_db = 0.22"

test flatness-1.10 {path gain ratio 1/1.027 and 1/1.056, lag 3 deg, phi -2 deg} -body {
    list [flatness --theta 3 --phi -2 --cx 30 --x 0.2 5] \
        [flatness --theta 3 --phi -2 --cx 30 --x 0.2 5 --eps [expr {1.0 / 1.027 - 1.0}]] \
        [flatness --theta 3 --phi -2 --cx 30 --x 0.2 5 --eps [expr {1.0 / 1.056 - 1.0}]]
} -result {{gain_dev_db = 0.79} {gain_dev_db = 1.13} {gain_dev_db = 1.56}}

test flatness-1.11 {more digits on request} -body {
    flatness --theta 8.6 --cx 0 --x 0.2 5 --digits 4
} -result "gain_dev_db = 1.0877"

# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

# Ideal parts give |H| = 1 everywhere.
test flatness-2.1 {no error gives no deviation} -body {
    flatness --theta 0 --cx 0 --x 0.01 100 --digits 6
} -result "gain_dev_db = 0.000000"

# Cx alone: |H|^2 = (1 + x^2 (1 - p)^2) / (1 + x^2 (1 + p)^2), falling in x.
test flatness-2.2 {Cx 50 fF against the closed form} -body {
    set p 0.05
    set squared {{x p} {expr {(1.0 + $x * $x * (1.0 - $p) ** 2) / (1.0 + $x * $x * (1.0 + $p) ** 2)}}}
    set hand [expr {10.0 * log10([apply $squared 0.2 $p]) - 10.0 * log10([apply $squared 5.0 $p])}]
    near [given 0 0 0 50 0.2 5] $hand 1e-9
} -result 1

# eps alone: |H|^2 = (1 + x^2 (1 + 2 eps)^2) / (1 + x^2), monotone in x.
foreach {index eps} {3 0.05 4 -0.05} {
    test flatness-2.$index "eps $eps against the closed form" -body {
        set squared {{x eps} {expr {(1.0 + $x * $x * (1.0 + 2.0 * $eps) ** 2) / (1.0 + $x * $x)}}}
        set hand [expr {abs(10.0 * log10([apply $squared 5.0 $eps]) - 10.0 * log10([apply $squared 0.2 $eps]))}]
        list [near [given 0 0 $eps 0 0.2 5] $hand 1e-9] [format %.4f $hand]
    } -result [list 1 [expr {$eps > 0 ? "0.7638" : "0.8443"}]]
}

# One point by hand: theta 90 deg is outside the range, so take theta 30,
# x = 1, p = 0: H = 1 - 2 e^(-j30) j / (1 + j) = 1 - e^(-j30)(1 + j).
test flatness-2.5 {one point of the gain by hand} -body {
    set c [expr {cos(acos(-1.0) / 6.0)}]
    set s [expr {sin(acos(-1.0) / 6.0)}]
    set real [expr {1.0 - ($c + $s)}]
    set imag [expr {-($c - $s)}]
    near [::kagtune::flatness_gain 1.0 30 0 0 0] [expr {hypot($real, $imag)}] 1e-12
} -result 1

# ------------------------------------------------------------------------------
# Second computation: ideal all-pass in ngspice
# ------------------------------------------------------------------------------

# theta 4 deg, phi -2 deg, eps 0.01, Cx 30 fF at 201 points of x = 0.2 to 5,
# each from its own AC run at 50 MHz.
test flatness-3.1 {ideal all-pass in ngspice agrees within 0.02 dB} -body {
    set log [file join $::scratch ideal_allpass.log]
    set channel [open [file join $::scratch .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $::scratch
    set status [catch {exec ngspice -b [case ideal_allpass.spice] > $log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message"
    }
    set points 0
    set worst_point 0.0
    set greatest -Inf
    set least Inf
    foreach {- index x decibel} [regexp -all -inline -line {^point_(\d+) = (\S+) (\S+)$} [::kagtune::read_text $log]] {
        incr points
        set tool [expr {20.0 * log10([::kagtune::flatness_gain $x 4 -2 0.01 0.03])}]
        set worst_point [expr {max($worst_point, abs($tool - $decibel))}]
        set greatest [expr {max($greatest, $decibel)}]
        set least [expr {min($least, $decibel)}]
    }
    set spice [expr {$greatest - $least}]
    set tool [given 4 -2 0.01 30 0.2 5]
    list $points [expr {$worst_point < 0.001}] [near $spice $tool 0.02] [format "%.2f %.2f" $spice $tool]
} -result {201 1 1 {0.78 0.78}}

# ------------------------------------------------------------------------------
# The 1 dB bar
# ------------------------------------------------------------------------------

test flatness-4.1 {lag 8.1 deg is just past 1 dB} -body {
    list [expr {[given 8.1 0 0 0 0.2 5] > 1.0}] [flatness --theta 8.1 --cx 0 --x 0.2 5]
} -result {1 {gain_dev_db = 1.01}}

test flatness-4.2 {lag 8.05 deg is just under 1 dB} -body {
    list [expr {[given 8.05 0 0 0 0.2 5] < 1.0}] [flatness --theta 8.05 --cx 0 --x 0.2 5 --digits 4]
} -result {1 {gain_dev_db = 0.9996}}

# ------------------------------------------------------------------------------
# Signs
# ------------------------------------------------------------------------------

test flatness-5.1 {phi of either sign, as given} -body {
    list [flatness --theta 4 --phi -2 --cx 30 --x 0.2 5 --signs given] \
        [flatness --theta 4 --phi 2 --cx 30 --x 0.2 5 --signs given]
} -result {{gain_dev_db = 0.89} {gain_dev_db = 0.52}}

test flatness-5.2 {worst sign of phi whichever sign is given} -body {
    list [flatness --theta 4 --phi 2 --cx 30 --x 0.2 5] \
        [flatness --theta 4 --phi -2 --cx 30 --x 0.2 5]
} -result {{gain_dev_db = 0.89} {gain_dev_db = 0.89}}

test flatness-5.3 {worst signs are named} -body {
    list [lindex [::kagtune::flatness_worst {value 4} {value 2} 0 30 0.2 5] 1] \
        [lindex [::kagtune::flatness_worst {value 4} {value -2} 0 30 0.2 5] 1]
} -result {{+ - +} {+ + +}}

test flatness-5.4 {a lead in place of the lag, as given and at worst} -body {
    list [flatness --theta -8.6 --cx 0 --x 0.2 5 --signs given] \
        [flatness --theta -8.6 --cx 0 --x 0.2 5]
} -result {{gain_dev_db = 0.73} {gain_dev_db = 1.09}}

test flatness-5.5 {eps of either sign, as given} -body {
    list [flatness --theta 0 --eps 0.05 --cx 0 --x 0.2 5 --signs given] \
        [flatness --theta 0 --eps -0.05 --cx 0 --x 0.2 5 --signs given]
} -result {{gain_dev_db = 0.76} {gain_dev_db = 0.84}}

test flatness-5.6 {worst sign of eps in both orders} -body {
    list [flatness --theta 0 --eps 0.05 --cx 0 --x 0.2 5] \
        [flatness --theta 0 --eps -0.05 --cx 0 --x 0.2 5]
} -result {{gain_dev_db = 0.84} {gain_dev_db = 0.84}}

test flatness-5.7 {angle file with the sign change reversed: as given, then at worst} -body {
    list [flatness --theta 3 --phi [case r13_reversed.txt] --cx 30 --x 0.2 1.35 --signs given] \
        [flatness --theta 3 --phi [case r13_reversed.txt] --cx 30 --x 0.2 1.35]
} -result {{gain_dev_db = 0.34} {gain_dev_db = 1.02}}

test flatness-5.8 {a changing angle costs more than the same angle held} -body {
    list [flatness --theta 3 --phi 2 --cx 30 --x 0.2 1.35] \
        [flatness --theta 3 --phi -2 --cx 30 --x 0.2 1.35] \
        [flatness --theta 3 --phi [case r13_sign_change.txt] --cx 30 --x 0.2 1.35]
} -result {{gain_dev_db = 0.79} {gain_dev_db = 0.79} {gain_dev_db = 1.02}}

# ------------------------------------------------------------------------------
# Angle files
# ------------------------------------------------------------------------------

test flatness-6.1 {points in any order, commas and comments} -body {
    flatness --theta 3 --phi [case r13_unsorted.txt] --cx 30 --x 0.2 1.35
} -result "gain_dev_db = 1.02"

test flatness-6.2 {theta held in a file equals the single value} -body {
    flatness --theta [case theta_constant.txt] --cx 0 --x 0.2 5
} -result "gain_dev_db = 1.09"

test flatness-6.3 {theta rising along x lies between its ends held} -body {
    set rising [::kagtune::flatness_deviation \
        [::kagtune::flatness_source theta [case theta_rising.txt]] {value 0} 0 0 0.2 5]
    list [expr {$rising > [given 2 0 0 0 0.2 5]}] [expr {$rising < [given 8.6 0 0 0 0.2 5]}]
} -result {1 1}

test flatness-6.4 {linear in x between points} -body {
    set source [::kagtune::flatness_source phi [case r13_sign_change.txt]]
    list [::kagtune::flatness_angle $source 0.2] [format %.6f [::kagtune::flatness_angle $source 0.775]] \
        [::kagtune::flatness_angle $source 1.35]
} -result {2.0 0.000000 -2.0}

test flatness-6.5 {window on the file's span is accepted} -body {
    flatness --theta 0 --phi [case r13_sign_change.txt] --cx 0 --x 0.2 1.35
} -match glob -result "gain_dev_db = *"

test flatness-6.6 {window just past the high end is refused} -body {
    refusal --theta 0 --phi [case r13_sign_change.txt] --cx 0 --x 0.2 1.3501
} -match glob -result "flatness: --phi: window x = 0.2 to 1.3501 lies outside the span of */r13_sign_change.txt, x = 0.2 to 1.35"

test flatness-6.7 {window just past the low end is refused} -body {
    refusal --theta [case theta_constant.txt] --cx 0 --x 0.1999 5
} -match glob -result "flatness: --theta: window x = 0.1999 to 5.0 lies outside the span of */theta_constant.txt, x = 0.2 to 5.0"

test flatness-6.8 {an angle of 89.9 deg is read} -body {
    lindex [::kagtune::flatness_source phi [case below_ninety.txt]] 1
} -result {0.2 89.9 1.35 -2.0}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

test flatness-7.1 {missing theta} -body {
    refusal --cx 0 --x 0.2 5
} -match glob -result "flatness: --theta is required;*"

test flatness-7.2 {missing cx} -body {
    refusal --theta 4 --x 0.2 5
} -match glob -result "flatness: --cx is required;*"

test flatness-7.3 {missing window} -body {
    refusal --theta 4 --cx 0
} -match glob -result "flatness: --x is required;*"

test flatness-7.4 {window with one end} -body {
    refusal --theta 4 --cx 0 --x 0.2
} -match glob -result "flatness: --x needs two values;*"

test flatness-7.5 {garbled window end} -body {
    refusal --theta 4 --cx 0 --x 0.2 5x
} -result {flatness: --x high end is not a number: "5x"}

test flatness-7.6 {window ends reversed} -body {
    refusal --theta 4 --cx 0 --x 5 0.2
} -result "flatness: --x needs 0 < X_LO < X_HI, got 5 0.2"

test flatness-7.7 {window from zero} -body {
    refusal --theta 4 --cx 0 --x 0 5
} -result "flatness: --x needs 0 < X_LO < X_HI, got 0 5"

test flatness-7.8 {option without a value} -body {
    refusal --theta 4 --x 0.2 5 --cx
} -match glob -result "flatness: --cx needs a value;*"

test flatness-7.9 {unknown option} -body {
    refusal --theta 4 --cx 0 --x 0.2 5 --span 60
} -match glob -result {flatness: unknown option "--span";*}

test flatness-7.10 {garbled cx} -body {
    refusal --theta 4 --cx 30f --x 0.2 5
} -result {flatness: --cx is not a number: "30f"}

test flatness-7.11 {negative cx} -body {
    refusal --theta 4 --cx -1 --x 0.2 5
} -result "flatness: --cx must not be negative, got -1.0 fF"

test flatness-7.12 {garbled eps} -body {
    refusal --theta 4 --cx 0 --x 0.2 5 --eps 1%
} -result {flatness: --eps is not a number: "1%"}

test flatness-7.13 {eps of a whole gain} -body {
    refusal --theta 4 --cx 0 --x 0.2 5 --eps -1
} -result "flatness: --eps -1.0 lies outside -1 to 1 (a fraction)"

test flatness-7.14 {theta neither a number nor a file} -body {
    refusal --theta 4deg --cx 0 --x 0.2 5
} -result {flatness: --theta: "4deg" is neither a number nor a file}

test flatness-7.15 {missing angle file} -body {
    refusal --theta 0 --phi [case no_such_file.txt] --cx 0 --x 0.2 5
} -match glob -result {flatness: --phi: "*/no_such_file.txt" is neither a number nor a file}

test flatness-7.16 {garbled angle} -body {
    refusal --theta 0 --phi [case garbled.txt] --cx 0 --x 0.2 1.35
} -match glob -result {flatness: --phi: */garbled.txt:1: angle is not a number: "2deg"}

test flatness-7.17 {line with one number} -body {
    refusal --theta 0 --phi [case one_column.txt] --cx 0 --x 0.2 1.35
} -match glob -result {flatness: --phi: */one_column.txt:1: expected "x angle", got "0.2"}

test flatness-7.18 {line with three numbers} -body {
    refusal --theta [case three_columns.txt] --cx 0 --x 0.2 1.35
} -match glob -result {flatness: --theta: */three_columns.txt:1: expected "x angle", got "0.2 2 7"}

test flatness-7.19 {file without points} -body {
    refusal --theta 0 --phi [case empty.txt] --cx 0 --x 0.2 1.35
} -match glob -result "flatness: --phi: */empty.txt holds 0 points; at least two are needed"

test flatness-7.20 {file with one point} -body {
    refusal --theta 0 --phi [case one_point.txt] --cx 0 --x 0.2 1.35
} -match glob -result "flatness: --phi: */one_point.txt holds 1 points; at least two are needed"

test flatness-7.21 {x given twice} -body {
    refusal --theta 0 --phi [case repeated_x.txt] --cx 0 --x 0.2 1.35
} -match glob -result "flatness: --phi: */repeated_x.txt:3: x = 0.2 given twice"

test flatness-7.22 {NaN angle} -body {
    refusal --theta 0 --phi [case nan_angle.txt] --cx 0 --x 0.2 1.35
} -match glob -result {flatness: --phi: */nan_angle.txt:1: angle is not a number: "nan"}

test flatness-7.23 {angle of 90 deg} -body {
    refusal --theta 0 --phi [case ninety.txt] --cx 0 --x 0.2 1.35
} -match glob -result "flatness: --phi: angle 90.0 deg at */ninety.txt:1 lies outside -90 to 90 deg"

test flatness-7.24 {x of zero in a file} -body {
    refusal --theta 0 --phi [case zero_x.txt] --cx 0 --x 0.2 1.35
} -match glob -result "flatness: --phi: */zero_x.txt:1: x must be positive, got 0"

test flatness-7.25 {single angle of -90 deg} -body {
    refusal --theta 0 --phi -90 --cx 0 --x 0.2 5
} -result "flatness: --phi: angle -90.0 deg lies outside -90 to 90 deg"

test flatness-7.26 {unknown sign mode} -body {
    refusal --theta 4 --cx 0 --x 0.2 5 --signs best
} -result {flatness: --signs must be worst or given, got "best"}

test flatness-7.27 {garbled digit count} -body {
    refusal --theta 4 --cx 0 --x 0.2 5 --digits two
} -result {flatness: --digits must be a whole number from 0 to 6, got "two"}

test flatness-7.28 {a folder in place of a file} -body {
    refusal --theta 0 --phi $::cases --cx 0 --x 0.2 5
} -match glob -result {flatness: --phi: "*/flatness" is neither a number nor a file}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test flatness-8.1 {the command prints one line and exits 0} -body {
    cli --theta 4 --phi -2 --cx 30 --x 0.2 5
} -result {0 {gain_dev_db = 0.89}}

test flatness-8.2 {a refusal exits 1 naming the file} -body {
    lassign [cli --theta 0 --phi [case garbled.txt] --cx 0 --x 0.2 1.35] status output
    list $status [string match "kagtune: flatness: --phi: */garbled.txt:1: *" $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
