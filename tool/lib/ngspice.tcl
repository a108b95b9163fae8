# ------------------------------------------------------------------------------
# ngspice.tcl - batch ngspice runs in a worker pool
# ------------------------------------------------------------------------------

namespace eval ::kagtune {
    variable pool_results
    variable pool_running
    variable pool_released
    variable pool_serial 0
}

proc ::kagtune::core_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc ::kagtune::spiceinit_text {} {
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# One folder a worker, each with the kit's ngspice settings.
proc ::kagtune::run_folder {base index} {
    set folder [file join $base w$index]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [spiceinit_text]
    close $channel
    return $folder
}

# ------------------------------------------------------------------------------
# Worker pool
# ------------------------------------------------------------------------------

# Runs every job, at most $workers at a time. A job is a dict with keys
# name, deck (text) and optionally outputs (files removed before the run)
# and collect (a command prefix called with the run folder and the job once
# ngspice ends). Returns a dict name -> result
# holding status (ok or failed), message, seconds and folder. A prefix such
# as {/usr/bin/time -v -o time.txt} is placed before ngspice.
proc ::kagtune::run_pool {jobs workers base {prefix {}}} {
    variable pool_results
    variable pool_running
    variable pool_released
    if {![string is integer -strict $workers] || $workers < 1} {
        return -code error "worker count must be a positive integer, got \"$workers\""
    }
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on PATH"
    }
    set token pool[incr ::kagtune::pool_serial]
    set pool_results($token) {}
    set pool_running($token) 0
    set pool_released($token) {}
    set free {}
    for {set index 1} {$index <= min($workers, max(1, [llength $jobs]))} {incr index} {
        lappend free [run_folder $base $index]
    }

    set pending $jobs
    while {[llength $pending] > 0 || $pool_running($token) > 0} {
        while {[llength $pending] > 0 && [llength $free] > 0} {
            set pending [lassign $pending job]
            set free [lassign $free folder]
            start_job $token $job $folder $prefix
        }
        if {$pool_running($token) > 0 && [llength $pool_released($token)] == 0} {
            vwait ::kagtune::pool_event
        }
        lappend free {*}$pool_released($token)
        set pool_released($token) {}
    }
    set results $pool_results($token)
    unset pool_results($token) pool_running($token) pool_released($token)
    return $results
}

proc ::kagtune::start_job {token job folder prefix} {
    variable pool_results
    variable pool_running
    variable pool_released
    set name [dict get $job name]
    set deck [file join $folder $name.spice]
    set channel [open $deck w]
    puts -nonewline $channel [dict get $job deck]
    close $channel
    file delete -force [file join $folder $name.log]
    if {[dict exists $job outputs]} {
        foreach output [dict get $job outputs] {
            file delete -force [file join $folder $output]
        }
    }

    set here [pwd]
    cd $folder
    set command [list {*}$prefix ngspice -b $name.spice]
    set failed [catch {open |[concat $command [list 2>@1]] r} pipe]
    cd $here
    if {$failed} {
        dict set pool_results($token) $name \
            [dict create status failed message "cannot start ngspice: $pipe" seconds 0 folder $folder]
        lappend pool_released($token) $folder
        return
    }
    fconfigure $pipe -blocking 0
    set log [open [file join $folder $name.log] w]
    incr pool_running($token)
    fileevent $pipe readable [list ::kagtune::job_output $token $job $folder $pipe $log \
        [clock milliseconds]]
}

proc ::kagtune::job_output {token job folder pipe log started} {
    variable pool_results
    variable pool_running
    variable pool_released
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status ok
    set message ""
    if {[catch {close $pipe} problem]} {
        set status failed
        set message "ngspice stopped: [string trim $problem]"
    }
    close $log
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set name [dict get $job name]

    set logtext [read_text [file join $folder $name.log]]
    foreach pattern {{could not find a valid modelname} {[Ee]rror[: ]} {no simulations run}} {
        if {[regexp -line "^.*$pattern.*$" $logtext line]} {
            set status failed
            set message [string trimleft "$message; ngspice reported: [string trim $line]" "; "]
            break
        }
    }
    if {$status eq "ok" && [dict exists $job collect]} {
        if {[catch {{*}[dict get $job collect] $folder $job} problem]} {
            set status failed
            set message $problem
        }
    }
    dict set pool_results($token) $name \
        [dict create status $status message $message seconds $seconds folder $folder]
    incr pool_running($token) -1
    lappend pool_released($token) $folder
    set ::kagtune::pool_event 1
}

proc ::kagtune::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
