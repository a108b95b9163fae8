# ==============================================================
# kag_ddcc_budget.tcl -- kag_ddcc headroom arithmetic and margin reading
# ==============================================================

package require kagtune

namespace eval ::ddccbudget {
    variable bar 0.05
}

# --------------------------------------------------------------
# Stacks from levels
# --------------------------------------------------------------

# Each stack's VDS - VDSAT less the bar per device, at the extreme of its
# swing, from levels in volts: vdd, x0, swing_in, swing_x, gain (OUT over
# IN), vgs_pair and sat_pair (the input device), sat_tail and sat_casc
# (tail and its cascode), vsg_load (mirror diode), sat_out (MP5),
# sat_sink and sat_sinkc (sink and its cascode). DDCC1 has pair B at X0,
# DDCC2 has both pairs about VREF. Returns the rows, a list of stack and
# margin, and the common source of each pair at its lowest gate.
proc ::ddccbudget::stacks {use levels} {
    variable bar
    foreach key {vdd x0 swing_in swing_x gain vgs_pair sat_pair sat_tail sat_casc
                 vsg_load sat_out sat_sink sat_sinkc} {
        if {![dict exists $levels $key] || ![finite [dict get $levels $key]]} {
            return -code error "headroom levels: $key missing or not a number"
        }
        set $key [dict get $levels $key]
    }
    if {$use ni {ddcc1 ddcc2}} {
        return -code error "headroom levels: use $use is neither ddcc1 nor ddcc2"
    }
    set vref [expr {$vdd / 2}]
    set low_a [expr {$vref - $swing_in}]
    set high_a [expr {$vref + $gain * $swing_in}]
    if {$use eq "ddcc1"} {
        set low_b [expr {$x0 - $swing_x}]
        set high_b [expr {$x0 + $swing_x}]
    } else {
        set low_b $low_a
        set high_b [expr {$vref + $swing_in}]
    }
    set source_a [expr {$low_a - $vgs_pair}]
    set source_b [expr {$low_b - $vgs_pair}]
    set tail_need [expr {$sat_tail + $sat_casc + 2 * $bar}]
    set drain [expr {$vdd - $vsg_load}]
    set out_high [expr {$vref + $gain * $swing_in}]
    set out_low [expr {$vref - $gain * $swing_in}]
    set rows [list \
        "tail A" [expr {$source_a - $tail_need}] \
        "tail B" [expr {$source_b - $tail_need}] \
        "pair A" [expr {$drain - ($high_a - $vgs_pair) - $sat_pair - $bar}] \
        "pair B" [expr {$drain - ($high_b - $vgs_pair) - $sat_pair - $bar}] \
        "output pfet" [expr {$vdd - $out_high - $sat_out - $bar}] \
        "sink" [expr {$out_low - $sat_sink - $sat_sinkc - 2 * $bar}]]
    return [dict create rows $rows sources [list A $source_a B $source_b]]
}

# --------------------------------------------------------------
# Simulated margins
# --------------------------------------------------------------

# a finite number, as the tool's option reader takes one
proc ::ddccbudget::finite {value} {
    return [expr {![catch {::kagtune::number value $value}]}]
}

# Reads ngspice's lines "point D1 D2" and "device NAME VDS VDSAT" and
# returns, for each device, its least |VDS| - |VDSAT| and the point where
# it falls (the first on a tie). Every device must be read.
proc ::ddccbudget::least_margins {text devices label} {
    set worst [dict create]
    set where ""
    foreach line [split $text \n] {
        if {[regexp {^point (\S+) (\S+)$} $line -> d1 d2]} {
            if {![finite $d1] || ![finite $d2]} {
                return -code error "margins $label: unparsed line \"$line\""
            }
            set where [format "IN %+.0f X %+.0f mV" [expr {1000 * $d1}] [expr {1000 * $d2}]]
        } elseif {[regexp {^device (\S+) (\S+) (\S+)$} $line -> device vds sat]} {
            if {![finite $vds] || ![finite $sat]} {
                return -code error "margins $label: unparsed line \"$line\""
            }
            if {$where eq ""} {
                return -code error "margins $label: device line before any point"
            }
            set margin [expr {abs($vds) - abs($sat)}]
            if {![dict exists $worst $device] || $margin < [lindex [dict get $worst $device] 0]} {
                dict set worst $device [list $margin $where]
            }
        }
    }
    foreach device $devices {
        if {![dict exists $worst $device]} {
            return -code error "margins $label: no line for $device"
        }
    }
    return $worst
}

# A margin short of the bar, as the report marks it.
proc ::ddccbudget::short {margin} {
    variable bar
    return [expr {$margin < $bar}]
}

# --------------------------------------------------------------
# Bench figures against the rows' bars
# --------------------------------------------------------------

# met, missed, or empty for a figure without a bar (V1's own gain error,
# the unity-gain frequencies, the lag figures)
proc ::ddccbudget::verdict {key value} {
    switch -glob -- $key {
        theta_deg       { set ok [expr {abs($value) <= 3}] }
        gain_err_v1_*   { return "" }
        gain_err_*      { set ok [expr {abs($value) <= 0.5}] }
        pm_*            { set ok [expr {$value >= 60}] }
        idd_ddcc2_ma    { set ok [expr {$value <= 0.75}] }
        idd_ddcc1_ma    { set ok [expr {$value <= 0.40}] }
        cx_v2_ff        { set ok [expr {$value <= 30}] }
        default         { return "" }
    }
    return [expr {$ok ? "met" : "missed"}]
}
