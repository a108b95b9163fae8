# ------------------------------------------------------------------------------
# thd.test - coherent THD and in-phase share sums
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set tool [file dirname [file dirname [file normalize [info script]]]]
set project [file dirname $tool]
lappend auto_path [file join $tool lib]
package require kagtune

set kagtune [file join $tool kagtune]
set cases [file join $project tests cases thd]
set scratch [file join $project build tests thd]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc thd {name args} {
    ::kagtune::cmd_thd [list [case $name] --freq 50e6 {*}$args]
}

proc figure {name args} {
    lindex [split [thd $name {*}$args] \n] 0
}

proc refusal {name args} {
    if {[catch {thd $name {*}$args} message]} {
        return [string map [list $::cases CASES] $message]
    }
    return "accepted: $message"
}

proc cli {args} {
    set status [catch {exec [info nameofexecutable] $::kagtune {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status [string map [list $::cases CASES] $output]]
}

proc sum {args} {
    set shares {}
    foreach share $args {
        lappend shares --share $share
    }
    ::kagtune::cmd_thd_sum $shares
}

proc sum_refusal {args} {
    catch {::kagtune::cmd_thd_sum $args} message
    return $message
}

# Lines "key = value" of a thd result as a dict.
proc values {text} {
    set result [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] {
        dict set result $key $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test thd-1.1 {tone with 1% second and 0.5% third harmonic, 8 periods as linearize writes} -body {
    set result [values [thd known_answer.txt]]
    list [dict get $result thd_db] [dict get $result h1] [dict get $result h2] \
        [dict get $result h3] [dict get $result dc]
} -result {-39.03 0.125 0.00125 0.000625 0.9}

test thd-1.2 {hand figure of the known answer} -body {
    format %.2f [expr {20.0 * log10(sqrt(0.01 ** 2 + 0.005 ** 2))}]
} -result -39.03

test thd-1.3 {the same tone, 16 periods of 1024 rows} -body {
    figure known_answer_16.txt --periods 16
} -result "thd_db = -39.03"

test thd-1.4 {the same tone at 20 points a period} -body {
    figure known_answer_20_points.txt --points 20
} -result "thd_db = -39.03"

test thd-1.5 {19 points a period are refused} -body {
    refusal known_answer_20_points.txt --points 19
} -result {thd: --points must be a whole number of at least 20 (harmonic 9 under half the sample rate), got "19"}

test thd-1.6 {the tenth harmonic is not counted} -body {
    figure tenth_harmonic.txt
} -result "thd_db = -40.00"

test thd-1.7 {second value column, then the first} -body {
    list [figure two_columns.txt --column 2] [figure two_columns.txt --column 1] [figure two_columns.txt]
} -result {{thd_db = -39.03} {thd_db = -20.00} {thd_db = -20.00}}

test thd-1.8 {a third value column and column 0 are refused} -body {
    list [refusal two_columns.txt --column 3] [refusal two_columns.txt --column 0]
} -result {{thd: CASES/two_columns.txt holds 2 value column(s); --column 3 is past them} {thd: --column must be a whole number from 1, got "0"}}

test thd-1.9 {command line prints THD, h1 to h9 and DC} -body {
    lassign [cli thd [case known_answer.txt] --freq 50e6] status output
    list $status [llength [split $output \n]] [lindex [split $output \n] 0] \
        [lmap line [split $output \n] {lindex $line 0}]
} -result {0 11 {thd_db = -39.03} {thd_db h1 h2 h3 h4 h5 h6 h7 h8 h9 dc}}

# ------------------------------------------------------------------------------
# The -26 dB and -34 dB bars
# ------------------------------------------------------------------------------

test thd-2.1 {fourth and seventh harmonics just past -26 dB} -body {
    figure past_26.txt
} -result "thd_db = -25.99"

test thd-2.2 {fourth and seventh harmonics just under -26 dB} -body {
    figure under_26.txt
} -result "thd_db = -26.01"

test thd-2.3 {fifth and ninth harmonics just past -34 dB} -body {
    figure past_34.txt
} -result "thd_db = -33.99"

test thd-2.4 {fifth and ninth harmonics just under -34 dB} -body {
    figure under_34.txt
} -result "thd_db = -34.01"

# ------------------------------------------------------------------------------
# Coherence
# ------------------------------------------------------------------------------

test thd-3.1 {8.5 periods are refused} -body {
    refusal non_coherent.txt
} -result {thd: CASES/non_coherent.txt: not coherent: 544 rows span 8.5 periods of 5e+07 Hz, not a whole number}

test thd-3.2 {a step of 65 points a period is refused} -body {
    refusal wrong_step.txt
} -result {thd: CASES/wrong_step.txt: not coherent: mean step 3.07692e-10 s differs from 1/(F*P) = 3.125e-10 s by -1.54e+04 ppm (limit 1 ppm)}

test thd-3.3 {a step 2 ppm long is refused} -body {
    refusal step_past.txt
} -result {thd: CASES/step_past.txt: not coherent: mean step 3.12501e-10 s differs from 1/(F*P) = 3.125e-10 s by 2 ppm (limit 1 ppm)}

test thd-3.4 {a step 0.5 ppm long is accepted} -body {
    figure step_within.txt
} -result "thd_db = -39.03"

test thd-3.5 {a row 0.0011 of a step off the grid is refused} -body {
    refusal uneven_past.txt
} -result {thd: CASES/uneven_past.txt: not coherent: uneven step, row 201 at t = 3.02500344e-07 s lies 0.0011 steps off the grid}

test thd-3.6 {a row 0.0009 of a step off the grid is accepted} -body {
    figure uneven_within.txt
} -result "thd_db = -39.03"

test thd-3.7 {16 periods read as 8 are refused} -body {
    refusal known_answer_16.txt
} -result {thd: CASES/known_answer_16.txt: not coherent: 1024 rows span 16 periods; --periods 8 needs 512 rows (or 513 ending one step past)}

test thd-3.8 {8 periods read as 16 are refused} -body {
    refusal known_answer.txt --periods 16
} -result {thd: CASES/known_answer.txt: not coherent: 513 rows span 8 periods; --periods 16 needs 1024 rows (or 1025 ending one step past)}

test thd-3.9 {12 periods are refused} -body {
    refusal known_answer.txt --periods 12
} -result {thd: --periods must be 8 or 16, got "12"}

test thd-3.10 {the wrong frequency is refused} -body {
    refusal known_answer.txt --freq 25e6
} -result {thd: CASES/known_answer.txt: not coherent: mean step 3.125e-10 s differs from 1/(F*P) = 6.25e-10 s by -5e+05 ppm (limit 1 ppm)}

# ------------------------------------------------------------------------------
# Dead and clipped outputs
# ------------------------------------------------------------------------------

test thd-4.1 {fundamental of 0.99 mV is refused as dead} -body {
    refusal dead.txt
} -result {thd: CASES/dead.txt: dead output: fundamental 0.99 mV peak, under the 1 mV floor}

test thd-4.2 {fundamental of 1.01 mV is accepted} -body {
    figure alive.txt
} -result "thd_db = -40.00"

test thd-4.3 {a flat record is refused as dead} -body {
    refusal flat.txt
} -result {thd: CASES/flat.txt: dead output: flat record at 0.9 V}

test thd-4.4 {a tone clipped at 90% of its peak is refused} -body {
    refusal clipped.txt
} -result {thd: CASES/clipped.txt: clipped output: 15.6% of the points lie within 1% of the swing of the maximum (limit 12%)}

test thd-4.5 {8 of 64 points near the extremes are refused as clipped} -body {
    refusal clip_past.txt
} -result {thd: CASES/clip_past.txt: clipped output: 12.5% of the points lie within 1% of the swing of the maximum (limit 12%)}

test thd-4.6 {7 of 64 points near the extremes are accepted} -body {
    list [::kagtune::thd_clip_fractions [lrange [lindex [::kagtune::thd_read [case clip_under.txt] 1] 1] 0 511]] \
        [figure clip_under.txt]
} -result {{0.109375 0.109375} {thd_db = -36.79}}

test thd-4.7 {a sine puts 4 or 5 of 64 points near each extreme} -body {
    ::kagtune::thd_clip_fractions [lrange [lindex [::kagtune::thd_read [case known_answer.txt] 1] 1] 0 511]
} -result {0.0625 0.078125}

# flat top and flat bottom, in both orders
proc half_clipped {side} {
    set values {}
    for {set index 0} {$index < 64} {incr index} {
        set value [expr {sin(2.0 * acos(-1.0) * $index / 64)}]
        lappend values [expr {$side eq "top" ? min($value, 0.8) : max($value, -0.8)}]
    }
    return $values
}

test thd-4.8 {a flat top alone is refused, naming the maximum} -body {
    catch {::kagtune::thd_clip_check record [half_clipped top]} message
    set message
} -result {record: clipped output: 20.3% of the points lie within 1% of the swing of the maximum (limit 12%)}

test thd-4.9 {a flat bottom alone is refused, naming the minimum} -body {
    catch {::kagtune::thd_clip_check record [half_clipped bottom]} message
    set message
} -result {record: clipped output: 20.3% of the points lie within 1% of the swing of the minimum (limit 12%)}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test thd-5.1 {a missing file is refused} -body {
    refusal absent.txt
} -result {thd: cannot read "CASES/absent.txt"}

test thd-5.2 {a folder is refused} -body {
    catch {::kagtune::cmd_thd [list $::cases --freq 50e6]} message
    string map [list $::cases CASES] $message
} -result {thd: cannot read "CASES"}

test thd-5.3 {a letter in a value is refused} -body {
    refusal garbled.txt
} -result {thd: CASES/garbled.txt:102: garbled line, "9.O1000000e-01" is not a number}

test thd-5.4 {a row cut after its time is refused} -body {
    refusal short_row.txt
} -result {thd: CASES/short_row.txt:102: garbled line of 1 word(s), against 2 in the first row}

test thd-5.5 {nan is refused} -body {
    refusal nan_value.txt
} -result {thd: CASES/nan_value.txt:102: garbled line, "nan" is not a number}

test thd-5.6 {a file without rows is refused} -body {
    refusal empty.txt
} -result {thd: CASES/empty.txt holds no data rows}

test thd-5.7 {the command line fails on a missing file} -body {
    cli thd [case absent.txt] --freq 50e6
} -result {1 {kagtune: thd: cannot read "CASES/absent.txt"}}

test thd-5.8 {missing, garbled and negative frequencies are refused} -body {
    list [catch {::kagtune::cmd_thd [list [case known_answer.txt]]} first] $first \
        [refusal known_answer.txt --freq 50meg] [refusal known_answer.txt --freq -50e6]
} -result {1 {thd: --freq is required; usage: thd FILE --freq F ?--periods 8|16? ?--points P? ?--column C?} {thd: --freq is not a number: "50meg"} {thd: --freq must be positive, got -50e6}}

test thd-5.9 {no file, two files and an unknown option are refused} -body {
    list [catch {::kagtune::cmd_thd {--freq 50e6}} first] $first \
        [catch {::kagtune::cmd_thd [list a.txt b.txt --freq 50e6]} second] $second \
        [refusal known_answer.txt --window hann]
} -result {1 {thd: one record file expected, got 0; usage: thd FILE --freq F ?--periods 8|16? ?--points P? ?--column C?} 1 {thd: one record file expected, got 2; usage: thd FILE --freq F ?--periods 8|16? ?--points P? ?--column C?} {thd: unknown option "--window"; usage: thd FILE --freq F ?--periods 8|16? ?--points P? ?--column C?}}

# ------------------------------------------------------------------------------
# Shares summed in phase
# ------------------------------------------------------------------------------

# -34 + 20 log10(2) = -27.98 dB; -34 + 20 log10(3) = -24.46 dB.
test thd-6.1 {-34 dB at twice OUT's swing, alone} -body {
    sum -34@2
} -result "thd_sum_db = -27.98"

test thd-6.2 {-34 dB at twice OUT's swing with -34 dB at OUT} -body {
    sum -34@2 -34
} -result "thd_sum_db = -24.46"

# 4.8 mV of DDCC2 harmonics on 125 mV at OUT, against 5 mV on its own 250 mV:
# -34 + 20 log10(1.92) = -28.33 dB, and -34 + 20 log10(2.92) = -24.69 dB.
test thd-6.3 {the issue's figures: -28.3 dB alone, -24.7 dB with DDCC1} -body {
    list [sum -34@1.92] [sum -34@1.92 -34]
} -result {{thd_sum_db = -28.33} {thd_sum_db = -24.69}}

# 2 * 0.00631 + 0.01 + 0.01585 = 0.03847, so -28.30 dB.
test thd-6.4 {unequal shares in both orders} -body {
    list [sum -44@2 -40 -36] [sum -36 -40 -44@2]
} -result {{thd_sum_db = -28.30} {thd_sum_db = -28.30}}

test thd-6.5 {garbled shares are refused} -body {
    list [sum_refusal --share -34@] [sum_refusal --share abc] [sum_refusal --share -34@2@3] \
        [sum_refusal --share nan] [sum_refusal --share -34@0] [sum_refusal --share -34@-1] \
        [sum_refusal --share]
} -result {{thd_sum: --share "-34@" is garbled; expected DB or DB@REF} {thd_sum: --share "abc" is garbled; expected DB or DB@REF} {thd_sum: --share "-34@2@3" is garbled; expected DB or DB@REF} {thd_sum: --share "nan" is garbled; expected DB or DB@REF} {thd_sum: --share "-34@0": REF must be positive} {thd_sum: --share "-34@-1": REF must be positive} {thd_sum: --share needs a value; usage: thd_sum --share DB[@REF] ?--share DB[@REF] ...?}}

test thd-6.6 {no share and an unknown option are refused} -body {
    list [sum_refusal] [sum_refusal --shares -34]
} -result {{thd_sum: no share given; usage: thd_sum --share DB[@REF] ?--share DB[@REF] ...?} {thd_sum: unknown option "--shares"; usage: thd_sum --share DB[@REF] ?--share DB[@REF] ...?}}

test thd-6.7 {the command line sums, and fails on a garbled share} -body {
    list [cli thd_sum --share -34@2 --share -34] [cli thd_sum --share -34dB]
} -result {{0 {thd_sum_db = -24.46}} {1 {kagtune: thd_sum: --share "-34dB" is garbled; expected DB or DB@REF}}}

# ------------------------------------------------------------------------------
# Second computation: ngspice fourier
# ------------------------------------------------------------------------------

# fourier runs on the transient itself, over its last period; the tool reads
# the last 8 periods after linearize. Both count harmonics 2 to 9.
test thd-7.1 {ngspice fourier agrees within 0.5 dB} -body {
    set log [file join $::scratch fourier.log]
    set channel [open [file join $::scratch .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $::scratch
    set status [catch {exec ngspice -b [case fourier.spice] > $log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message"
    }
    set text [::kagtune::read_text $log]
    if {![regexp {No\. Harmonics: (\d+), THD: (\S+) %} $text -> harmonics percent]} {
        error "no fourier THD line in $log"
    }
    set spice [expr {20.0 * log10($percent / 100.0)}]
    set tool [dict get [::kagtune::thd_measure [file join $::scratch thd_fourier.txt] 50e6 8 64 1] thd_db]
    list $harmonics [expr {abs($spice - $tool) <= 0.5}] [format "%.2f %.2f" $spice $tool]
} -result {10 1 {-29.46 -29.46}}

# ------------------------------------------------------------------------------
# Records and help
# ------------------------------------------------------------------------------

test thd-8.1 {the committed records are the generator's} -body {
    set folder [file join $::scratch generated]
    exec [info nameofexecutable] [case generate.tcl] $folder
    set stale {}
    foreach path [lsort [glob -directory $folder *.txt]] {
        set name [file tail $path]
        if {![file exists [case $name]]
                || [::kagtune::read_text $path] ne [::kagtune::read_text [case $name]]} {
            lappend stale $name
        }
    }
    list [llength [glob -directory $folder *.txt]] $stale
} -result {25 {}}

test thd-9.1 {help of both commands} -body {
    lassign [cli thd --help] thd_status thd_help
    lassign [cli thd_sum --help] sum_status sum_help
    list $thd_status [string match "*more than 12% of its points*" $thd_help] \
        $sum_status [string match "*thd_sum_db = 20*log10*" $sum_help]
} -result {0 1 0 1}

cleanupTests
