# ------------------------------------------------------------------------------
# devices.test - model bins and size refusals
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set tool [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $tool lib]
package require kagtune

set kagtune [file join $tool kagtune]
set scratch [file join [file dirname $tool] build tests devices]
file mkdir $scratch

proc refusal {device l w {kit sky130}} {
    catch {::kagtune::device_check $device $l $w $kit} message
    return $message
}

proc cli {args} {
    global kagtune
    set status [catch {exec [info nameofexecutable] $kagtune {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# A scratch kit holding one models file, for broken or gapped bins.
proc scratch_kit {name text} {
    global scratch
    set root [file join $scratch $name]
    set folder [file join $root sky130A libs.tech combined continuous]
    file mkdir $folder
    set channel [open [file join $folder models_fet.spice] w]
    puts -nonewline $channel $text
    close $channel
    return $root
}

proc with_pdk_root {root body} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set status [catch {uplevel 1 $body} result]
    set ::env(PDK_ROOT) $saved
    return -code $status $result
}

# ------------------------------------------------------------------------------
# Limits read from the kit
# ------------------------------------------------------------------------------

test devices-1.1 {nfet_01v8_lvt starts at 0.15 um} -body {
    dict get [::kagtune::device_limits nfet_01v8_lvt] lmin
} -result 0.15

test devices-1.2 {pfet_01v8_lvt starts at 0.35 um} -body {
    format %.6g [dict get [::kagtune::device_limits pfet_01v8_lvt] lmin]
} -result 0.35

test devices-1.3 {nfet_03v3_nvt spans 0.5 to 0.908 um} -body {
    set limits [::kagtune::device_limits nfet_03v3_nvt]
    format "%.6g %.6g" [dict get $limits lmin] [dict get $limits lmax]
} -result {0.5 0.908}

test devices-1.4 {every device has Wmin 0.42 um} -body {
    lmap device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
        format %.6g [dict get [::kagtune::device_limits $device] wmin]
    }
} -result {0.42 0.42 0.42}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

test devices-2.1 {pfet at Lmin takes a bin} -body {
    ::kagtune::device_check pfet_01v8_lvt 0.35 5
} -result plowvt_model.14

test devices-2.2 {pfet just below Lmin is refused} -body {
    refusal pfet_01v8_lvt 0.349 5
} -result {pfet_01v8_lvt L=0.349 um W=5 um: L below Lmin 0.35 um}

test devices-2.3 {native just below its top edge takes a bin} -body {
    ::kagtune::device_check nfet_03v3_nvt 0.9079 5
} -result ntvnative_model.1

test devices-2.4 {native at 0.908 um is refused as ngspice refuses it} -body {
    refusal nfet_03v3_nvt 0.908 5
} -result {nfet_03v3_nvt L=0.908 um W=5 um: L not below Lmax 0.908 um}

test devices-2.5 {native past 0.908 um is refused} -body {
    refusal nfet_03v3_nvt 0.909 5
} -result {nfet_03v3_nvt L=0.909 um W=5 um: L not below Lmax 0.908 um}

test devices-2.6 {native at and below Lmin} -body {
    list [::kagtune::device_check nfet_03v3_nvt 0.5 5] [refusal nfet_03v3_nvt 0.4999 5]
} -result {ntvnative_model.2 {nfet_03v3_nvt L=0.4999 um W=5 um: L below Lmin 0.5 um}}

test devices-2.7 {W at Wmin takes a bin} -body {
    ::kagtune::device_check nfet_01v8_lvt 0.15 0.42
} -result nlowvt_model.40

test devices-2.8 {W just below Wmin is refused} -body {
    refusal nfet_01v8_lvt 0.15 0.419
} -result {nfet_01v8_lvt L=0.15 um W=0.419 um: W below Wmin 0.42 um}

test devices-2.9 {W at the native Wmax is refused, just below is kept} -body {
    list [refusal nfet_03v3_nvt 0.6 101] [::kagtune::device_check nfet_03v3_nvt 0.6 100.99]
} -result {{nfet_03v3_nvt L=0.6 um W=101 um: W not below Wmax 101 um} ntvnative_model.1}

test devices-2.10 {a size on an inner bin edge takes the upper bin} -body {
    ::kagtune::device_check nfet_01v8_lvt 0.18 5
} -result nlowvt_model.15

# ------------------------------------------------------------------------------
# Unknown names and broken kits
# ------------------------------------------------------------------------------

test devices-2.11 {W bin edges of each device, as read from the kit} -body {
    lmap device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {::kagtune::width_edges $device}
} -result {{0.42 1 3 5 7 1010} {0.42 0.55 1 3 5 7 1010} {0.42 0.7 1 4 101}}

test devices-2.12 {the widths the cells use fall in these W bins} -body {
    list [lmap w {1 2 4 5} {::kagtune::width_bin nfet_01v8_lvt $w}] \
        [lmap w {1 3 4} {::kagtune::width_bin pfet_01v8_lvt $w}]
} -result {{{1 3} {1 3} {3 5} {5 7}} {{1 3} {3 5} {3 5}}}

test devices-2.13 {a W on a bin edge takes the upper bin, just below the lower} -body {
    list [::kagtune::width_bin pfet_01v8_lvt 5] [::kagtune::width_bin pfet_01v8_lvt 4.9999]
} -result {{5 7} {3 5}}

test devices-2.14 {a W past the top edge or below Wmin has no bin} -body {
    list [catch {::kagtune::width_bin nfet_03v3_nvt 101} one] $one \
        [catch {::kagtune::width_bin nfet_01v8_lvt 0.4199} two] $two
} -result {1 {nfet_03v3_nvt W=101 um: no W bin holds this width (edges 0.42, 0.7, 1, 4, 101 um)} 1 {nfet_01v8_lvt W=0.4199 um: no W bin holds this width (edges 0.42, 1, 3, 5, 7, 1010 um)}}

test devices-3.1 {unknown device is refused} -body {
    refusal nfet_01v8_xyz 1 1
} -match glob -result {device nfet_01v8_xyz is not known*}

test devices-3.2 {unknown kit is refused} -body {
    refusal nfet_01v8_lvt 1 1 nokit
} -result {kit nokit is not known (known: sky130)}

test devices-3.3 {a missing models file fails} -body {
    with_pdk_root [file join $scratch empty] {
        file mkdir [file join $scratch empty]
        refusal nfet_01v8_lvt 1 1
    }
} -match glob -result {kit file not found: *models_fet.spice}

test devices-3.4 {a bin without wmax fails} -body {
    set root [scratch_kit nowmax ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n.model m.1 nmos\n+ lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7\n.ends\n"]
    with_pdk_root $root {refusal nfet_01v8_lvt 0.5 1}
} -match glob -result {model m.1 in * has no wmax}

test devices-3.5 {a device without bins fails} -body {
    set root [scratch_kit nobins ".subckt sky130_fd_pr__pfet_01v8_lvt d g s b\n.ends\n"]
    with_pdk_root $root {refusal nfet_01v8_lvt 0.5 1}
} -match glob -result {no model bins for nfet_01v8_lvt in *}

test devices-3.6 {a size in a gap between W bins names the gap} -body {
    set root [scratch_kit gap [join {
        ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b"
        ".model m.1 nmos"
        "+ lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7"
        "+ wmax = 1E-6"
        ".model m.2 nmos"
        "+ lmin = 1.5E-7 lmax = 1E-6 wmin = 2E-6"
        "+ wmax = 1E-5"
        ".ends" ""} \n]]
    with_pdk_root $root {
        list [::kagtune::device_check nfet_01v8_lvt 0.5 0.99] [refusal nfet_01v8_lvt 0.5 1.5] \
            [::kagtune::device_check nfet_01v8_lvt 0.5 2]
    }
} -result {m.1 {nfet_01v8_lvt L=0.5 um W=1.5 um: no model bin covers this size} m.2}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test devices-4.1 {device command prints the bin} -body {
    cli device pfet_01v8_lvt --l 0.35 --w 5
} -result {0 {pfet_01v8_lvt bin plowvt_model.14 (Lmin 0.35 um, Lmax 20.2 um, Wmin 0.42 um)}}

test devices-4.2 {device command refuses with status 1} -body {
    cli device pfet_01v8_lvt --l 0.349 --w 5
} -result {1 {kagtune: pfet_01v8_lvt L=0.349 um W=5 um: L below Lmin 0.35 um}}

test devices-4.3 {device command refuses nokit} -body {
    lindex [cli device nfet_01v8_lvt --l 1 --w 1 --kit nokit] 0
} -result 1

test devices-4.4 {device command with an empty PDK_ROOT fails} -body {
    file mkdir [file join $scratch empty]
    with_pdk_root [file join $scratch empty] {cli device nfet_01v8_lvt --l 1 --w 1}
} -match glob -result {1 {kagtune: kit file not found: *}}

test devices-4.5 {an unknown command lists the commands} -body {
    cli nosuchcommand
} -match glob -result {1 {kagtune: unknown command "nosuchcommand"; commands: *device*lookup*tables*}}

# ------------------------------------------------------------------------------
# ngspice agrees on the top native edge
# ------------------------------------------------------------------------------

test devices-5.1 {ngspice runs 0.9079 um and stops at 0.908 um} -body {
    set jobs {}
    foreach {name length} {inside 0.9079 edge 0.908} {
        lappend jobs [dict create name native_$name deck [join [list \
            "* native edge" \
            ".lib [::kagtune::kit_file library] tt" \
            "x1 d d 0 0 sky130_fd_pr__nfet_03v3_nvt l=$length w=5 nf=1" \
            "vd d 0 0.5" \
            ".control" "set num_threads=1" "op" "print @m.x1.msky130_fd_pr__nfet_03v3_nvt\[id\]" \
            ".endc" ".end" ""] \n]]
    }
    set results [::kagtune::run_pool $jobs 2 [file join $scratch run]]
    list [dict get $results native_inside status] [dict get $results native_edge status] \
        [string match "*could not find a valid modelname*" [dict get $results native_edge message]]
} -result {ok failed 1}

cleanupTests
