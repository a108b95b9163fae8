#!/usr/bin/env tclsh
# ==============================================================
# kag_ddcc.tcl -- sizes, headroom budget and bench figures of kag_ddcc
# ==============================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool lib]
package require kagtune
source [file join $root sizing kag_ddcc_budget.tcl]

set options [dict create --out [file join $root build sizing ddcc] --schematics 1 --points all \
    --margins 1 --swing-in 0.125 --swing-x 0.235 --report "" --tables "" --override ""]
if {[catch {::kagtune::options kag_ddcc.tcl $argv $options} result]} {
    puts stderr $result
    exit 2
}
lassign $result options positional
if {[llength $positional] > 0} {
    puts stderr "kag_ddcc.tcl: unexpected argument \"[lindex $positional 0]\""
    exit 2
}
set out [dict get $options --out]
file mkdir $out

# --------------------------------------------------------------
# Sizes
# --------------------------------------------------------------

# Both pairs have their bodies on their own sources, so the 0.2 V between
# the pairs' levels in DDCC1 does not move their gm through the body
# effect. In layout this needs each pair in its own isolated p-well.
# Tails and sink are cascodes. IB flows through RB, so the cascode
# gate NC sits IB*RB above NB and holds the lower devices saturated.
# CF feeds V3 into the mirror: the lead that offsets DDCC2's lag.
set sizes {
    M1   {W 40  L 0.5  nf 10}
    M2   {W 40  L 0.5  nf 10}
    M3   {W 40  L 0.5  nf 10}
    M4   {W 40  L 0.5  nf 10}
    MCA  {W 96  L 2    nf 24}
    MTA  {W 96  L 2    nf 24}
    MCB  {W 96  L 2    nf 24}
    MTB  {W 96  L 2    nf 24}
    MNC2 {W 16  L 2    nf 4}
    MNB  {W 16  L 2    nf 4}
    MP1  {W 8   L 0.35 nf 2}
    MP2  {W 8   L 0.35 nf 2}
    MP5  {W 26.4 L 0.35 nf 6}
    MN7  {W 320 L 2    nf 80}
    MN6  {W 320 L 2    nf 80}
    MS1  {W 20  L 0.35 nf 4}
    MS2  {W 60  L 0.35 nf 12}
    MSB  {W 10  L 0.15 nf 2}
    MNC  {W 1   L 0.5  nf 1}
    MNC3 {W 1   L 0.5  nf 1}
    MI1  {W 1   L 0.35 nf 1}
    MI2  {W 1   L 0.15 nf 1}
    CC   {W 15  L 15}
    CF   {W 23  L 23}
    RC   {L 6}
    RB   {L 36}
}

# --override "NAME {W w L l nf n} ..." asks the budget of other sizes;
# the schematic is then left alone.
set override [dict get $options --override]
if {$override ne ""} {
    if {[catch {dict size $override}] || [llength $override] % 2} {
        puts stderr "kag_ddcc.tcl: --override wants NAME {KEY VALUE ...} pairs"
        exit 2
    }
    dict for {name values} $override {
        if {![dict exists $sizes $name]} {
            puts stderr "kag_ddcc.tcl: --override: no device $name"
            exit 2
        }
        dict set sizes $name [dict merge [dict get $sizes $name] $values]
    }
    dict set options --schematics 0
}

if {[dict get $options --schematics]} {
    dict for {name values} $sizes {
        ::kagtune::xschem_set [file join $root xschem kag_ddcc.sch] $name $values
    }
}

# --------------------------------------------------------------
# Uses and points
# --------------------------------------------------------------

# Tail reference current of each use, fixed as on the benches, because
# kag_bias does not feed this IB input. DDCC1 takes V1 = IN, V2 = X,
# V3 = XR; DDCC2 doubles IN.
set uses {
    ddcc1 {ib 12e-6 v1 vref v2 x0 v3 x0 out 1}
    ddcc2 {ib 20e-6 v1 vref v2 vref v3 vref out 2}
}
set points {
    tt  {corner tt temp 27  vdd 1.60}
    ss  {corner ss temp -40 vdd 1.52}
    ff  {corner ff temp 125 vdd 1.52}
    ffh {corner ff temp 125 vdd 1.68}
}
set selected [dict get $options --points]
foreach {flag name} {--swing-in swing_in --swing-x swing_x} {
    if {[catch {::kagtune::number $flag [dict get $options $flag]} $name]} {
        puts stderr "kag_ddcc.tcl: [set $name]"
        exit 2
    }
}
foreach {flag value} [list --swing-in $swing_in --swing-x $swing_x] {
    if {$value <= 0 || $value >= 0.4} {
        puts stderr "kag_ddcc.tcl: $flag $value V is outside (0, 0.4) V"
        exit 2
    }
}
proc x0_of {vdd} { return [expr {0.65 * $vdd}] }

# --------------------------------------------------------------
# Bins
# --------------------------------------------------------------

set pfets {MP1 MP2 MP5 MS1 MS2 MI1}
proc model_of {name} {
    global pfets
    return [expr {$name in $pfets ? "pfet_01v8_lvt" : "nfet_01v8_lvt"}]
}
proc size {name key} {
    global sizes
    return [dict get [dict get $sizes $name] $key]
}
# each finger is a device of its own to the kit's bins
dict for {name values} $sizes {
    if {![dict exists $values nf]} {
        continue
    }
    set finger [expr {double([dict get $values W]) / [dict get $values nf]}]
    if {[catch {::kagtune::device_check [model_of $name] [dict get $values L] $finger} message]} {
        puts stderr "kag_ddcc.tcl: $name: $message"
        exit 2
    }
}

# --------------------------------------------------------------
# Headroom budget from the tables
# --------------------------------------------------------------

# Each stack's least VDS - VDSAT at the extremes of its swing, with the
# levels taken from the tables (VGS and VDSAT at the device's current
# and finger width). The bar is 50 mV a device.
proc table {name quantity point current vds {vsb 0}} {
    set model [model_of $name]
    set w [size $name W]
    global options
    if {[catch {::kagtune::lookup $model [dict get $point corner] [dict get $point temp] $quantity \
        -dir [dict get $options --tables] -l [size $name L] -w [expr {double($w) / [size $name nf]}] -vds $vds -vsb $vsb \
        -id_w [expr {$current / $w}]} value]} {
        error "$name: $value"
    }
    return $value
}
proc budget {use point} {
    global uses swing_in swing_x
    set vdd [dict get $point vdd]
    set ib [dict get $uses $use ib]
    set tail [expr {$ib * [size MTA W] / [size MNB W]}]
    set sink [expr {$ib * [size MN6 W] / [size MNB W]}]
    set levels [dict create vdd $vdd x0 [x0_of $vdd] swing_in $swing_in swing_x $swing_x \
        gain [dict get $uses $use out] \
        vgs_pair [table M1 vgs $point [expr {$tail / 2}] 0.45] \
        sat_pair [table M1 vdsat $point [expr {$tail / 2}] 0.45] \
        sat_tail [table MTA vdsat $point $tail 0.2] \
        sat_casc [table MCA vdsat $point $tail 0.2] \
        vsg_load [table MP1 vgs $point $tail 0.5] \
        sat_out [table MP5 vdsat $point $sink 0.5] \
        sat_sink [table MN6 vdsat $point $sink 0.2] \
        sat_sinkc [table MN7 vdsat $point $sink 0.2]]
    return [::ddccbudget::stacks $use $levels]
}

set budget_rows [dict create]
dict for {name point} $points {
    foreach use [dict keys $uses] {
        if {[catch {budget $use $point} result]} {
            puts stderr "kag_ddcc.tcl: headroom budget of $use at $name: $result"
            exit 2
        }
        dict set budget_rows $name $use [dict get $result rows]
        # Refused: a swing that puts a pair's common source below VSS at
        # tt leaves no room for any tail.
        if {$name eq "tt"} {
            foreach {pair source} [dict get $result sources] {
                if {$source < 0} {
                    puts stderr [format "kag_ddcc.tcl: %s tail %s: the asked swing puts its pair's common source %.0f mV below VSS at tt" \
                        $use $pair [expr {-1000 * $source}]]
                    exit 2
                }
            }
        }
    }
}

# --------------------------------------------------------------
# Simulated margins at the swing extremes
# --------------------------------------------------------------

proc model_lib {} {
    return [file join [::kagtune::pdk_root] sky130A libs.tech combined sky130.lib.spice]
}
proc devices {} {
    global sizes
    set names {}
    dict for {name values} $sizes {
        if {[dict exists $values nf]} {
            lappend names $name
        }
    }
    return $names
}
proc margin_deck {use point} {
    global root uses swing_in swing_x
    set vdd [dict get $point vdd]
    set deck "* kag_ddcc margins\n.lib [model_lib] [dict get $point corner]\n"
    append deck ".include [file join $root netlist kag_ddcc.spice]\n"
    append deck ".param vref = [expr {$vdd / 2}] x0 = [x0_of $vdd]\n"
    append deck "XDUT VDD 0 V1 V2 V3 OUT OUT IB 0 kag_ddcc\nVdd VDD 0 $vdd\n"
    append deck "Ib VDD IB [dict get $uses $use ib]\nRl OUT VR 10k\nVr VR 0 {vref}\n"
    foreach port {v1 v2 v3} {
        append deck "V$port $port 0 {[dict get $uses $use $port]}\n"
    }
    append deck ".control\nset num_threads=1\nset temp=[dict get $point temp]\n"
    set vref [expr {$vdd / 2}]
    if {$use eq "ddcc1"} {
        # IN on V1, X on V2 about X0. OUT = IN - X + XR stays within the
        # swing of IN, so X = IN - OUT, at most the window's swing.
        set steps {}
        foreach d1 [list -$swing_in 0 $swing_in] {
            foreach dout [list -$swing_in 0 $swing_in] {
                set d2 [expr {min($swing_x, max(-$swing_x, $d1 - $dout))}]
                lappend steps $d1 $d2 [expr {$vref + $d1}] [expr {[x0_of $vdd] + $d2}] v1 v2
            }
        }
    } else {
        # IN on V1 and V3 at once
        foreach d [list -$swing_in 0 $swing_in] {
            lappend steps $d $d [expr {$vref + $d}] [expr {$vref + $d}] v1 v3
        }
    }
    foreach {d1 d2 level1 level2 port1 port2} $steps {
        append deck "alter v$port1 dc = $level1\nalter v$port2 dc = $level2\nop\n"
        append deck "echo \"point $d1 $d2\"\n"
        foreach name [devices] {
            set vector "@m.xdut.x[string tolower $name].msky130_fd_pr__[model_of $name]"
            append deck "let vds = $vector\[vds\]\nlet sat = $vector\[vdsat\]\n"
            append deck "echo \"device $name \$&vds \$&sat\"\n"
        }
        append deck "destroy all\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}
proc run_deck {path deck} {
    set channel [open $path w]
    puts $channel $deck
    close $channel
    if {[catch {exec ngspice -b $path 2> [file rootname $path].log} text]} {
        error "ngspice failed on $path: $text"
    }
    return $text
}
# least VDS - VDSAT of each device over the points, and where
proc margins {use name point} {
    global out
    set text [run_deck [file join $out margins_${use}_$name.spice] [margin_deck $use $point]]
    return [::ddccbudget::least_margins $text [devices] "$use $name"]
}

# --------------------------------------------------------------
# Bench runs
# --------------------------------------------------------------

# The bench deck carries no models or cells, as sign-off supplies them,
# so they are put in after its title line here.
proc run_bench {name point} {
    global root out
    set channel [open [file join $root benches ddcc_ac.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set deck [lindex $lines 0]\n
    append deck ".lib [model_lib] [dict get $point corner]\n"
    append deck ".include [file join $root netlist kag_ddcc.spice]\n"
    append deck ".temp [dict get $point temp]\n.param vdd = [dict get $point vdd]\n"
    append deck [join [lrange $lines 1 end] \n]
    set text [run_deck [file join $out ddcc_ac_$name.spice] $deck]
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    if {[dict size $values] == 0} {
        error "ddcc_ac at $name printed no figure"
    }
    return $values
}

# power-down current: PD high, IB open, inputs at their levels
proc pd_current {point} {
    global root out
    set vdd [dict get $point vdd]
    set deck "* kag_ddcc power-down\n.lib [model_lib] [dict get $point corner]\n"
    append deck ".include [file join $root netlist kag_ddcc.spice]\n.temp [dict get $point temp]\n"
    append deck "XDUT VDD 0 V1 V2 V3 OUT OUT IB PD kag_ddcc\nVdd VDD 0 $vdd\nVpd PD 0 $vdd\n"
    append deck "Rib VDD IB 1g\nV1 V1 0 [expr {$vdd / 2}]\nV2 V2 0 [x0_of $vdd]\nV3 V3 0 [x0_of $vdd]\n"
    append deck ".control\nset num_threads=1\nop\nlet ipd = -1e9 * i(vdd)\necho \"ipd_na = \$&ipd\"\n.endc\n.end\n"
    set text [run_deck [file join $out pd.spice] $deck]
    if {![regexp -line {^ipd_na = (\S+)$} $text -> value] || ![string is double -strict $value]} {
        error "power-down run printed no current"
    }
    return $value
}

# --------------------------------------------------------------
# Figures against the targets
# --------------------------------------------------------------

set report ""
proc say {text} {
    global report
    puts $text
    append report $text \n
}

say "## Headroom budget from the tables (VDS - VDSAT - 50 mV a device, mV)\n"
say "| use | stack | [join [dict keys $points] { | }] |"
say "|---|---|[string repeat ---| [dict size $points]]"
foreach use [dict keys $uses] {
    foreach {stack margin} [dict get $budget_rows tt $use] {
        set line "| $use | $stack |"
        dict for {name point} $points {
            set value [dict get [dict get $budget_rows $name $use] $stack]
            append line [format " %+.0f%s |" [expr {1000 * $value}] [expr {$value < 0 ? " short" : ""}]]
        }
        say $line
    }
}

if {[dict get $options --margins]} {
    say "\n## Simulated least VDS - VDSAT at the swing extremes (mV; bar 50)\n"
    say "DDCC1 steps IN and OUT over their swing, X = IN - OUT within the window's swing; DDCC2 steps IN on V1 and V3 (X names that step). Switches and the inverter are left out.\n"
    set crossings {ss ff}
    say "| device | [join [lmap c $crossings {list ddcc1 $c}] { | }] | [join [lmap c $crossings {list ddcc2 $c}] { | }] |"
    say "|---|[string repeat ---| [expr {2 * [llength $crossings]}]]"
    set table [dict create]
    foreach use [dict keys $uses] {
        foreach name $crossings {
            dict set table $use $name [margins $use $name [dict get $points $name]]
        }
    }
    set shorts 0
    foreach device [devices] {
        # switches and the inverter sit in triode by design
        if {$device in {MI1 MI2 MNC MNC3 MS1 MS2 MSB}} {
            continue
        }
        set line "| $device |"
        foreach use [dict keys $uses] {
            foreach name $crossings {
                lassign [dict get $table $use $name $device] margin where
                set short [::ddccbudget::short $margin]
                set mark [expr {$short ? " short" : ""}]
                incr shorts $short
                append line [format " %+.0f at %s%s |" [expr {1000 * $margin}] $where $mark]
            }
        }
        say $line
    }
    say "\nmargin_shorts = $shorts"
}

say "\n## Bench figures (ddcc_ac, schematic netlist)\n"
set bench [dict create]
set ran {}
dict for {name point} $points {
    if {$selected ne "all" && $name ni [split $selected ,]} {
        continue
    }
    dict set bench $name [run_bench $name $point]
    lappend ran $name
}
if {[llength $ran] > 0} {
    set header "| figure |"
    foreach name $ran {
        set point [dict get $points $name]
        append header [format " %s %s C %.2f V |" [dict get $point corner] [dict get $point temp] [dict get $point vdd]]
    }
    say $header
    say "|---|[string repeat ---| [llength $ran]]"
    foreach key [dict keys [dict get $bench [lindex $ran 0]]] {
        set line "| $key |"
        foreach name $ran {
            if {![dict exists $bench $name $key]} {
                error "ddcc_ac at $name printed no $key"
            }
            set value [dict get $bench $name $key]
            set mark [::ddccbudget::verdict $key $value]
            append line [format " %.3f%s |" $value [expr {$mark eq "" ? "" : " $mark"}]]
        }
        say $line
    }
}
set leak_point {corner ff temp 125 vdd 1.68}
say [format "\nPower-down current, ff, 125 C, 1.68 V, PD high, IB open:\n\nipd_na = %.2f" [pd_current $leak_point]]
if {[dict get $options --report] ne ""} {
    set channel [open [dict get $options --report] w]
    puts -nonewline $channel $report
    close $channel
}
