# ------------------------------------------------------------------------------
# all.tcl - runs every tool test file
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set missed 0

# listed misses
set misses [dict create]
set handle [open [file join $here misses]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    dict set misses [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
}
close $handle

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        incr passed $pass
        set listed 0
        foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
            if {[dict exists $misses $test]} {
                puts "listed miss: $test: [dict get $misses $test]"
                incr listed
            }
        }
        incr missed $listed
        incr failed [expr {$fail - $listed}]
    } else {
        # A file that stops before its summary counts as one failure.
        puts "$name: no test summary (exit status $status)"
        incr failed
    }
}

puts "listed misses: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
