# ------------------------------------------------------------------------------
# pkgIndex.tcl - loads every kagtune library file
# ------------------------------------------------------------------------------

package ifneeded kagtune 0.1 [list apply {{directory} {
    namespace eval ::kagtune {}
    foreach file [lsort [glob -nocomplain -directory $directory *.tcl]] {
        if {[file tail $file] eq "pkgIndex.tcl"} {
            continue
        }
        namespace eval ::kagtune [list source $file]
    }
    package provide kagtune 0.1
}} $dir]
