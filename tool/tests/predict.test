# ------------------------------------------------------------------------------
# predict.test - predicted gm and ID, and operating point dumps
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set tool [file dirname [file dirname [file normalize [info script]]]]
set project [file dirname $tool]
lappend auto_path [file join $tool lib]
package require kagtune

set kagtune [file join $tool kagtune]
set tables [file join $project build tables]
set cases [file join $project tests cases kagtune_predict]
set decks [file join $project tests cases opdump]
set scratch [file join $project build tests predict]
file delete -force $scratch
file mkdir $scratch

proc ops {name} {
    return [file join $::cases $name]
}

proc refusal {name} {
    catch {::kagtune::predict_text [::kagtune::ops_read [ops $name]] $::tables $name} message
    return $message
}

# predicted.tsv rows as a dict "instance quantity" -> value
proc predicted {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(#|device\tquantity|$)} $line]} {
            continue
        }
        lassign [split $line \t] instance quantity value
        dict set values "$instance $quantity" $value
    }
    return $values
}

proc ask {device quantity args} {
    return [::kagtune::lookup $device tt 27 $quantity {*}$args -dir $::tables]
}

proc near {value reference {tolerance 1e-5}} {
    return [expr {abs($value - $reference) <= $tolerance * max(abs($reference), 1e-30)}]
}

# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

test predict-1.1 {known rows give the lookup's ID and gm} -body {
    set values [predicted [::kagtune::predict_text [::kagtune::ops_read [ops known.tsv]] $tables known]]
    set pfet [list -l 0.5 -vds 0.8 -vsb 0 -vgs 0.7]
    set nfet [list -l 0.5 -vds 0.6 -vsb 0.2 -vgs 0.9]
    set pid [expr {[ask pfet_01v8_lvt ID_W {*}$pfet] * 5}]
    set nid [expr {[ask nfet_01v8_lvt ID_W {*}$nfet] * 10}]
    list [near [dict get $values "xo1.xm1 id"] $pid] \
        [near [dict get $values "xo1.xm1 gm"] [expr {[ask pfet_01v8_lvt gm_id {*}$pfet] * $pid}]] \
        [near [dict get $values "xo1.xm2 id"] $nid] \
        [near [dict get $values "xo1.xm2 gm"] [expr {[ask nfet_01v8_lvt gm_id {*}$nfet] * $nid}]] \
        [dict get $values "R@VC=0.75 r"]
} -result {1 1 1 1 2100}

test predict-1.2 {pfet ID is positive, as ngspice prints @m[id]} -body {
    set values [predicted [::kagtune::predict_text [::kagtune::ops_read [ops known.tsv]] $tables known]]
    expr {[dict get $values "xo1.xm1 id"] > 0}
} -result 1

test predict-1.3 {a finger width in another bin is noted} -body {
    set text [::kagtune::predict_text [::kagtune::ops_read [ops known.tsv]] $tables known]
    regexp -all -inline -line {^# xo1\.\S+: .*$} $text
} -result {{# xo1.xm2: W/nf 2.5 um is in bin nlowvt_model.29, the table was made in bin nlowvt_model.13}}

test predict-1.4 {predict command writes the file checks/predict reads} -body {
    set out [file join $scratch known_predicted.tsv]
    exec [info nameofexecutable] $kagtune predict --ops [ops known.tsv] --out $out --dir $tables
    set lines [split [string trimright [::kagtune::read_text $out] \n] \n]
    lrange $lines 2 end
} -match regexp -result {^\{device\tquantity\tvalue\} \{xo1.xm1\tgm\t[0-9.e-]+\} \{xo1.xm1\tid\t[0-9.e-]+\} \{xo1.xm2\tgm\t[0-9.e-]+\} \{xo1.xm2\tid\t[0-9.e-]+\} \{R@VC=0.75\tr\t2100\}$}

# ------------------------------------------------------------------------------
# Refused ops files
# ------------------------------------------------------------------------------

test predict-2.1 {a missing ops file} -body {
    refusal absent.tsv
} -match glob -result {ops file */absent.tsv does not exist}

test predict-2.2 {a field that is not a number} -body {
    refusal garbled.tsv
} -match glob -result {*/garbled.tsv:4: vgs of xo1.xm1 is not a number: "0.7x"}

test predict-2.3 {a device row short of a field} -body {
    refusal short_row.tsv
} -match glob -result {*/short_row.tsv:4: a device row has 11 fields (kind instance model w l nf vgs vds vsb corner temp), this one 10: *}

test predict-2.4 {an unknown device} -body {
    refusal unknown_device.tsv
} -match glob -result {*/unknown_device.tsv:4: xo1.xm1: device nfet_01v8 is not known (known: nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt)}

test predict-2.5 {VDS just past the grid} -body {
    refusal past_vds.tsv
} -match glob -result {*/past_vds.tsv:4: xo1.xm1: pfet_01v8_lvt: vds 1.801 V is outside the table grid 0.05..1.8 V}

test predict-2.6 {L just past the grid} -body {
    refusal past_l.tsv
} -match glob -result {*/past_l.tsv:4: xo1.xm1: nfet_01v8_lvt: l 4.201 um is outside the table grid 0.15..4.2 um}

test predict-2.7 {VSB just past the grid} -body {
    refusal past_vsb.tsv
} -match glob -result {*/past_vsb.tsv:4: xo1.xm1: pfet_01v8_lvt: vsb 0.601 V is outside the table grid 0..0.6 V}

test predict-2.8 {signed pfet voltages} -body {
    refusal signed_pfet.tsv
} -match glob -result {*/signed_pfet.tsv:4: xo1.xm1: VGS -0.7 V is negative; ops voltages are magnitudes for both types}

test predict-2.9 {no rows} -body {
    refusal empty.tsv
} -match glob -result {ops file */empty.tsv holds no rows}

test predict-2.10 {one instance twice} -body {
    refusal twice.tsv
} -match glob -result {*/twice.tsv:5: xo1.xm1 is given twice (first at */twice.tsv:4)}

test predict-2.11 {an unknown row kind} -body {
    refusal unknown_kind.tsv
} -match glob -result {*/unknown_kind.tsv:4: row kind "cap" is not device or r: "cap*C1*1e-12"}

test predict-2.12 {predict command fails on a missing file} -body {
    list [catch {exec [info nameofexecutable] $kagtune predict --ops [ops absent.tsv] 2>@1} output] \
        [regexp {^kagtune: ops file \S+absent.tsv does not exist} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Deck reading
# ------------------------------------------------------------------------------

test opdump-3.1 {the device inside a subcircuit gets its ngspice name} -body {
    ::kagtune::deck_devices [file join $decks one_pfet.spice]
} -result {{xo1.xm1 m.xo1.xm1.msky130_fd_pr__pfet_01v8_lvt pfet_01v8_lvt}}

test opdump-3.2 {a deck with its own control block} -body {
    ::kagtune::deck_devices [file join $decks with_control.spice]
} -returnCodes error -match glob -result {*/with_control.spice holds a .control block; opdump adds its own}

test opdump-3.3 {an undefined subcircuit} -body {
    ::kagtune::deck_devices [file join $decks undefined_subckt.spice]
} -returnCodes error -result {subcircuit kag_absent of xo1 is not defined in the deck}

test opdump-3.4 {a missing deck} -body {
    ::kagtune::deck_devices [file join $decks absent.spice]
} -returnCodes error -match glob -result {deck */absent.spice does not exist}

test opdump-3.5 {device lists that differ, in both orders} -body {
    list [catch {::kagtune::opdump_compare {m.x1.a m.x1.b} {m.x1.a}} first] $first \
        [catch {::kagtune::opdump_compare {m.x1.a} {m.x1.a m.x1.b}} second] $second \
        [catch {::kagtune::opdump_compare {m.x1.a m.x1.b} {m.x1.a m.x1.b}}]
} -result {1 {opdump: devices differ; not built by ngspice: m.x1.b} 1 {opdump: devices differ; built by ngspice but not found in the deck: m.x1.b} 0}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

# The one-pfet deck sits between table points in VDS and VSB; its .op is
# compared with the prediction of the same device.
test opdump-4.1 {opdump of one pfet agrees with the table within 5%, and checks/predict passes} -body {
    set op [file join $scratch one_pfet_op.txt]
    set predicted [file join $scratch one_pfet_predicted.tsv]
    exec [info nameofexecutable] $kagtune opdump --deck [file join $decks one_pfet.spice] --out $op \
        --run [file join $scratch run]
    exec [info nameofexecutable] $kagtune predict --ops [ops one_pfet.tsv] --out $predicted --dir $tables
    set simulated [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} [::kagtune::read_text $op]] {
        dict set simulated $name $value
    }
    set values [predicted [::kagtune::read_text $predicted]]
    set report {}
    foreach quantity {gm id} {
        set reference [dict get $simulated xo1.xm1.$quantity]
        set value [dict get $values "xo1.xm1 $quantity"]
        set error [expr {abs($value - $reference) / abs($reference)}]
        puts [format "one pfet %s table %.4g op %.4g error %.2f%%" $quantity $value $reference [expr {100 * $error}]]
        lappend report $quantity [expr {$error <= 0.05 ? "within" : "off"}]
    }
    lappend report [catch {exec python3 [file join $project checks predict] $predicted $op} output]
    puts $output
    set report
} -result {gm within id within 0}

test opdump-4.2 {a quantity ngspice does not print is refused} -body {
    ::kagtune::opdump [file join $decks one_pfet.spice] [file join $scratch bogus_op.txt] {gm vbogus} \
        [file join $scratch bogus]
} -returnCodes error -match glob -result {opdump: *vbogus*}

cleanupTests
