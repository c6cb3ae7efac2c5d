# ngspice session report

namespace eval sessions {}

# Sum the session log: count, CPU seconds and the largest peak memory
proc sessions::summary {path} {
    if {![file exists $path]} {
        error "no session log at $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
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
        foreach value [list $elapsed $user $system] {
            if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
                error "session log line '$line' has a bad time '$value'"
            }
        }
        if {![regexp {^[1-9][0-9]*$} $memory]} {
            error "session log line '$line' has a bad peak memory '$memory'"
        }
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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh study/sessions.tcl SESSION_LOG"
        exit 2
    }
    if {[catch {sessions::summary [lindex $argv 0]} found]} {
        puts stderr "session report: $found"
        exit 1
    }
    dict with found {}
    puts [format "ngspice sessions run by the project: %d, CPU time %.1f s (%.2f min), largest peak memory %.0f MB (%s)" \
        $count $cpu_s [expr {$cpu_s / 60.0}] [expr {$peak_kB / 1024.0}] $largest]
}
