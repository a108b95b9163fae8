# ------------------------------------------------------------------------------
# wake.test - bias cell wake time against hand figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set tool [file dirname [file dirname [file normalize [info script]]]]
set project [file dirname $tool]
lappend auto_path [file join $tool lib]
package require kagtune

set kagtune [file join $tool kagtune]
set cases [file join $project tests cases wake]
set scratch [file join $project build tests wake]
file delete -force $scratch
file mkdir $scratch

# Real tt, 27 C tables: kept when valid, built otherwise.
set tables [file join $project build tables]
set grids [dict create]
foreach device $::kagtune::devices {
    dict set grids $device [::kagtune::table_grid $device]
}
puts [join [::kagtune::build_tables $::kagtune::devices tt 27 $grids [::kagtune::core_count] $tables \
    "kagtune tables (from wake.test)"] \n]

proc case {name} {
    return [file join $::cases $name]
}

proc predict {netlist spec {wiring ""}} {
    if {$wiring ne ""} {
        set wiring [case $wiring]
    }
    return [::kagtune::wake_predict [case $netlist] [case $spec] $wiring "" $::tables]
}

proc refusal {netlist spec args} {
    catch {::kagtune::cmd_wake [list [case $netlist] --spec [case $spec] --dir $::tables {*}$args]} message
    return $message
}

proc cli {args} {
    set status [catch {exec [info nameofexecutable] $::kagtune wake {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# Capacitance and time of the record of that kind and name.
proc row {result kind name} {
    foreach row [dict get $result rows] {
        if {[lindex $row 0] eq $kind && [lindex $row 1] eq $name} {
            return [lrange $row 2 3]
        }
    }
    error "no $kind row for $name"
}

proc near {value reference {tolerance 1e-9}} {
    return [expr {abs($value - $reference) <= $tolerance * max(abs($reference), 1e-30)}]
}

# MIM of the kit's continuous model at tt: 2 fF/um2 over W and L grown by 0.15 um
proc mim {w l {count 1}} {
    return [expr {2e-15 * ($w + 0.15) * ($l + 0.15) * $count}]
}

# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

test wake-1.1 {MIM-only node: exact C, and the resistor on it adds nothing} -body {
    lassign [row [predict mim_cell.spice mim_hand.spec] charge NA] farads seconds
    set hand [mim 20 10]
    list [near $farads $hand] [near $seconds [expr {$hand * 0.45 / 2e-5}]]
} -result {1 1}

test wake-1.2 {a MIM between two nodes charges both, m = 2 counted} -body {
    lassign [row [predict mim_cell.spice mim_hand.spec] loop NB] farads seconds
    set hand [mim 15 15 2]
    list [near $farads $hand] [near $seconds [expr {$hand / 1.6e-4 * log(1 / 0.02)}]]
} -result {1 1}

test wake-1.3 {wake time is the charge plus the loop} -body {
    set result [predict mim_cell.spice mim_hand.spec]
    set hand [expr {[mim 20 10] * 0.45 / 2e-5 + [mim 15 15 2] / 1.6e-4 * log(50)}]
    list [near [dict get $result bias] $hand] [dict get $result slow]
} -result {1 0.0}

test wake-1.4 {printed figures: C in fF, times in ns, four digits} -body {
    ::kagtune::cmd_wake [list [case mim_cell.spice] --spec [case mim_hand.spec]]
} -result [join [list \
    "charge NA         c_ff = 409        t_ns = 9.204" \
    "loop   NB         c_ff = 918.1      t_ns = 22.45" \
    "t_bias_pred_ns = 31.65"] \n]

test wake-1.5 {settle defaults to 0.02} -body {
    set result [predict mim_cell.spice loops_ab.spec]
    near [lindex [row $result loop NA] 1] [expr {[mim 20 10] / 2e-5 * log(50)}]
} -result 1

# ------------------------------------------------------------------------------
# Transistor capacitance
# ------------------------------------------------------------------------------

# The gate node of XM1 is simulated alone at its op record. BSIM4's cgg
# leaves out the overlaps, which the tables add, so cgso and cgdo are
# added to it here as well.
test wake-2.1 {gate node within 10% of a second ngspice .op} -body {
    set spec [::kagtune::wake_spec [case fet_gate.spec]]
    set op [dict get $spec ops xm1]
    set cell [::kagtune::wake_netlist [case fet_cell.spice]]
    set device [lindex [dict get $cell devices] 0]
    set model [dict get $device model]
    set deck [list "* wake gate check" ".lib [::kagtune::kit_file library] tt" ".temp 27" \
        "xm1 d g 0 b $model l=[dict get $device l] w=[dict get $device w] nf=[dict get $device nf]" \
        "vg g 0 [dict get $op vgs]" "vd d 0 [dict get $op vds]" "vb b 0 [expr {-[dict get $op vsb]}]" \
        ".control" "set num_threads=1" "op" \
        "print @m.xm1.m$model\[cgg\] @m.xm1.m$model\[cgso\] @m.xm1.m$model\[cgdo\]" ".endc" ".end" ""]
    set results [::kagtune::run_pool [list [dict create name gate deck [join $deck \n]]] 1 \
        [file join $scratch run]]
    if {[dict get $results gate status] ne "ok"} {
        error [dict get $results gate message]
    }
    set log [::kagtune::read_text [file join [dict get $results gate folder] gate.log]]
    set reference 0.0
    foreach quantity {cgg cgso cgdo} {
        if {![regexp "@m.xm1.m$model\\\[$quantity\\\] = (\\S+)" $log -> value]} {
            error "no $quantity in the .op log"
        }
        set reference [expr {$reference + abs($value)}]
    }
    set farads [lindex [row [predict fet_cell.spice fet_gate.spec] loop G1] 0]
    set error [expr {($farads - $reference) / $reference}]
    puts [format "G1: wake %.4g fF, ngspice %.4g fF, error %+.1f%%" [expr {$farads * 1e15}] \
        [expr {$reference * 1e15}] [expr {100 * $error}]]
    expr {abs($error) <= 0.10 ? "within" : [format "off %+.1f%%" [expr {100 * $error}]]}
} -result within

test wake-2.2 {diode node: pfet gate and drain at magnitudes, native drain, each at W/nf} -body {
    set pfet [list -l 0.35 -w 4 -vgs 0.7 -vds 0.7 -vsb 0 -dir $tables]
    set native [list -l 0.6 -w 5 -vgs 0.5 -vds 0.9 -vsb 0 -dir $tables]
    set hand [expr {8 * ([::kagtune::lookup pfet_01v8_lvt tt 27 cgg_w {*}$pfet] \
        + [::kagtune::lookup pfet_01v8_lvt tt 27 cdd_w {*}$pfet]) \
        + 10 * [::kagtune::lookup nfet_03v3_nvt tt 27 cdd_w {*}$native]}]
    lassign [row [predict fet_cell.spice fet_diode.spec] charge D2] farads seconds
    list [near $farads $hand] [near $seconds [expr {$hand * 0.7 / 1e-5}]]
} -result {1 1}

# ------------------------------------------------------------------------------
# Loop and slow nodes
# ------------------------------------------------------------------------------

test wake-3.1 {the slowest loop is taken, records in either order} -body {
    set forward [predict mim_cell.spice loops_ab.spec]
    set backward [predict mim_cell.spice loops_ba.spec]
    set slowest [expr {[mim 20 10] / 2e-5 * log(50)}]
    set charge [expr {[mim 20 10] * 0.45 / 2e-5}]
    list [near [dict get $forward loop] $slowest] [near [dict get $backward loop] $slowest] \
        [near [dict get $forward bias] [expr {$charge + $slowest}]] \
        [near [dict get $backward bias] [dict get $forward bias]]
} -result {1 1 1 1}

test wake-3.2 {slow node starting just inside its tolerance takes no time} -body {
    set result [predict mim_cell.spice slow_under.spec]
    list [row $result slow XR] [dict get $result bias]
} -result {{5e-12 0.0} 0.0}

test wake-3.3 {slow node just outside, from either side} -body {
    set result [predict mim_cell.spice slow_over.spec]
    set hand [expr {3000 * 5e-12 * log(0.00201 / 0.002)}]
    list [near [lindex [row $result slow XR] 1] $hand] [near [lindex [row $result slow XS] 1] $hand] \
        [near [dict get $result bias] $hand]
} -result {1 1 1}

test wake-3.4 {a slow node recovers after the loop has settled} -body {
    set result [predict mim_cell.spice slow_wins.spec]
    set charge [expr {[mim 20 10] * 0.45 / 2e-5}]
    set slow [expr {1e4 * 1e-11 * log(10)}]
    list [near [dict get $result slow] $slow] [expr {[dict get $result loop] < $slow}] \
        [near [dict get $result bias] [expr {$charge + [dict get $result loop] + $slow}]]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Extracted wiring
# ------------------------------------------------------------------------------

test wake-4.1 {extracted C elements add to the nodes they touch} -body {
    set result [predict mim_cell.spice mim_hand.spec mim_wiring.spice]
    list [near [lindex [row $result charge NA] 0] [expr {[mim 20 10] + 2.5e-15 + 1.2e-15}]] \
        [near [lindex [row $result loop NB] 0] [expr {[mim 15 15 2] + 1.2e-15 + 0.75e-15}]]
} -result {1 1}

test wake-4.2 {a wiring file of another cell is refused} -body {
    ::kagtune::wake_predict [case fet_cell.spice] [case fet_gate.spec] [case mim_wiring.spice] "" $tables
} -returnCodes error -match glob -result {wiring *mim_wiring.spice has no subcircuit kag_wake_fet}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test wake-5.1 {a node held by resistors alone has no capacitance} -body {
    refusal mim_cell.spice missing_cap.spec
} -match glob -result {*missing_cap.spec:6: loop NR: missing node capacitance: no gate, drain, source or MIM plate of kag_wake_mim is on it}

test wake-5.2 {a node the cell does not have} -body {
    refusal mim_cell.spice unknown_node.spec
} -match glob -result {*unknown_node.spec:5: charge NQ: missing node capacitance: kag_wake_mim has no net of that name}

test wake-5.3 {a device on the node with no op record} -body {
    refusal fet_cell.spice no_op.spec
} -match glob -result {*no_op.spec:6: charge D2: XM3 (*fet_cell.spice:11) is on the node but has no op record}

test wake-5.4 {zero or negative current, gm, r, c and settle} -body {
    lmap spec {zero_current negative_gm zero_r negative_c zero_settle} {
        regsub {^.*/} [refusal mim_cell.spice $spec.spec] ""
    }
} -result {{zero_current.spec:5: charge NA: current must be positive, given 0} {negative_gm.spec:5: loop NB: gm must be positive, given -0.0001} {zero_r.spec:5: slow XR: r must be positive, given 0} {negative_c.spec:5: slow XR: c must be positive, given -5e-12} {zero_settle.spec:6: settle must lie between 0 and 1, given 0}}

test wake-5.5 {garbled netlists, each line named} -body {
    lmap netlist {no_subckt no_ends unknown_model short_device bad_width bad_length bad_fingers} {
        regsub -all {[^ ]*/} [refusal $netlist.spice mim_hand.spec] ""
    }
} -result {{netlist no_subckt.spice holds no .subckt} {no_ends.spice:4: subcircuit kag_wake_mim has no .ends} {unknown_model.spice:6: XM1 uses the unknown model sky130_fd_pr__nfet_01v8 (known: sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8_lvt, sky130_fd_pr__nfet_03v3_nvt, sky130_fd_pr__res_high_po_0p69, sky130_fd_pr__res_xhigh_po_0p69, sky130_fd_pr__cap_mim_m3_1)} {short_device.spice:6: unparsed device line: XR1 has 2 nets before its model, sky130_fd_pr__res_high_po_0p69 takes 3} {bad_width.spice:5: W of XC1 is no positive number: "2O"} {bad_length.spice:6: L of XR1 is no positive number: "{rlen}"} {bad_fingers.spice:6: NF of XM1 is no whole count: "2.5"}}

test wake-5.6 {garbled spec lines} -body {
    lmap spec {unknown_record missing_value stranger_op rail} {
        regsub {^.*/} [refusal mim_cell.spice $spec.spec] ""
    }
} -result {{unknown_record.spec:6: unknown record "slew" (records: corner, op, charge, loop, slow, settle)} {missing_value.spec:5: charge NA: current has no value} {stranger_op.spec:5: op XM7 names no device of kag_wake_mim} {rail.spec:5: loop VDD: VDD is a rail and is never charged}}

test wake-5.7 {missing netlist, spec and wiring files} -body {
    list [regsub {^(\S+) \S*/} [refusal none.spice mim_hand.spec] {\1 }] \
        [regsub {^(\S+) \S*/} [refusal mim_cell.spice none.spec] {\1 }] \
        [regsub {^(\S+) \S*/} [refusal mim_cell.spice mim_hand.spec --wiring [case none.spice]] {\1 }]
} -result {{netlist none.spice does not exist} {spec none.spec does not exist} {wiring none.spice does not exist}}

test wake-5.8 {a missing table gives the lookup's own error} -body {
    ::kagtune::wake_predict [case fet_cell.spice] [case fet_gate.spec] "" "" [file join $scratch none]
} -returnCodes error -match glob -result {*fet_gate.spec:5: XM1: table *none/nfet_01v8_lvt_tt_27.tsv does not exist; run kagtune tables}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test wake-6.1 {wake command prints one line a node and the wake time last} -body {
    # 9.204 ns of charge, 22.45 ns of loop and 1e4 x 1e-11 x ln 10 = 230.3 ns of slow node
    lassign [cli [case mim_cell.spice] --spec [case slow_wins.spec] --dir $tables] status output
    list $status [llength [split $output \n]] [lindex [split $output \n] end]
} -result {0 4 {t_bias_pred_ns = 261.9}}

test wake-6.2 {wake command exits non-zero naming what is wrong} -body {
    lassign [cli [case mim_cell.spice] --spec [case zero_current.spec]] status output
    list $status [regsub {kagtune: \S*/} $output {kagtune: }]
} -result {1 {kagtune: zero_current.spec:5: charge NA: current must be positive, given 0}}

test wake-6.3 {wake command needs its spec} -body {
    cli [case mim_cell.spice]
} -match glob -result {1 {kagtune: wake: --spec is required; usage: kagtune wake NETLIST*}}

cleanupTests
