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
# name, deck (text) and optionally outputs (files removed before the run),
# collect (a command prefix called in this process with the run folder and
# the job once ngspice ends) and finish (a command run in the run folder
# once ngspice ends, as a child process, so that the post-processing of
# several decks runs side by side). Returns a dict name -> result holding
# status (ok or failed), message, seconds and folder. A prefix such as
# {/usr/bin/time -v -o time.txt} is placed before ngspice.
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
    variable pool_running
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
    set log [open [file join $folder $name.log] w]
    incr pool_running($token)
    start_stage $token $job $folder $log [clock milliseconds] ngspice \
        [list {*}$prefix ngspice -b $name.spice]
}

# Starts one child process of a job in its run folder; its output goes to
# the job's log.
proc ::kagtune::start_stage {token job folder log started stage command} {
    set here [pwd]
    cd $folder
    set failed [catch {open |[concat $command [list 2>@1]] r} pipe]
    cd $here
    if {$failed} {
        close $log
        job_done $token $job $folder $started failed "cannot start $stage: $pipe"
        return
    }
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::kagtune::job_output $token $job $folder $pipe $log \
        $started $stage]
}

proc ::kagtune::job_output {token job folder pipe log started stage} {
    set text [read $pipe]
    puts -nonewline $log $text
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status ok
    set message ""
    if {[catch {close $pipe} problem]} {
        set status failed
        set message "$stage stopped: [string trim $problem]"
    }
    set name [dict get $job name]

    if {$stage eq "ngspice"} {
        close $log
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
        if {$status eq "ok" && [dict exists $job finish]} {
            set log [open [file join $folder $name.log] a]
            start_stage $token $job $folder $log $started finish [dict get $job finish]
            return
        }
    } else {
        close $log
        if {$status ne "ok"} {
            # last line the finish step printed
            set lines [split [string trim [read_text [file join $folder $name.log]]] \n]
            set message "[lindex $lines end]"
        }
    }
    job_done $token $job $folder $started $status $message
}

proc ::kagtune::job_done {token job folder started status message} {
    variable pool_results
    variable pool_running
    variable pool_released
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set pool_results($token) [dict get $job name] \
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
