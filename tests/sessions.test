# Session report tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] study sessions.tcl]

# Compare a summary to the expected one, CPU seconds to a relative 1e-9
proc same_summary {expected actual} {
    if {[catch {dict size $actual}] || [lsort [dict keys $actual]] ne [lsort [dict keys $expected]]} {
        return 0
    }
    dict for {key want} $expected {
        set got [dict get $actual $key]
        if {$key eq "cpu_s"} {
            if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want)} {
                return 0
            }
        } elseif {$got ne $want} {
            return 0
        }
    }
    return 1
}
customMatch summary same_summary

proc summary_of {name} {
    sessions::summary [file join $::cases $name]
}

# The three good logs hold the same lines, so they share one summary
set expected {count 3 cpu_s 21.49 peak_kB 734512 largest column_ss}

puts "sessions: reading cases in $cases"

# Sum good logs
test peak-middle {largest peak in the middle line} -body {
    summary_of sessions_peak_middle.tsv
} -match summary -result $expected

test peak-first {largest peak in the first line} -body {
    summary_of sessions_peak_first.tsv
} -match summary -result $expected

test peak-last {largest peak in the last line} -body {
    summary_of sessions_peak_last.tsv
} -match summary -result $expected

# Refuse bad logs
test missing-file {a log that does not exist fails} -body {
    summary_of sessions_no_such_log.tsv
} -returnCodes error -match glob -result {no session log at *sessions_no_such_log.tsv}

test empty-file {an empty log fails} -body {
    summary_of sessions_empty.tsv
} -returnCodes error -match glob -result {the session log * is empty}

test garbled-line {a line split by spaces fails} -body {
    summary_of sessions_garbled.tsv
} -returnCodes error -match glob -result {*column_ss 12.40*does not have five fields}

test six-fields {a line with a sixth field fails} -body {
    summary_of sessions_six_fields.tsv
} -returnCodes error -match glob -result {*does not have five fields}

test negative-time {a system time of -0.01 s fails} -body {
    summary_of sessions_negative_time.tsv
} -returnCodes error -match glob -result {*bad time '-0.01'}

test clock-time {a time in minutes and seconds fails} -body {
    summary_of sessions_clock_time.tsv
} -returnCodes error -match glob -result {*bad time '0:11.92'}

test nan-time {an elapsed time of nan fails} -body {
    summary_of sessions_nan_time.tsv
} -returnCodes error -match glob -result {*bad time 'nan'}

test inf-time {a user time of inf fails} -body {
    summary_of sessions_inf_time.tsv
} -returnCodes error -match glob -result {*bad time 'inf'}

test zero-memory {a peak memory of 0 kB fails} -body {
    summary_of sessions_zero_memory.tsv
} -returnCodes error -match glob -result {*bad peak memory '0'}

test unit-memory {a peak memory with a unit fails} -body {
    summary_of sessions_unit_memory.tsv
} -returnCodes error -match glob -result {*bad peak memory '717M'}

# Count signoff's own sessions
proc signoff_folder {commands} {
    set folder [makeDirectory signoff_run]
    file mkdir [file join $folder models cell tt]
    set n 0
    foreach command $commands {
        makeFile $command step[incr n].log.cmd [file join $folder models cell tt]
    }
    return $folder
}

test signoff-count {only ngspice commands are counted, at any depth} -setup {
    set folder [signoff_folder [list \
        "cd /x && stdbuf -oL ngspice -b /x/arcs1-0.sp" \
        "cd /x && magic -dnull -noconsole /x/drc.tcl" \
        "cd /x && /usr/local/bin/ngspice -b /x/logic.sp"]]
} -body {
    sessions::signoff_count $folder
} -cleanup {
    removeDirectory signoff_run
} -result 2

test signoff-count-none {a run with no ngspice command fails} -setup {
    set folder [signoff_folder [list "cd /x && netgen -batch lvs a b"]]
} -body {
    sessions::signoff_count $folder
} -cleanup {
    removeDirectory signoff_run
} -returnCodes error -match glob -result {found no ngspice command in *}

test signoff-count-missing {a missing run folder fails} -body {
    sessions::signoff_count [file join [temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result {no signoff run folder at *}

# Read the whole run's time
proc time_record {text} {
    return [makeFile $text signoff.time]
}

test whole-good {the last line of a failed command's record is read} -setup {
    set path [time_record "Command exited with non-zero status 1\n61.20 95.50 4.25 812340"]
} -body {
    sessions::whole $path
} -cleanup {
    removeFile signoff.time
} -result {cpu_s 99.75 peak_kB 812340}

test whole-three-fields {a record of three fields fails} -setup {
    set path [time_record "61.20 95.50 4.25"]
} -body {
    sessions::whole $path
} -cleanup {
    removeFile signoff.time
} -returnCodes error -match glob -result {*does not have four fields}

test whole-nan {a user time of nan fails} -setup {
    set path [time_record "61.20 nan 4.25 812340"]
} -body {
    sessions::whole $path
} -cleanup {
    removeFile signoff.time
} -returnCodes error -match glob -result {*bad time 'nan'}

test whole-missing {a missing record fails} -body {
    sessions::whole [file join [temporaryDirectory] no_such.time]
} -returnCodes error -match glob -result {no time record at *}

# Run the report as make study and make check do
set script [file join [file dirname $here] study sessions.tcl]
set usage {usage: tclsh study/sessions.tcl SESSION_LOG ?SIGNOFF_FOLDER SIGNOFF_TIME?}

proc run_sessions {args} {
    run_script $::script {*}$args
}

# 21.49 CPU-s is 0.36 min, and 734512 kB is 717 MB
set project_line {ngspice sessions run by the project: 3, CPU time 21.5 s (0.36 min), largest peak memory 717 MB (column_ss)}

test script-log-only {the session log alone gives the project line} -body {
    run_sessions [file join $cases sessions_peak_middle.tsv]
} -result [list 0 $project_line]

# Signoff adds 2 sessions and 95.50 + 4.31 = 99.81 CPU-s, so the total is
# 121.30 CPU-s (2.02 min) and 812340 kB is 793 MB.
test script-with-signoff {the log, run folder and time record give all three lines} -setup {
    set folder [signoff_folder [list \
        "cd /x && stdbuf -oL ngspice -b /x/arcs1-0.sp" \
        "cd /x && magic -dnull -noconsole /x/drc.tcl" \
        "cd /x && /usr/local/bin/ngspice -b /x/logic.sp"]]
    set record [time_record "61.20 95.50 4.31 812340"]
} -body {
    run_sessions [file join $cases sessions_peak_middle.tsv] $folder $record
} -cleanup {
    removeDirectory signoff_run
    removeFile signoff.time
} -result [list 0 [join [list $project_line \
    {of those, 0 ran inside signoff's run (its benches) and took 0.0 CPU-s} \
    {ngspice sessions run by signoff: 2; the whole signoff run, all its tools and the benches it ran, took 99.8 CPU-s with a largest peak of 793 MB} \
    {ngspice sessions in all: 5; CPU time at most 121.3 s (2.02 min)}] \n]]

# Sessions inside signoff: 17.50 + 3.25 = 20.75 CPU-s of 32.05 in all, so
# with a whole run of 99.81 CPU-s the total is 32.05 - 20.75 + 99.81 = 111.11.
test inside-sum {only sessions logged under signoff/ are summed} -body {
    sessions::inside [file join $cases sessions_inside.tsv]
} -match summary -result {count 2 cpu_s 20.75}

test inside-none {a log with no session under signoff/ sums to nothing} -body {
    sessions::inside [file join $cases sessions_peak_middle.tsv]
} -match summary -result {count 0 cpu_s 0.0}

test inside-garbled {a garbled log fails before any sum} -body {
    sessions::inside [file join $cases sessions_garbled.tsv]
} -returnCodes error -match glob -result {session log line * does not have five fields}

test total-inside {the sessions inside signoff are counted once} -body {
    set path [file join $cases sessions_inside.tsv]
    format %.2f [sessions::total [sessions::summary $path] [sessions::inside $path] {cpu_s 99.81 peak_kB 812340}]
} -result 111.11

test total-just-over {sessions inside signoff 0.01 CPU-s over its whole run fail} -body {
    sessions::total {cpu_s 40.0} {cpu_s 20.76} {cpu_s 20.75}
} -returnCodes error -result {the sessions inside signoff took 20.8 CPU-s, more than its whole run's 20.8}

test total-just-within {sessions inside signoff equal to its whole run pass} -body {
    sessions::total {cpu_s 40.0} {cpu_s 20.75} {cpu_s 20.75}
} -result 40.0

test total-more-than-all {sessions inside signoff above all sessions' time fail} -body {
    sessions::total {cpu_s 20.0} {cpu_s 20.5} {cpu_s 99.0}
} -returnCodes error -result {the sessions inside signoff took 20.5 CPU-s, more than all sessions' 20.0}

test total-just-over-all {sessions inside signoff 0.01 CPU-s over all sessions' time fail} -body {
    sessions::total {cpu_s 20.74} {cpu_s 20.75} {cpu_s 99.0}
} -returnCodes error -result {the sessions inside signoff took 20.8 CPU-s, more than all sessions' 20.7}

test total-equal-all {sessions inside signoff equal to all sessions' time pass} -body {
    sessions::total {cpu_s 20.75} {cpu_s 20.75} {cpu_s 99.0}
} -result 99.0

test script-no-argument {no argument gives the usage line} -body {
    run_sessions
} -result [list 2 $usage]

test script-two-arguments {a run folder without its time record gives the usage line} -setup {
    set folder [signoff_folder [list "cd /x && ngspice -b /x/arcs1-0.sp"]]
} -body {
    run_sessions [file join $cases sessions_peak_middle.tsv] $folder
} -cleanup {
    removeDirectory signoff_run
} -result [list 2 $usage]

test script-four-arguments {a fourth argument gives the usage line} -setup {
    set folder [signoff_folder [list "cd /x && ngspice -b /x/arcs1-0.sp"]]
    set record [time_record "61.20 95.50 4.31 812340"]
} -body {
    run_sessions [file join $cases sessions_peak_middle.tsv] $folder $record extra
} -cleanup {
    removeDirectory signoff_run
    removeFile signoff.time
} -result [list 2 $usage]

test script-bad-log {a log that does not exist exits 1} -body {
    run_sessions [file join $cases sessions_no_such_log.tsv]
} -match glob -result {1 {session report: no session log at *sessions_no_such_log.tsv}}

cleanupTests
