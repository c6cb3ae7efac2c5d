# Worker pool tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
source [file join $project benches bench.tcl]
source [file join $project char pool.tcl]
set start [pwd]
set saved_workers [array get env CHAR_WORKERS]

# Work in a fresh folder, because each session logs to build/sessions.tsv
# under the current folder.
proc enter_scratch {} {
    set ::scratch [makeDirectory pool_run]
    cd $::scratch
}

proc leave_scratch {} {
    cd $::start
    removeDirectory pool_run
}

# Write a divider deck in its own folder and give its job
proc divider {label bottom {element "R2 out 0"}} {
    set folder [file join $::scratch $label]
    file mkdir $folder
    set deck [file join $folder deck.spice]
    set channel [open $deck w]
    puts $channel [join [list "Divider $label" "V1 in 0 DC 1.2" "R1 in out 1k" "$element $bottom" \
        .control op "let vout = v(out)" "print vout" .endc .end] \n]
    close $channel
    dict create label pool/$label deck $deck
}

# Read the divider output that a job printed
proc vout {job} {
    set log [file join [file dirname [dict get $job deck]] deck.out]
    dict get [bench::values [bench::slurp $log] vout] vout
}

proc session_labels {} {
    lmap line [split [string trim [bench::slurp [file join $::scratch build sessions.tsv]]] \n] {
        lindex [split $line \t] 0
    }
}

proc set_workers {value} {
    set ::env(CHAR_WORKERS) $value
    pool::workers
}

proc restore_workers {} {
    array unset ::env CHAR_WORKERS
    array set ::env $::saved_workers
}

puts "char pool: running ngspice in [temporaryDirectory]"

# Run good jobs
test run-three {three dividers on two workers all pass and print their outputs} -setup {
    enter_scratch
} -body {
    set jobs [list [divider one 1k] [divider two 3k] [divider three 5k]]
    set total [pool::run $jobs 2]
    list $total [lmap job $jobs {format %.6f [vout $job]}] [lsort [session_labels]]
} -cleanup {
    leave_scratch
} -result {3 {0.600000 0.900000 1.000000} {pool/one pool/three pool/two}}

test run-empty {no jobs give a count of zero} -setup {
    enter_scratch
} -body {
    pool::run {} 2
} -cleanup {
    leave_scratch
} -result 0

# Fail on a bad deck, after every job has ended
test run-unknown-subckt {a deck that calls an undefined subcircuit fails the run and is named} -setup {
    enter_scratch
} -body {
    pool::run [list [divider bad 3k "X2 out 0 nosub"] [divider one 1k] [divider two 3k]] 2
} -cleanup {
    leave_scratch
} -returnCodes error -match glob -result "1 of 3 sessions failed:\npool/bad: *ngspice failed on *bad/deck.spice*"

test run-syntax {a resistor without a value fails the run and is named} -setup {
    enter_scratch
} -body {
    pool::run [list [divider one 1k] [divider bad ""] [divider two 3k]] 2
} -cleanup {
    leave_scratch
} -returnCodes error -match glob -result "1 of 3 sessions failed:\npool/bad: *not a valid resistor instance line*"

test run-waits {the jobs after a bad one still run to the end} -setup {
    enter_scratch
} -body {
    set jobs [list [divider bad 3k "X2 out 0 nosub"] [divider one 1k] [divider two 3k]]
    catch {pool::run $jobs 1}
    list [lmap job [lrange $jobs 1 end] {format %.6f [vout $job]}] [session_labels]
} -cleanup {
    leave_scratch
} -result {{0.600000 0.900000} {pool/bad pool/one pool/two}}

# Count workers
test workers-three {CHAR_WORKERS of 3 gives 3} -body {
    set_workers 3
} -cleanup {
    restore_workers
} -result 3

test workers-one {CHAR_WORKERS of 1 gives 1} -body {
    set_workers 1
} -cleanup {
    restore_workers
} -result 1

test workers-cores {without CHAR_WORKERS the count is the core count} -setup {
    array unset env CHAR_WORKERS
} -body {
    expr {[pool::workers] == [exec nproc]}
} -cleanup {
    restore_workers
} -result 1

foreach {name value} {zero 0 negative -1 fraction 1.5 text four empty ""} {
    test workers-$name "CHAR_WORKERS of '$value' fails" -body {
        set_workers $value
    } -cleanup {
        restore_workers
    } -returnCodes error -result "worker count '$value' is not a whole number of at least 1"
}

cleanupTests
