# ------------------------------------------------------------------------------
# xschem.test - schematic attribute reader and writer
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib xschem.tcl]

set fixture [file join $here data kag_fixture.sch]
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base kagtune-xschem-[pid]]
file mkdir $scratch

proc slurp {file} {
    set channel [open $file rb]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {file text} {
    set channel [open $file wb]
    puts -nonewline $channel $text
    close $channel
}

proc fresh {{text ""}} {
    set copy [file join $::scratch work.sch]
    if {$text eq ""} {
        set text [slurp $::fixture]
    }
    spill $copy $text
    return $copy
}

# replaces one occurrence, the only one or the first after anchor
proc swap {text old new {anchor ""}} {
    if {$anchor ne ""} {
        set first [string first $old $text [string first $anchor $text]]
    } else {
        set first [string first $old $text]
        if {[string first $old $text [expr {$first + 1}]] >= 0} {
            error "pattern not unique: $old"
        }
    }
    if {$first < 0} {
        error "pattern not found: $old"
    }
    return [string replace $text $first [expr {$first + [string length $old] - 1}] $new]
}

set original [slurp $fixture]

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test xschem-1.1 {sizes of the nfet} -body {
    set file [fresh]
    list [::kagtune::xschem_get $file M1 W] [::kagtune::xschem_get $file M1 L] \
        [::kagtune::xschem_get $file M1 nf]
} -result {4 0.5 2}

test xschem-1.2 {quoted value loses its quotes} -body {
    ::kagtune::xschem_get [fresh] M1 ad
} -result {'int((nf+1)/2) * W/nf * 0.29'}

test xschem-1.3 {escaped quotes inside a quoted value} -body {
    ::kagtune::xschem_get [fresh] R1 note
} -result {rconv, "half" tap}

test xschem-1.4 {p1 is not confused with p10} -body {
    set file [fresh]
    list [::kagtune::xschem_get $file p1 lab] [::kagtune::xschem_get $file p10 lab]
} -result {IN VSS}

test xschem-1.5 {missing attribute is refused} -body {
    ::kagtune::xschem_get [fresh] M1 wibble
} -returnCodes error -match glob -result "*instance M1 has no attribute wibble"

test xschem-1.6 {missing instance is refused on read} -body {
    ::kagtune::xschem_get [fresh] M9 W
} -returnCodes error -match glob -result "*no instance named M9"

# ------------------------------------------------------------------------------
# Rewriting
# ------------------------------------------------------------------------------

test xschem-2.1 {only the three values change} -body {
    set file [fresh]
    ::kagtune::xschem_set $file M1 {W 6 L 1 nf 3}
    set expected [swap $original "name=M1\nL=0.5\nW=4\nnf=2\n" "name=M1\nL=1\nW=6\nnf=3\n"]
    expr {[slurp $file] eq $expected}
} -result 1

test xschem-2.2 {the same values again leave the file identical} -body {
    set file [fresh]
    ::kagtune::xschem_set $file M1 {W 6 L 1 nf 3}
    set once [slurp $file]
    ::kagtune::xschem_set $file M1 {W 6 L 1 nf 3}
    expr {[slurp $file] eq $once}
} -result 1

test xschem-2.3 {the fixture's own values give the fixture back} -body {
    set file [fresh]
    ::kagtune::xschem_set $file M2 {W 8 L 0.35 nf 4}
    ::kagtune::xschem_set $file R1 {L 12.5}
    expr {[slurp $file] eq $original}
} -result 1

test xschem-2.4 {resistor length} -body {
    set file [fresh]
    ::kagtune::xschem_set $file R1 {L 20.3}
    expr {[slurp $file] eq [swap $original "L=12.5\n" "L=20.3\n"]}
} -result 1

test xschem-2.5 {pfet change leaves the nfet alone} -body {
    set file [fresh]
    ::kagtune::xschem_set $file M2 {W 16}
    list [::kagtune::xschem_get $file M2 W] [::kagtune::xschem_get $file M1 W] \
        [expr {[slurp $file] eq [swap $original "L=0.35\nW=8\n" "L=0.35\nW=16\n"]}]
} -result {16 4 1}

test xschem-2.6 {returned changes name old and new values} -body {
    ::kagtune::xschem_set [fresh] M1 {W 5 extra 1}
} -result {{W 4 5 set} {extra {} 1 added}}

test xschem-2.7 {quoted value stays quoted} -body {
    set file [fresh]
    ::kagtune::xschem_set $file M1 {nrd 0.1}
    list [::kagtune::xschem_get $file M1 nrd] \
        [expr {[slurp $file] eq [swap $original "nrd=\"'0.29 / W'\" nrs" "nrd=\"0.1\" nrs" name=M1]}]
} -result {0.1 1}

test xschem-2.8 {value with spaces, quotes, backslash and braces round trips} -body {
    set file [fresh]
    set value {a "b" c\d {e}}
    ::kagtune::xschem_set $file R1 [list note $value]
    list [expr {[::kagtune::xschem_get $file R1 note] eq $value}] \
        [::kagtune::xschem_get $file R1 L] [::kagtune::xschem_get $file p8 lab]
} -result {1 12.5 OUT}

test xschem-2.9 {escaped quotes are written at both levels} -body {
    set file [fresh]
    ::kagtune::xschem_set $file R1 [list note {rconv, "half" tap}]
    expr {[slurp $file] eq $original}
} -result 1

# ------------------------------------------------------------------------------
# Adding
# ------------------------------------------------------------------------------

test xschem-3.1 {new attribute goes at the end of a multi-line block} -body {
    set file [fresh]
    ::kagtune::xschem_set $file M1 {W 4 body VSS}
    set expected [swap $original "model=nfet_01v8_lvt\nspiceprefix=X\n\}" \
        "model=nfet_01v8_lvt\nspiceprefix=X\nbody=VSS\n\}"]
    expr {[slurp $file] eq $expected}
} -result 1

test xschem-3.2 {new attribute goes at the end of a one-line block} -body {
    set file [fresh]
    ::kagtune::xschem_set $file p1 {sig_type std_logic}
    expr {[slurp $file] eq [swap $original "\{name=p1 lab=IN\}" "\{name=p1 lab=IN sig_type=std_logic\}"]}
} -result 1

test xschem-3.3 {added attribute is read back and adding again changes nothing} -body {
    set file [fresh]
    ::kagtune::xschem_set $file R1 {W 0.69}
    set once [slurp $file]
    ::kagtune::xschem_set $file R1 {W 0.69}
    list [::kagtune::xschem_get $file R1 W] [::kagtune::xschem_get $file R1 note] \
        [expr {[slurp $file] eq $once}]
} -result {0.69 {rconv, "half" tap} 1}

# ------------------------------------------------------------------------------
# Refusals write nothing
# ------------------------------------------------------------------------------

test xschem-4.1 {missing instance} -body {
    set file [fresh]
    set code [catch {::kagtune::xschem_set $file M9 {W 6}} message]
    list $code $message [expr {[slurp $file] eq $original}]
} -match glob -result {1 {*no instance named M9} 1}

test xschem-4.2 {missing file is not created} -body {
    set file [file join $scratch absent.sch]
    set code [catch {::kagtune::xschem_set $file M1 {W 6}} message]
    list $code $message [file exists $file]
} -match glob -result {1 {schematic not found: *absent.sch} 0}

test xschem-4.3 {block never closed} -body {
    set file [fresh [swap $original "spiceprefix=X\nmult=1\n" "spiceprefix=X\nmult=1\n\{"]]
    set before [slurp $file]
    set code [catch {::kagtune::xschem_set $file M1 {W 6}} message]
    list $code $message [expr {[slurp $file] eq $before}]
} -match glob -result {1 {*unbalanced brace, block never closed} 1}

test xschem-4.4 {stray closing brace} -body {
    set file [fresh [swap $original "name=p7 lab=VDD\}" "name=p7 lab=VDD\}\}"]]
    set before [slurp $file]
    set code [catch {::kagtune::xschem_set $file M1 {W 6}} message]
    list $code $message [expr {[slurp $file] eq $before}]
} -match glob -result {1 {*:52: unbalanced brace} 1}

test xschem-4.5 {duplicate instance name} -body {
    set file [fresh [swap $original "name=p2 lab=VB" "name=M1 lab=VB"]]
    set before [slurp $file]
    set code [catch {::kagtune::xschem_set $file M1 {W 6}} message]
    list $code $message [expr {[slurp $file] eq $before}]
} -match glob -result {1 {*instance M1 appears 2 times} 1}

test xschem-4.6 {unclosed quote} -body {
    set file [fresh [swap $original "nrd=\"'0.29 / W'\" nrs" "nrd=\"'0.29 / W' nrs" name=M2]]
    set before [slurp $file]
    set code [catch {::kagtune::xschem_set $file M1 {W 6}} message]
    list $code $message [expr {[slurp $file] eq $before}]
} -match glob -result {1 {*:35: unclosed quote in W'"} 1}

test xschem-4.7 {not a schematic} -body {
    set file [fresh "C \{a.sym\} 0 0 0 0 \{name=M1 W=1\}\n"]
    ::kagtune::xschem_set $file M1 {W 6}
} -returnCodes error -match glob -result "*not an xschem schematic*"

test xschem-4.8 {odd attribute list} -body {
    ::kagtune::xschem_set [fresh] M1 {W}
} -returnCodes error -match glob -result "attribute list needs pairs*"

test xschem-4.9 {bad attribute name} -body {
    ::kagtune::xschem_set [fresh] M1 {{W L} 6}
} -returnCodes error -result {bad attribute name "W L"}

test xschem-4.10 {instance name is not rewritten} -body {
    ::kagtune::xschem_set [fresh] M1 {name M3}
} -returnCodes error -match glob -result "*instance name cannot be rewritten*"

test xschem-4.11 {attribute given twice} -body {
    ::kagtune::xschem_set [fresh] M1 {W 6 W 7}
} -returnCodes error -result "attribute W given twice"

test xschem-4.12 {no temporary file is left behind} -body {
    set file [fresh]
    ::kagtune::xschem_set $file M1 {W 6}
    lsort [glob -directory $scratch -tails *]
} -result {work.sch}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

test xschem-5.1 {command rewrites and reports} -body {
    set file [fresh]
    ::kagtune::cmd_schematic [list $file M1 W=6 nf=3 body=VSS]
    ::kagtune::xschem_get $file M1 nf
} -output "M1.W = 6 (was 4)\nM1.nf = 3 (was 2)\nM1.body = VSS (added)\n" -result 3

test xschem-5.2 {value may hold an equals sign} -body {
    set file [fresh]
    ::kagtune::cmd_schematic [list $file R1 note=a=b]
    ::kagtune::xschem_get $file R1 note
} -output "R1.note = a=b (was rconv, \"half\" tap)\n" -result a=b

test xschem-5.3 {argument without equals sign} -body {
    ::kagtune::cmd_schematic [list [fresh] M1 W6]
} -returnCodes error -result {schematic: expected attr=value, got "W6"}

test xschem-5.4 {too few arguments} -body {
    ::kagtune::cmd_schematic [list [fresh] M1]
} -returnCodes error -match glob -result "schematic: usage*"

test xschem-5.5 {missing instance through the command} -body {
    ::kagtune::cmd_schematic [list [fresh] M9 W=1]
} -returnCodes error -match glob -result "*no instance named M9"

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
