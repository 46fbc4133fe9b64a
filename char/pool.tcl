# Worker pool for ngspice runs

namespace eval pool {
    variable workers 1
    variable queue {}
    variable running 0
    variable errors {}
    variable finished 0
    variable output
    array set output {}
}

# Count the workers: CHAR_WORKERS, else the cores this process may use
proc pool::count {} {
    global env
    if {[info exists env(CHAR_WORKERS)]} {
        if {![string is integer -strict $env(CHAR_WORKERS)] || $env(CHAR_WORKERS) < 1} {
            error "pool: CHAR_WORKERS must be a whole number above zero"
        }
        return $env(CHAR_WORKERS)
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        return 1
    }
    return $cores
}

# Queue a run; its command is called with the run's output once it ends
proc pool::submit {folder deck command} {
    variable queue
    lappend queue [list $folder $deck $command]
    start
}

# Start queued runs while a worker is free
proc pool::start {} {
    variable queue
    variable running
    variable workers
    variable output
    variable errors
    while {$running < $workers && [llength $queue] > 0} {
        lassign [lindex $queue 0] folder deck command
        set queue [lrange $queue 1 end]
        if {[catch {ngspice::prepare $folder $deck} message]} {
            lappend errors "$folder: $message"
            continue
        }

        # Start ngspice inside the folder, because it reads .spiceinit from there
        set here [pwd]
        cd $folder
        set status [catch {open |[list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1] r} channel]
        cd $here
        if {$status} {
            lappend errors "$folder: cannot start ngspice: $channel"
            continue
        }
        fconfigure $channel -blocking 0
        set output($channel) ""
        incr running
        fileevent $channel readable [list pool::collect $channel $folder $command]
    }
}

# Gather a run's output and hand it on when the run ends
proc pool::collect {channel folder command} {
    variable running
    variable errors
    variable output
    variable queue
    variable finished
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text $output($channel)
    unset output($channel)
    incr running -1

    set log [open [file join $folder run.out] w]
    puts -nonewline $log $text
    close $log

    if {$status} {
        lappend errors "$folder: ngspice failed: [lindex [split $message \n] end]"
    } elseif {[catch {uplevel #0 [linsert $command end $text]} message]} {
        lappend errors "$folder: $message"
    }
    start
    if {$running == 0 && [llength $queue] == 0} {
        set finished 1
    }
}

# Wait until every run has ended, and fail on any error
proc pool::wait {} {
    variable running
    variable queue
    variable errors
    variable finished
    if {$running > 0 || [llength $queue] > 0} {
        set finished 0
        vwait pool::finished
    }
    if {[llength $errors] > 0} {
        set message [join $errors \n]
        set errors {}
        error $message
    }
}
