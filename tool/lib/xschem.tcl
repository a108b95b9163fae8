# ------------------------------------------------------------------------------
# xschem.tcl - read and rewrite instance attributes in schematics
# ------------------------------------------------------------------------------

namespace eval ::kagtune {}

# Schematic text carries two levels of escaping. In the file a backslash
# escapes the next character (braces and backslashes inside a block). Inside
# the property string that results, a backslash escapes the next character
# again and a double quote toggles quoting, so a quote inside a quoted value
# is written \\" in the file. Every edit below works on file offsets, so the
# bytes outside a changed value are never touched.

# ------------------------------------------------------------------------------
# File access
# ------------------------------------------------------------------------------

proc ::kagtune::xschem_read {file} {
    if {![file isfile $file]} {
        return -code error "schematic not found: $file"
    }
    set channel [open $file rb]
    set text [read $channel]
    close $channel
    return $text
}

proc ::kagtune::xschem_write {file text} {
    set temporary "$file.tmp[pid]"
    set channel [open $temporary wb]
    if {[catch {puts -nonewline $channel $text; close $channel} message]} {
        catch {close $channel}
        file delete -force $temporary
        return -code error "cannot write $file: $message"
    }
    if {[file exists $file]} {
        catch {file attributes $temporary -permissions [file attributes $file -permissions]}
    }
    file rename -force $temporary $file
}

proc ::kagtune::xschem_line {text index} {
    return [expr {[regexp -all "\n" [string range $text 0 [expr {$index - 1}]]] + 1}]
}

# ------------------------------------------------------------------------------
# Records and brace blocks
# ------------------------------------------------------------------------------

# Returns one {tag_start end blocks} per record, each block {open close}.
proc ::kagtune::xschem_records {text file} {
    set records {}
    set length [string length $text]
    set depth 0
    set tag_start -1
    set blocks {}
    set open -1

    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$depth > 0} {
            switch -- $char {
                "\\" { incr index }
                "\{" { incr depth }
                "\}" {
                    incr depth -1
                    if {$depth == 0} {
                        lappend blocks [list $open $index]
                    }
                }
            }
            continue
        }
        switch -- $char {
            "\{" {
                if {$tag_start < 0} {
                    set line [xschem_line $text $index]
                    return -code error "$file:$line: brace block without a record tag"
                }
                set depth 1
                set open $index
            }
            "\}" {
                set line [xschem_line $text $index]
                return -code error "$file:$line: unbalanced brace"
            }
            "\n" {
                if {$tag_start >= 0} {
                    lappend records [list $tag_start $index $blocks]
                    set tag_start -1
                    set blocks {}
                }
            }
            default {
                if {$tag_start < 0 && ![string is space $char]} {
                    set tag_start $index
                }
            }
        }
    }

    if {$depth > 0} {
        set line [xschem_line $text $open]
        return -code error "$file:$line: unbalanced brace, block never closed"
    }
    if {$tag_start >= 0} {
        lappend records [list $tag_start $length $blocks]
    }
    return $records
}

# ------------------------------------------------------------------------------
# Property tokens
# ------------------------------------------------------------------------------

# Tokens of the block between open and close, each
# {key value_first value_last quoted} in file offsets (last inclusive).
proc ::kagtune::xschem_tokens {text open close file} {
    set logical ""
    set starts {}
    for {set index [expr {$open + 1}]} {$index < $close} {incr index} {
        lappend starts $index
        if {[string index $text $index] eq "\\"} {
            incr index
        }
        append logical [string index $text $index]
    }
    lappend starts $close

    set tokens {}
    set length [string length $logical]
    set position 0
    while {$position < $length} {
        while {$position < $length && [string is space [string index $logical $position]]} {
            incr position
        }
        if {$position >= $length} {
            break
        }

        set key_first $position
        set quoted 0
        while {$position < $length} {
            set char [string index $logical $position]
            if {$char eq "\\"} {
                incr position 2
                continue
            }
            if {$char eq "\""} {
                set quoted [expr {!$quoted}]
            } elseif {!$quoted && ($char eq "=" || [string is space $char])} {
                break
            }
            incr position
        }
        set key [string range $logical $key_first [expr {$position - 1}]]
        if {$quoted} {
            set line [xschem_line $text [lindex $starts $key_first]]
            return -code error "$file:$line: unclosed quote in [lindex [split $key "\n"] 0]"
        }
        set position [expr {min($position, $length)}]
        if {$position >= $length || [string index $logical $position] ne "="} {
            continue
        }

        incr position
        set value_first $position
        set quoted 0
        while {$position < $length} {
            set char [string index $logical $position]
            if {$char eq "\\"} {
                incr position 2
                continue
            }
            if {$char eq "\""} {
                set quoted [expr {!$quoted}]
            } elseif {!$quoted && [string is space $char]} {
                break
            }
            incr position
        }
        if {$quoted} {
            set line [xschem_line $text [lindex $starts $value_first]]
            return -code error "$file:$line: unclosed quote in value of $key"
        }
        set position [expr {min($position, $length)}]

        set value [string range $logical $value_first [expr {$position - 1}]]
        set first [lindex $starts $value_first]
        set last [expr {[lindex $starts $position] - 1}]
        lappend tokens [list $key $first $last [string match {"*} $value] $value]
    }
    return $tokens
}

proc ::kagtune::xschem_unquote {value} {
    set plain ""
    set length [string length $value]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $value $index]
        if {$char eq "\\"} {
            incr index
            append plain [string index $value $index]
        } elseif {$char ne "\""} {
            append plain $char
        }
    }
    return $plain
}

proc ::kagtune::xschem_encode {value quoted} {
    if {$value eq "" || [regexp {[\s"\\]} $value]} {
        set quoted 1
    }
    if {$quoted} {
        set value "\"[string map [list "\\" "\\\\" "\"" "\\\""] $value]\""
    }
    return [string map [list "\\" "\\\\" "\{" "\\\{" "\}" "\\\}"] $value]
}

# ------------------------------------------------------------------------------
# Instance lookup
# ------------------------------------------------------------------------------

# Returns {open close tokens} for the only instance called name.
proc ::kagtune::xschem_instance {text file name} {
    set records [xschem_records $text $file]
    lassign [lindex $records 0] tag_start end blocks
    set open [lindex $blocks 0 0]
    if {$open eq "" || ![regexp {^v\s*$} [string range $text $tag_start [expr {$open - 1}]]]} {
        return -code error "$file: not an xschem schematic (no version record)"
    }

    set found {}
    foreach record $records {
        lassign $record tag_start end blocks
        if {[llength $blocks] < 2 || ![regexp {^C\s} [string range $text $tag_start $tag_start+1]]} {
            continue
        }
        lassign [lindex $blocks end] open close
        set tokens [xschem_tokens $text $open $close $file]
        foreach token $tokens {
            if {[lindex $token 0] eq "name"} {
                if {[xschem_unquote [lindex $token 4]] eq $name} {
                    lappend found [list $open $close $tokens]
                }
                break
            }
        }
    }

    if {[llength $found] == 0} {
        return -code error "$file: no instance named $name"
    }
    if {[llength $found] > 1} {
        return -code error "$file: instance $name appears [llength $found] times"
    }
    return [lindex $found 0]
}

# ------------------------------------------------------------------------------
# Get and set
# ------------------------------------------------------------------------------

proc ::kagtune::xschem_get {file name attribute} {
    set text [xschem_read $file]
    lassign [xschem_instance $text $file $name] open close tokens
    foreach token $tokens {
        if {[lindex $token 0] eq $attribute} {
            return [xschem_unquote [lindex $token 4]]
        }
    }
    return -code error "$file: instance $name has no attribute $attribute"
}

# Rewrites the values named in pairs; returns {attribute old new state} per
# pair, state "added" for an attribute placed at the end of the block.
proc ::kagtune::xschem_set {file name pairs} {
    if {[llength $pairs] % 2 != 0} {
        return -code error "attribute list needs pairs of name and value: $pairs"
    }
    if {[llength $pairs] == 0} {
        return -code error "no attribute given for $name"
    }
    set seen {}
    foreach {attribute value} $pairs {
        if {![regexp {^[^\s="\\\{\}]+$} $attribute]} {
            return -code error "bad attribute name \"$attribute\""
        }
        if {$attribute eq "name"} {
            return -code error "the instance name cannot be rewritten here"
        }
        if {[dict exists $seen $attribute]} {
            return -code error "attribute $attribute given twice"
        }
        dict set seen $attribute 1
    }

    set text [xschem_read $file]
    lassign [xschem_instance $text $file $name] open close tokens

    # edits by file offset, applied from the end
    set edits {}
    set changes {}
    set added {}
    foreach {attribute value} $pairs {
        set token {}
        foreach candidate $tokens {
            if {[lindex $candidate 0] eq $attribute} {
                set token $candidate
                break
            }
        }
        if {$token eq ""} {
            dict set added $attribute $value
            lappend changes [list $attribute "" $value added]
            continue
        }
        lassign $token key first last quoted raw
        lappend edits [list $first $last [xschem_encode $value $quoted]]
        lappend changes [list $attribute [xschem_unquote $raw] $value set]
    }

    if {[dict size $added] > 0} {
        set separator [expr {[string first "\n" [string range $text $open $close]] >= 0 ? "\n" : " "}]
        set tail $close
        while {$tail > $open + 1 && [string is space [string index $text $tail-1]]} {
            incr tail -1
        }
        set insertion ""
        dict for {attribute value} $added {
            if {$insertion ne "" || $tail > $open + 1} {
                append insertion $separator
            }
            append insertion "$attribute=[xschem_encode $value 0]"
        }
        lappend edits [list $tail [expr {$tail - 1}] $insertion]
    }

    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit first last replacement
        if {$last < $first} {
            set text "[string range $text 0 $first-1]$replacement[string range $text $first end]"
        } else {
            set text [string replace $text $first $last $replacement]
        }
    }

    xschem_write $file $text
    return $changes
}

# ------------------------------------------------------------------------------
# Command: kagtune schematic FILE INSTANCE attr=value ...
# ------------------------------------------------------------------------------

proc ::kagtune::cmd_schematic {arguments} {
    set usage "usage: schematic FILE INSTANCE attr=value ..."
    if {[llength $arguments] < 3} {
        return -code error "schematic: $usage"
    }
    set arguments [lassign $arguments file name]

    set pairs {}
    foreach argument $arguments {
        set split [string first "=" $argument]
        if {$split < 1} {
            return -code error "schematic: expected attr=value, got \"$argument\""
        }
        lappend pairs [string range $argument 0 $split-1] [string range $argument $split+1 end]
    }

    foreach change [xschem_set $file $name $pairs] {
        lassign $change attribute old new state
        if {$state eq "added"} {
            puts "$name.$attribute = $new (added)"
        } else {
            puts "$name.$attribute = $new (was $old)"
        }
    }
    return
}
