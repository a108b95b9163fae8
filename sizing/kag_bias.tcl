#!/usr/bin/env tclsh
# ==============================================================
# kag_bias.tcl -- sizes, corner currents and wake of kag_bias
# ==============================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool lib]
package require kagtune

set options [dict create --out [file join $root build sizing bias] --schematics 1 --margins 1 \
    --report "" --tables "" --vref 0.46 --override "" --output "" \
    --corner tt --temp 27 --vdd 1.6 --passives "" --wiring ""]
if {[catch {::kagtune::options kag_bias.tcl $argv $options {--wake}} result]} {
    puts stderr $result
    exit 2
}
lassign $result options positional
if {[llength $positional] > 0} {
    puts stderr "kag_bias.tcl: unexpected argument \"[lindex $positional 0]\""
    exit 2
}
set wake [expr {[dict exists $options --wake] && [dict get $options --wake] == 1}]
set out [dict get $options --out]
file mkdir $out
proc refuse {message} {
    puts stderr "kag_bias.tcl: $message"
    exit 2
}

# --------------------------------------------------------------
# Sizes
# --------------------------------------------------------------

# The beta multiplier's pair is 1:4 (MN1 against MN2A..D), so gm of
# MN1 is about 1/RB in strong inversion and ln(4)/RB in weak. The flat
# current is VGS of MF1 over RF. Every pfet sits on VDP behind the
# header MH; every branch's current passes it.
set sizes {
    MIP   {W 1    L 1    nf 1}
    MIN   {W 1    L 0.15 nf 1}
    MH    {W 12   L 0.5  nf 4}
    MN1   {W 8    L 2    nf 2}
    MN2A  {W 8    L 2    nf 2}
    MN2B  {W 8    L 2    nf 2}
    MN2C  {W 8    L 2    nf 2}
    MN2D  {W 8    L 2    nf 2}
    RB    {L 15.5}
    MP1   {W 8    L 1    nf 2}
    MP2   {W 8    L 1    nf 2}
    MSP   {W 1    L 4    nf 1}
    MSN   {W 8    L 0.5  nf 2}
    MSC   {W 1    L 0.15 nf 1}
    MSU   {W 2    L 0.5  nf 1}
    MCP   {W 1    L 2    nf 1}
    MCN   {W 1    L 0.15 nf 1}
    MO1   {W 8    L 1    nf 2}
    MO2   {W 8    L 1    nf 2}
    MO3   {W 8    L 1    nf 2}
    MPF1  {W 8    L 1    nf 2}
    MF1   {W 32   L 1    nf 8}
    MSF   {W 8    L 0.5  nf 2}
    MF2   {W 16   L 0.9  nf 4}
    RF    {L 15}
    MPF2  {W 32   L 1    nf 8}
    MPF3  {W 32   L 1    nf 8}
    MNFD  {W 2    L 2    nf 1}
    MCF1  {W 1    L 2    nf 1}
    MCF2  {W 1    L 0.15 nf 1}
    MCF3  {W 1    L 0.15 nf 1}
    MSC1  {W 2    L 0.5  nf 1}
    MC1   {W 2    L 2    nf 1}
    MCD1  {W 1    L 0.15 nf 1}
    MSC2  {W 2    L 0.5  nf 1}
    MC2   {W 2    L 2    nf 1}
    MCD2  {W 1    L 0.15 nf 1}
    MPK   {W 32   L 1    nf 8}
    MNK   {W 2    L 2    nf 1}
    MKC   {W 16   L 4    nf 4}
    MKD   {W 1    L 0.15 nf 1}
}
# both VREF buffers alike, but for the output stage: XR's carries the
# EOTA's divider on top of its sink, so it runs at 2.4 units to VR's 2
foreach side {X V} {
    lappend sizes \
        MI1$side {W 8 L 0.9 nf 2}    MI2$side {W 8 L 0.9 nf 2}    RD$side {L 10} \
        MT1$side {W 2 L 2 nf 1}      MT2$side {W 2 L 2 nf 1} \
        ML1$side {W 24 L 1 nf 4}     ML2$side {W 24 L 1 nf 4} \
        MK1$side {W 2 L 2 nf 1}      MK2$side {W 2 L 2 nf 1} \
        CC$side {W 15 L 15}          RZ$side {L 6} \
        MDC$side {W 50 L 4 nf 10} \
        MTN$side {W 1 L 0.15 nf 1}   MTP$side {W 1 L 0.35 nf 1}   MD2$side {W 1 L 2 nf 1}
}
lappend sizes MOX {W 60 L 1 nf 10} MOV {W 48 L 1 nf 8}

set pfets {MIP MH MP1 MP2 MSP MCP MO1 MO2 MO3 MPF1 MPF2 MPF3 MCF1 MPK
    ML1X ML2X MOX MTPX MD2X ML1V ML2V MOV MTPV MD2V}
set natives {MF2 MI1X MI2X MI1V MI2V}
proc model_of {name} {
    global pfets natives
    if {$name in $pfets} {
        return pfet_01v8_lvt
    }
    return [expr {$name in $natives ? "nfet_03v3_nvt" : "nfet_01v8_lvt"}]
}
proc size {name key} {
    global sizes
    return [dict get [dict get $sizes $name] $key]
}

# --override "NAME {W w L l nf n} ..." asks for other sizes; the
# schematic is then left alone.
set override [dict get $options --override]
if {$override ne ""} {
    if {[catch {dict size $override}] || [llength $override] % 2} {
        refuse "--override wants NAME {KEY VALUE ...} pairs"
    }
    dict for {name values} $override {
        if {![dict exists $sizes $name]} {
            refuse "--override: no device $name"
        }
        dict set sizes $name [dict merge [dict get $sizes $name] $values]
    }
    dict set options --schematics 0
}

# --------------------------------------------------------------
# Bins and the VREF range
# --------------------------------------------------------------

# each finger is a device of its own to the kit's bins
dict for {name values} $sizes {
    if {![dict exists $values nf]} {
        continue
    }
    foreach key {W L nf} {
        if {![string is double -strict [dict get $values $key]] || [dict get $values $key] <= 0} {
            refuse "$name: $key \"[dict get $values $key]\" is not a number above zero"
        }
    }
    set finger [expr {double([dict get $values W]) / [dict get $values nf]}]
    if {[catch {::kagtune::device_check [model_of $name] [dict get $values L] $finger} message]} {
        refuse "$name: $message"
    }
}

# The two cells settle VREF inside this range later (finding R25).
set vref_range {0.40 0.55}
if {[catch {::kagtune::number --vref [dict get $options --vref]} fraction]} {
    refuse $fraction
}
lassign $vref_range low high
if {$fraction < $low || $fraction > $high} {
    refuse [format "VREF %s VDD is outside its range %.2f to %.2f VDD" [dict get $options --vref] $low $high]
}

if {[dict get $options --schematics] && !$wake} {
    dict for {name values} $sizes {
        ::kagtune::xschem_set [file join $root xschem kag_bias.sch] $name $values
    }
}

# --------------------------------------------------------------
# Outputs
# --------------------------------------------------------------

# Each reference current comes from its own mirror branch into a client
# diode: an nfet diode's gate for a sourced current, a pfet diode's
# (from VDD) for a sunk one. The client's level is read from the tables
# at each point. A unit is one output device of the mirror, 10 uA at tt.
set unit 10e-6
set outputs {
    IB   {kind gm   sense source current 10e-6 device MO1 client {kag_eota IB}  diode {nfet_01v8_lvt 0.5 2}}
    IBT1 {kind gm   sense source current 10e-6 device MO2 client {DDCC1 IBT}    diode {nfet_01v8_lvt 1 4}}
    IBT2 {kind gm   sense source current 10e-6 device MO3 client {DDCC2 IBT}    diode {nfet_01v8_lvt 1 4}}
    CB1  {kind flat sense sink   current 10e-6 device MC1 client {DDCC1 CB}     diode {pfet_01v8_lvt 2.45 2}}
    CB2  {kind flat sense sink   current 10e-6 device MC2 client {DDCC2 CB}     diode {pfet_01v8_lvt 2.45 2}}
}
# --output "NAME KIND SENSE CURRENT LEVEL" asks for one more at a fixed
# client level, which the headroom check must pass; its device is a copy
# of the first of its sense
set extra [dict get $options --output]
if {$extra ne ""} {
    if {[llength $extra] != 5} {
        refuse "--output wants NAME KIND SENSE CURRENT LEVEL"
    }
    lassign $extra name kind sense current level
    if {$kind ni {gm flat} || $sense ni {source sink}} {
        refuse "--output $name: kind is gm or flat and sense source or sink"
    }
    foreach {what value} [list current $current level $level] {
        if {![string is double -strict $value] || $value <= 0} {
            refuse "--output $name: $what \"$value\" is no positive number"
        }
    }
    dict set outputs $name [dict create kind $kind sense $sense current $current level $level \
        device [expr {$sense eq "source" ? "MO1" : "MC1"}] client asked]
}

# --------------------------------------------------------------
# Points
# --------------------------------------------------------------

# passives paired with the transistors as the specification's corners
set passives {tt typical ss high ff low sf high fs low}
set points {}
foreach corner {tt ss ff sf fs} {
    foreach temp {-40 27 125} {
        foreach vdd {1.52 1.6 1.68} {
            lappend points [list $corner $temp $vdd]
        }
    }
}
set crossings {{ss -40 1.52} {ff 125 1.52}}

# --------------------------------------------------------------
# Resistors at the corners
# --------------------------------------------------------------

proc corner_models {corner} {
    global passives
    return [::kagtune::corner_deck $corner [dict get $passives $corner]]
}

proc run_deck {path deck} {
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set init [file join [file dirname $path] .spiceinit]
    if {![file exists $init]} {
        set channel [open $init w]
        puts -nonewline $channel [::kagtune::spiceinit_text]
        close $channel
    }
    if {[catch {exec sh -c "cd [file dirname $path] && ngspice -b [file tail $path]" 2> [file rootname $path].log} text]} {
        error "ngspice failed on $path: $text"
    }
    return $text
}

# ohms of RB and RF at each corner and temperature, one deck a corner
proc resistor_table {{corners {tt ss ff sf fs}}} {
    global out
    set table [dict create]
    foreach corner $corners {
        set deck "* kag_bias resistors\n[corner_models $corner]\n"
        append deck "XRB A 0 0 sky130_fd_pr__res_high_po_0p69 L=[size RB L]\n"
        append deck "XRF B 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=[size RF L]\n"
        append deck "IA 0 A 1u\nIB 0 B 1u\n.control\n"
        foreach temp {-40 27 125} {
            append deck "option temp=$temp\nop\nlet ra = v(a) * 1e6\nlet rb = v(b) * 1e6\n"
            append deck "echo \"ohms $temp \$&ra \$&rb\"\n"
        }
        append deck ".endc\n.end\n"
        set text [run_deck [file join $out resistors_$corner.spice] $deck]
        foreach temp {-40 27 125} {
            if {![regexp -line "^ohms $temp (\\S+) (\\S+)\$" $text -> rb rf]} {
                error "resistor run at $corner $temp C printed no value"
            }
            dict set table $corner $temp [dict create RB $rb RF $rf]
        }
    }
    return $table
}

# --------------------------------------------------------------
# Loop currents from the tables
# --------------------------------------------------------------

proc table {name quantity corner temp args} {
    global options
    set finger [expr {double([size $name W]) / [size $name nf]}]
    if {[catch {::kagtune::lookup [model_of $name] $corner $temp $quantity \
        -dir [dict get $options --tables] -l [size $name L] -w $finger {*}$args} value]} {
        error "$name: $value"
    }
    return $value
}
proc density {name current} {
    return [expr {$current / [size $name W]}]
}

# VGS of MN1 against that of the MN2 quad plus the drop on RB; the
# current is found by bisection in its logarithm
proc loop_current {corner temp vdd rb} {
    set quad [expr {4 * [size MN2A W]}]
    set mismatch {{current} {
        upvar 1 corner corner temp temp vdd vdd rb rb quad quad
        set vgs1 [table MN1 vgs $corner $temp -vds 0.6 -vsb 0 -id_w [density MN1 $current]]
        set vgs1 [table MN1 vgs $corner $temp -vds $vgs1 -vsb 0 -id_w [density MN1 $current]]
        set vsg [table MP2 vgs $corner $temp -vds 0.7 -vsb 0 -id_w [density MP2 $current]]
        set drop [expr {$current * $rb}]
        set vds [expr {max(0.05, $vdd - $vsg - $drop)}]
        set vgs2 [table MN2A vgs $corner $temp -vds $vds -vsb [expr {min(0.6, $drop)}] \
            -id_w [expr {$current / $quad}]]
        return [expr {$vgs1 - $vgs2 - $drop}]
    }}
    set low 1e-6
    set high 60e-6
    if {[apply $mismatch $low] <= 0 || [apply $mismatch $high] >= 0} {
        error "no loop current between 1 and 60 uA at $corner $temp C $vdd V"
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[apply $mismatch $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# both currents and the reference device's gm at one point
proc point_figures {corner temp vdd resistors} {
    set rb [dict get $resistors $corner $temp RB]
    set rf [dict get $resistors $corner $temp RF]
    set igm [loop_current $corner $temp $vdd $rb]
    set gmid [table MN1 gm_id $corner $temp -vds 0.6 -vsb 0 -id_w [density MN1 $igm]]
    set vgs [table MF1 vgs $corner $temp -vds [expr {$vdd / 2}] -vsb 0 -id_w [density MF1 $igm]]
    return [dict create igm $igm gm [expr {$gmid * $igm}] iflat [expr {$vgs / $rf}] rb $rb rf $rf]
}

# --------------------------------------------------------------
# Wake prediction
# --------------------------------------------------------------

# Node levels of the enabled cell from the tables, then an op record for
# every transistor, clipped into the tables' grid, and the records of
# the wake: the start-up's kick on NP and NB, the flat loop's nodes, the
# first stage of each buffer pulling D2 down from VDD, the loops' nodes,
# and XR as a slow node.
proc wake_spec {corner temp vdd resistors path} {
    global fraction
    set f [point_figures $corner $temp $vdd $resistors]
    set igm [dict get $f igm]
    set iflat [dict get $f iflat]
    set vref [expr {$fraction * $vdd}]
    set level(VDD) $vdd; set level(VDP) $vdd; set level(VSS) 0; set level(PD) 0; set level(PDB) $vdd
    set level(NB) [table MN1 vgs $corner $temp -vds 0.6 -vsb 0 -id_w [density MN1 $igm]]
    set level(NP) [expr {$vdd - [table MP2 vgs $corner $temp -vds 0.7 -vsb 0 -id_w [density MP2 $igm]]}]
    set level(RS) [expr {$igm * [dict get $f rb]}]
    set level(SU) 0
    set level(FB) [expr {$iflat * [dict get $f rf]}]
    # a native that needs less than the tables' VGS = 0 is taken at 0
    if {[catch {table MF2 vgs $corner $temp -vds 0.3 -vsb [expr {min(0.6, $level(FB))}] \
        -id_w [density MF2 $iflat]} native]} {
        set native 0.0
    }
    set level(FA) [expr {$level(FB) + $native}]
    set level(NF) [expr {$vdd - [table MPF2 vgs $corner $temp -vds 0.7 -vsb 0 -id_w [density MPF2 $iflat]]}]
    set level(NF2) $level(NF)
    set level(NFN) [table MNFD vgs $corner $temp -vds 0.6 -vsb 0 -id_w [density MNFD $iflat]]
    set level(NK) $level(NFN)
    foreach name {IB IBT1 IBT2} { set level($name) 0.75 }
    foreach name {CB1 CB2 CD1 CD2} { set level($name) 0.30 }
    set level(VREF) $vref
    foreach side {X V} {
        set level(${side}R) $vref
        set level(Z$side) $vref
        if {[catch {table MI1$side vgs $corner $temp -vds 0.3 -vsb 0.5 -id_w [density MI1$side $iflat]} vgs]} {
            set vgs 0.0
        }
        set level(S1$side) [expr {$vref - $vgs}]
        set level(S2$side) $level(S1$side)
        set level(D1$side) [expr {$vdd - [table ML1$side vgs $corner $temp -vds 0.6 -vsb 0 \
            -id_w [density ML1$side $iflat]]}]
        set level(D2$side) $level(D1$side)
    }

    global root
    set channel [open $path w]
    puts $channel "corner $corner $temp $vdd"
    foreach line [split [::kagtune::read_text [file join $root netlist kag_bias.spice]] \n] {
        if {![regexp {^X(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)} $line -> name d g s b model]} {
            continue
        }
        foreach node [list $d $g $s $b] {
            if {![info exists level($node)]} {
                error "no level for node $node of X$name"
            }
        }
        set sign [expr {[string match pfet* $model] ? -1 : 1}]
        set vgs [expr {$sign * ($level($g) - $level($s))}]
        set vds [expr {$sign * ($level($d) - $level($s))}]
        set vsb [expr {$sign * ($level($s) - $level($b))}]
        # a drain below its source is read as the other way round
        if {$vds < 0} {
            set vgs [expr {$sign * ($level($g) - $level($d))}]
            set vds [expr {-$vds}]
            set vsb [expr {$sign * ($level($d) - $level($b))}]
        }
        puts $channel [format "op X%s vgs %.4f vds %.4f vsb %.4f" $name \
            [expr {min(1.8, max(0.0, $vgs))}] [expr {min(1.8, max(0.05, $vds))}] [expr {min(0.6, max(0.0, $vsb))}]]
    }
    set kick [expr {2 * [table MSU ID_W $corner $temp -vgs [expr {min(1.8, $vdd)}] -vds 0.6 -vsb 0] * [size MSU W]}]
    set first [expr {2 * $iflat}]
    # the kick waits for SU to rise through the weak pull-up MSP to the
    # threshold of MSU
    set pull [expr {[table MSP ID_W $corner $temp -vgs [expr {min(1.8, $vdd)}] -vds 0.6 -vsb 0] * [size MSP W]}]
    set threshold [table MSU vth $corner $temp -vgs 0.6 -vds 0.6 -vsb 0]
    puts $channel [format "charge SU dv %.4f current %.4g" $threshold $pull]
    puts $channel [format "charge NP dv %.4f current %.4g" [expr {$vdd - $level(NP)}] $kick]
    puts $channel [format "charge NB dv %.4f current %.4g" $level(NB) $kick]
    puts $channel [format "charge NF dv %.4f current %.4g" [expr {$vdd - $level(NF)}] $igm]
    puts $channel [format "charge D2X dv %.4f current %.4g" [expr {$vdd - $level(D2X)}] $first]
    foreach {node device} {NB MN1 NP MP2 NFN MNFD NK MNK} {
        set gmid [table $device gm_id $corner $temp -vds 0.6 -vsb 0 -id_w [density $device $igm]]
        set current [expr {$node in {NB NP} ? $igm : $iflat}]
        puts $channel [format "loop %s gm %.4g" $node [expr {$gmid * $current}]]
    }
    # XR settles with the buffer's closed loop, Cc over the first stage's
    # degenerated gm, from the droop its sinks leave while D2 comes down
    set gm1 [expr {[table MI1X gm_id $corner $temp -vds 0.3 -vsb 0.5 -id_w [density MI1X $iflat]] * $iflat}]
    set rd [expr {[dict get $f rf] * [size RDX L] / [size RF L]}]
    set cc [expr {2e-15 * ([size CCX W] + 0.15) * ([size CCX L] + 0.15)}]
    set cdec [expr {[table MDCX cgg_w $corner $temp -vgs $vref -vds 0.05 -vsb 0] * [size MDCX W]}]
    # D2's fall couples through Cc, and the sinks and the EOTA's divider
    # discharge XR while the output device is still off
    set load [expr {$vref / 174e3}]
    set vsg [expr {$vdd - $level(D2X)}]
    set node [expr {$cc + [table MOX cgg_w $corner $temp -vgs $vsg -vds [expr {$vdd - $vref}] -vsb 0] * [size MOX W] \
        + [table ML2X cdd_w $corner $temp -vgs $vsg -vds $vsg -vsb 0] * [size ML2X W] \
        + [table MI2X cdd_w $corner $temp -vgs 0.2 -vds 0.3 -vsb 0.5] * [size MI2X W]}]
    set fall [expr {$node * $vsg / $first}]
    set droop [expr {($vdd - $level(D2X)) * $cc / ($cc + $cdec) + (2 * $iflat + $load) * $fall / $cdec}]
    puts $channel [format "slow XR r %.4g c %.4g error %.4g tol 0.002" [expr {1.0 / $gm1 + $rd / 2}] $cc $droop]
    close $channel
}

if {$wake} {
    set corner [dict get $options --corner]
    if {$corner ni [dict keys $passives]} {
        refuse "--corner $corner is not one of [join [dict keys $passives] {, }]"
    }
    foreach key {--temp --vdd} {
        if {[catch {::kagtune::number $key [dict get $options $key]} value]} {
            refuse $value
        }
    }
    set temp [dict get $options --temp]
    set vdd [dict get $options --vdd]
    # --passives sets the resistor corner against the transistors'
    # (nom for typical), as at the plan's opposed crossings
    set side [dict get $options --passives]
    if {$side ne ""} {
        set side [string map {nom typical} $side]
        if {$side ni {typical high low}} {
            refuse "--passives [dict get $options --passives] is not one of nom, typical, high, low"
        }
        dict set passives $corner $side
    }
    if {[catch {
        set resistors [resistor_table [list $corner]]
        set spec [file join $out wake_${corner}_${temp}_${vdd}_[dict get $passives $corner].txt]
        wake_spec $corner $temp $vdd $resistors $spec
        set result [::kagtune::wake_predict [file join $root netlist kag_bias.spice] $spec \
            [dict get $options --wiring] "" [dict get $options --tables]]
    } message]} {
        refuse "wake at $corner $temp C $vdd V: $message"
    }
    foreach row [dict get $result rows] {
        lassign $row kind name farads seconds
        puts [format "%-6s %-6s c_ff = %-9.4g t_ns = %.4g" $kind $name [expr {$farads * 1e15}] [expr {$seconds * 1e9}]]
    }
    puts [format "t_bias_pred_ns = %.4g" [expr {[dict get $result bias] * 1e9}]]
    exit 0
}

# --------------------------------------------------------------
# Report
# --------------------------------------------------------------

set report ""
proc say {text} {
    global report
    puts $text
    append report $text \n
}

if {[catch {resistor_table} resistors]} {
    refuse $resistors
}
set figures [dict create]
foreach point $points {
    lassign $point corner temp vdd
    if {[catch {point_figures $corner $temp $vdd $resistors} result]} {
        refuse "at $corner $temp C $vdd V: $result"
    }
    dict set figures $point $result
}
set typical [dict get $figures {tt 27 1.6}]

say "## Reference currents at the 45 points, from the tables\n"
say "The loop is solved from the tables' VGS with the resistors' own corner and temperature (an ngspice run of each resistor). Ratios are to tt, 27 C, 1.6 V.\n"
say "| corner | temp (C) | VDD (V) | RB (ohm) | I gm (uA) | gm MN1 (uS) | gm / tt | RF (ohm) | I flat (uA) | flat / tt |"
say "|---|---|---|---|---|---|---|---|---|---|"
set spread {gm {} igm {} iflat {}}
foreach point $points {
    lassign $point corner temp vdd
    set f [dict get $figures $point]
    set ratio [expr {[dict get $f gm] / [dict get $typical gm]}]
    set flat [expr {[dict get $f iflat] / [dict get $typical iflat]}]
    dict lappend spread gm $ratio
    dict lappend spread igm [expr {[dict get $f igm] / [dict get $typical igm]}]
    dict lappend spread iflat $flat
    say [format "| %s | %d | %.2f | %.0f | %.2f | %.1f | %.3f | %.0f | %.2f | %.3f |" $corner $temp $vdd \
        [dict get $f rb] [expr {1e6 * [dict get $f igm]}] [expr {1e6 * [dict get $f gm]}] $ratio \
        [dict get $f rf] [expr {1e6 * [dict get $f iflat]}] $flat]
}
# A 1:4 beta multiplier sets gm of its unit device to 1/RB in strong
# inversion and ln(4)/RB in weak, which bounds the tables' figure by hand.
say [format "\ngm_times_rb = %.3f (tt, 27 C, 1.6 V; 1 in strong inversion, ln 4 = 1.386 in weak)" \
    [expr {[dict get $typical gm] * [dict get $typical rb]}]]
set product [expr {[dict get $typical gm] * [dict get $typical rb]}]
if {$product < 0.9 || $product > 1.5} {
    refuse [format "gm of MN1 times RB is %.3f at tt, outside the 1 to 1.39 of a 1:4 beta multiplier" $product]
}
say ""
foreach {key label} {gm "gm of MN1" igm "constant-gm current" iflat "flat current"} {
    set values [lsort -real [dict get $spread $key]]
    say [format "%s_spread = %.3f %.3f" $key [lindex $values 0] [lindex $values end]]
}

# supply current: the loop, three gm outputs and MPF1 on the gm
# current; the flat branch, NFN, NK and both buffers (two tails, two
# sinks) on the flat one, and the start-up's pull-up, always on
set hot [dict get $figures {ff 125 1.68}]
set pull [expr {[table MSP ID_W ff 125 -vgs 1.68 -vds 1.2 -vsb 0] * [size MSP W]}]
set supply [expr {6 * [dict get $hot igm] + 11 * [dict get $hot iflat] + $pull}]
say [format "\nsupply_ua = %.1f (ff, 125 C, 1.68 V, tables, without the XR load; bar 250)" [expr {1e6 * $supply}]]

say "\n## Output headroom at the 1.52 V crossings, from the tables\n"
say "Each output's device keeps VDS - VDSAT of at least 50 mV with its client diode's node at the level the tables give there (mV).\n"
say "| output | client | kind | current (uA) | units | [join [lmap c $crossings {join $c { }}] { | }] |"
say "|---|---|---|---|---|[string repeat ---| [llength $crossings]]"
dict for {name output} $outputs {
    set current [dict get $output current]
    set units [expr {$current / $unit}]
    if {abs($units - round($units)) > 1e-6 || round($units) < 1} {
        refuse [format "%s: %.3g uA is no whole number of %.0f uA units, so it cannot be mirrored" \
            $name [expr {1e6 * $current}] [expr {1e6 * $unit}]]
    }
    set device [dict get $output device]
    set line [format "| %s | %s | %s | %.1f | %d |" $name [dict get $output client] \
        [dict get $output kind] [expr {1e6 * $current}] [expr {round($units)}]]
    foreach point $crossings {
        lassign $point corner temp vdd
        set f [dict get $figures $point]
        set scale [expr {[dict get $f [expr {[dict get $output kind] eq "gm" ? "igm" : "iflat"}]] / $unit}]
        set flowing [expr {$current * $scale}]
        if {[dict exists $output level]} {
            set level [dict get $output level]
        } else {
            lassign [dict get $output diode] model length width
            if {[catch {::kagtune::lookup $model $corner $temp vgs -dir [dict get $options --tables] \
                -l $length -w $width -vds 0.6 -vsb 0 -id_w [expr {$flowing / $width}]} vgs]} {
                refuse "$name client at [join $point { }]: $vgs"
            }
            set level [expr {[dict get $output sense] eq "source" ? $vgs : $vdd - $vgs}]
        }
        set vds [expr {[dict get $output sense] eq "source" ? $vdd - $level : $level}]
        if {[catch {table $device vdsat $corner $temp -vds [expr {max(0.05, $vds)}] -vsb 0 \
            -id_w [density $device [expr {$flowing / round($units)}]]} saturation]} {
            refuse "$name at [join $point { }]: $saturation"
        }
        set margin [expr {$vds - $saturation}]
        if {$margin < 0.05} {
            refuse [format "%s: %.3g uA with its client at %.2f V leaves %.0f mV of VDS - VDSAT at %s (bar 50 mV), so it cannot be mirrored within the headroom" \
                $name [expr {1e6 * $current}] $level [expr {1000 * $margin}] [join $point { }]]
        }
        append line [format " %+.0f at %.2f V |" [expr {1000 * $margin}] $level]
    }
    say $line
}
say "\nThese clients are the pins of the resized cells, which are not built. The delivered kag_eota takes no bias current, and the delivered kag_ddcc takes a fixed 12 or 20 uA at IB, which these outputs do not serve: into that pin they lose their headroom at 1.52 V, and the joined cells' supply current fails the 2 mA row at ff, 125 C, 1.68 V."

# --------------------------------------------------------------
# Simulated operating point
# --------------------------------------------------------------

# The enabled cell with the bench's client diodes and loads at each
# 1.52 V crossing, and at tt: currents against the tables, and every
# device's VDS - VDSAT. Switches sit in triode and clamps are off by
# design, and a MOS capacitor has no drain current.
set switches {MIP MIN MH MSF MSC1 MSC2 MTNX MTPX MTNV MTPV}
set clamps {MSP MSN MSC MSU MCP MCN MCF1 MCF2 MCF3 MCD1 MCD2 MKD MD2X MD2V}
set capacitors {MKC MDCX MDCV}
proc op_deck {point {share ""}} {
    global root fraction
    if {$share eq ""} {
        set share $fraction
    }
    lassign $point corner temp vdd
    set deck "* kag_bias operating point\n[corner_models $corner]\n"
    append deck ".include [file join $root netlist kag_bias.spice]\n"
    append deck "XDUT VDDC 0 0 VREF XR VR IB IBT1 IBT2 CB1 CB2 kag_bias\n"
    append deck "VDD VDD 0 $vdd\nVM VDD VDDC 0\nVREF VREF 0 [expr {$share * $vdd}]\nRXR XR 0 174k\n"
    append deck "VMIB IB IBL 0\nXLIB IBL IBL 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1\n"
    foreach name {IBT1 IBT2} {
        append deck "VM$name $name ${name}L 0\nXL$name ${name}L ${name}L 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1\n"
    }
    foreach name {CB1 CB2} {
        append deck "VM$name ${name}L $name 0\nXL$name ${name}L ${name}L VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2.45 W=2 nf=1\n"
    }
    append deck ".control\noption temp=$temp\nop\n"
    append deck "let igm = i(vmib)\nlet iflat = i(vmcb1)\nlet idd = i(vm)\n"
    append deck "let gm = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt\[gm\]\n"
    append deck "let xr = 1000 * (v(xr) - v(vref))\nlet vr = 1000 * (v(vr) - v(vref))\n"
    append deck "echo \"offsets \$&xr \$&vr\"\n"
    append deck "echo \"currents \$&igm \$&iflat \$&idd \$&gm\"\n"
    foreach line [split [::kagtune::read_text [file join $root netlist kag_bias.spice]] \n] {
        if {[regexp {^X(M\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\S+)} $line -> name model]} {
            set vector "@m.xdut.x[string tolower $name].msky130_fd_pr__$model"
            append deck "let vds = abs($vector\[vds\])\nlet sat = abs($vector\[vdsat\])\n"
            append deck "echo \"device $name \$&vds \$&sat\"\n"
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

if {[dict get $options --margins]} {
    say "\n## Simulated operating point (ngspice, schematic netlist, bench loads)\n"
    set simulated [dict create]
    foreach point [concat [list {tt 27 1.6}] $crossings] {
        set name [join $point _]
        if {[catch {run_deck [file join $out op_$name.spice] [op_deck $point]} text]} {
            refuse $text
        }
        if {![regexp -line {^currents (\S+) (\S+) (\S+) (\S+)$} $text -> igm iflat idd gm]} {
            refuse "operating point at [join $point { }] printed no currents"
        }
        set rows [dict create]
        foreach {- device vds sat} [regexp -all -inline -line {^device (\S+) (\S+) (\S+)$} $text] {
            dict set rows $device [list $vds $sat]
        }
        dict set simulated $point [dict create igm $igm iflat $iflat gm $gm idd $idd rows $rows]
    }
    say "The tables' currents against ngspice at the same points (bar 15%, the plan's bar on the tool's predictions).\n"
    say "| point | I gm tables (uA) | I gm ngspice (uA) | error | I flat tables (uA) | I flat ngspice (uA) | error | gm MN1 tables (uS) | gm MN1 ngspice (uS) | error | supply ngspice (uA) |"
    say "|---|---|---|---|---|---|---|---|---|---|---|"
    set misses 0
    dict for {point values} $simulated {
        set f [dict get $figures $point]
        set line "| [join $point { }] |"
        foreach key {igm iflat gm} {
            set error [expr {100 * ([dict get $f $key] / [dict get $values $key] - 1)}]
            if {abs($error) > 15} {
                incr misses
            }
            append line [format " %.2f | %.2f | %+.1f%% |" [expr {1e6 * [dict get $f $key]}] \
                [expr {1e6 * [dict get $values $key]}] $error]
        }
        append line [format " %.1f |" [expr {1e6 * [dict get $values idd]}]]
        say $line
    }
    say "\ncurrent_prediction_misses = $misses"

    # XR and VR against the VREF pin over VREF's range
    say "\nXR and VR against the VREF pin at both ends of the VREF range (mV; bar 5). The bench runs at [format %.2f $fraction] VDD.\n"
    say "| point | VREF / VDD | XR offset | VR offset |"
    say "|---|---|---|---|"
    set offset_misses 0
    foreach point {{ss -40 1.52} {ff 125 1.52} {sf -40 1.52} {fs 125 1.52} {ff 125 1.68}} {
        foreach share $vref_range {
            set name "[join $point _]_$share"
            if {[catch {run_deck [file join $out op_$name.spice] [op_deck $point $share]} text]} {
                refuse $text
            }
            if {![regexp -line {^offsets (\S+) (\S+)$} $text -> xr vr]} {
                refuse "operating point at [join $point { }], VREF $share VDD, printed no offsets"
            }
            foreach value [list $xr $vr] {
                if {abs($value) > 5} {
                    incr offset_misses
                }
            }
            say [format "| %s | %.2f | %+.2f | %+.2f |" [join $point { }] $share $xr $vr]
        }
    }
    say "\noffset_misses = $offset_misses"

    say "\nVDS - VDSAT of each saturated device at the 1.52 V crossings (mV; bar 50). Switches sit in triode and clamps and start-up devices are off by design; MOS capacitors are left out.\n"
    say "| device | model | [join [lmap c $crossings {join $c { }}] { | }] |"
    say "|---|---|[string repeat ---| [llength $crossings]]"
    set shorts 0
    foreach device [dict keys [dict get $simulated [lindex $crossings 0] rows]] {
        if {$device in [concat $switches $clamps $capacitors]} {
            continue
        }
        set line "| $device | [model_of $device] |"
        foreach point $crossings {
            lassign [dict get $simulated $point rows $device] vds sat
            set margin [expr {$vds - $sat}]
            set mark [expr {$margin < 0.05 ? " short" : ""}]
            if {$margin < 0.05} {
                incr shorts
            }
            append line [format " %+.0f%s |" [expr {1000 * $margin}] $mark]
        }
        say $line
    }
    say "\nmargin_shorts = $shorts"
}

if {[dict get $options --report] ne ""} {
    set channel [open [dict get $options --report] w]
    puts -nonewline $channel $report
    close $channel
}
