# Worker pool for ngspice sessions

namespace eval pool {
    variable here [file dirname [file normalize [info script]]]
    variable running 0
    variable failures {}
    variable finished 0
    variable event 0
}

# Give the worker count: CHAR_WORKERS, else the machine's cores
proc pool::workers {} {
    if {[info exists ::env(CHAR_WORKERS)]} {
        set count $::env(CHAR_WORKERS)
    } else {
        set count [exec nproc]
    }
    if {![regexp {^[1-9][0-9]*$} $count]} {
        error "worker count '$count' is not a whole number of at least 1"
    }
    return $count
}

# Run every job, each one ngspice session, at most `workers` at a time
# A job is a dict with a label and a deck; each runs in its deck's own folder
# through char/session.tcl. The pool waits for every job before it reports
# the failed ones, so one bad deck does not leave others half written.
proc pool::run {jobs workers} {
    variable running 0
    variable failures {}
    variable finished 0
    variable here

    # one thread for each ngspice run
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1

    set queue $jobs
    set total [llength $jobs]
    while {[llength $queue] || $running} {
        while {$running < $workers && [llength $queue]} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set command [list [info nameofexecutable] [file join $here session.tcl] \
                [dict get $job deck] [dict get $job label]]
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list pool::collect $channel [dict get $job label] $total ""]
            incr running
        }
        vwait pool::event
    }
    unset ::env(OMP_NUM_THREADS)
    array set ::env $saved
    if {[llength $failures]} {
        error "[llength $failures] of $total sessions failed:\n[join $failures \n]"
    }
    return $total
}

# Gather a session's output and note its end
proc pool::collect {channel label total text} {
    variable running
    variable failures
    variable finished
    variable event
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list pool::collect $channel $label $total $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    incr finished
    if {$status} {
        lappend failures "$label: [string trim "$text $message"]"
        puts "session: $label failed ($finished of $total)"
    } else {
        puts "session: $label done ($finished of $total)"
    }
    set event $finished
}
