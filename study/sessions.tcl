# ngspice session report
source [file join [file dirname [file dirname [file normalize [info script]]]] benches bench.tcl]

namespace eval sessions {}

# Sum the session log: count, CPU seconds and the largest peak memory
proc sessions::summary {path} {
    if {![file exists $path]} {
        error "no session log at $path"
    }
    set lines [split [string trim [bench::slurp $path]] \n]
    set count 0
    set cpu 0.0
    set peak 0
    set largest ""
    foreach line $lines {
        set fields [split $line \t]
        if {[llength $fields] != 5} {
            error "session log line '$line' does not have five fields"
        }
        lassign $fields label elapsed user system memory
        sessions::check_times [lrange $fields 1 end] "session log line '$line'"
        incr count
        set cpu [expr {$cpu + $user + $system}]
        if {$memory > $peak} {
            set peak $memory
            set largest $label
        }
    }
    if {$count == 0} {
        error "the session log $path is empty"
    }
    return [dict create count $count cpu_s $cpu peak_kB $peak largest $largest]
}

# Sum the sessions that ran inside signoff's run, logged under signoff/
proc sessions::inside {path} {
    sessions::summary $path
    set count 0
    set cpu 0.0
    foreach line [split [string trim [bench::slurp $path]] \n] {
        lassign [split $line \t] label elapsed user system memory
        if {[string match signoff/* $label]} {
            incr count
            set cpu [expr {$cpu + $user + $system}]
        }
    }
    return [dict create count $count cpu_s $cpu]
}

# Give the CPU seconds of the whole check
# The sessions that ran inside signoff are part of its whole run's time
# already, so only the others are added to it. They cannot have taken more
# than the whole run, and a log that says so is refused.
proc sessions::total {summary inside whole} {
    set own [dict get $summary cpu_s]
    set within [dict get $inside cpu_s]
    set run [dict get $whole cpu_s]
    if {$within > $run} {
        error [format "the sessions inside signoff took %.1f CPU-s, more than its whole run's %.1f" $within $run]
    }
    if {$within > $own} {
        error [format "the sessions inside signoff took %.1f CPU-s, more than all sessions' %.1f" $within $own]
    }
    return [expr {$own - $within + $run}]
}

# Refuse GNU time's elapsed, user and system seconds and peak kB unless plain
proc sessions::check_times {fields where} {
    lassign $fields elapsed user system memory
    foreach value [list $elapsed $user $system] {
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
            error "$where has a bad time '$value'"
        }
    }
    if {![regexp {^[1-9][0-9]*$} $memory]} {
        error "$where has a bad peak memory '$memory'"
    }
}

# Count the ngspice sessions that signoff ran, from its command files
proc sessions::signoff_count {folder} {
    if {![file isdirectory $folder]} {
        error "no signoff run folder at $folder"
    }
    set count 0
    set pending [list $folder]
    while {[llength $pending]} {
        set current [lindex $pending 0]
        set pending [lrange $pending 1 end]
        lappend pending {*}[glob -nocomplain -types d -directory $current *]
        foreach path [glob -nocomplain -types f -directory $current *.cmd] {
            incr count [regexp -all {(^|[\s/])ngspice\s} [bench::slurp $path]]
        }
    }
    if {$count == 0} {
        error "found no ngspice command in $folder"
    }
    return $count
}

# Read the time that GNU time wrote for a whole command
proc sessions::whole {path} {
    if {![file exists $path]} {
        error "no time record at $path"
    }
    set lines [split [string trim [bench::slurp $path]] \n]
    set fields [lindex $lines end]
    if {[llength $fields] != 4} {
        error "time record '$fields' in $path does not have four fields"
    }
    lassign $fields elapsed user system memory
    sessions::check_times $fields "time record '$fields' in $path"
    return [dict create cpu_s [expr {$user + $system}] peak_kB $memory]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 && [llength $argv] != 3} {
        puts stderr "usage: tclsh study/sessions.tcl SESSION_LOG ?SIGNOFF_FOLDER SIGNOFF_TIME?"
        exit 2
    }
    if {[catch {sessions::summary [lindex $argv 0]} found]} {
        puts stderr "session report: $found"
        exit 1
    }
    dict with found {}
    puts [format "ngspice sessions run by the project: %d, CPU time %.1f s (%.2f min), largest peak memory %.0f MB (%s)" \
        $count $cpu_s [expr {$cpu_s / 60.0}] [expr {$peak_kB / 1024.0}] $largest]
    if {[llength $argv] == 3} {
        if {[catch {
            set own [sessions::signoff_count [lindex $argv 1]]
            set whole [sessions::whole [lindex $argv 2]]
            set inside [sessions::inside [lindex $argv 0]]
            set total_cpu [sessions::total $found $inside $whole]
        } message]} {
            puts stderr "session report: $message"
            exit 1
        }
        # signoff keeps no time for each session, so its whole run stands in
        puts [format "of those, %d ran inside signoff's run (its benches) and took %.1f CPU-s" \
            [dict get $inside count] [dict get $inside cpu_s]]
        puts [format "ngspice sessions run by signoff: %d; the whole signoff run, all its tools and the benches it ran, took %.1f CPU-s with a largest peak of %.0f MB" \
            $own [dict get $whole cpu_s] [expr {[dict get $whole peak_kB] / 1024.0}]]
        puts [format "ngspice sessions in all: %d; CPU time at most %.1f s (%.2f min)" \
            [expr {$count + $own}] $total_cpu [expr {$total_cpu / 60.0}]]
    }
}
