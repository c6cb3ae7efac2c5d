# Bench helper tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] benches bench.tcl]
set loaded_harmless $bench::harmless

# Compare numbers to a relative 1e-9
proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

proc read_case {name} {
    bench::slurp [file join $::cases $name]
}

puts "bench: reading cases in $cases"

# Read printed values
test values-meas {meas lines with targ/trig and from/to give their values} -body {
    bench::values [read_case bench_rc.out] {tdelay trise vmean}
} -result {tdelay 7.035507e-11 trise 2.229174e-10 vmean 1.557012e+00}

test values-print {a print line gives its value} -body {
    bench::values [read_case bench_rc.out] {vend}
} -result {vend 1.799883e+00}

test values-failed-meas {a measure that ngspice reported as failed is missing} -body {
    bench::values [read_case bench_rc.out] {tdelay tfall}
} -returnCodes error -result {ngspice printed no value for tfall}

test values-missing {a name that was never printed fails} -body {
    bench::values [read_case bench_rc.out] {tslew}
} -returnCodes error -result {ngspice printed no value for tslew}

test values-nan {nan fails} -body {
    bench::values "tdelay              =  nan targ=  1.05e-10 trig=  3.50e-11\n" {tdelay}
} -returnCodes error -match glob -result {*'nan'*not a finite number}

test values-negative-nan {-nan fails} -body {
    bench::values "vend = -nan\n" {vend}
} -returnCodes error -match glob -result {*'-nan'*not a finite number}

test values-inf {inf fails} -body {
    bench::values "vmean = inf from=  0.000000e+00 to=  1.000000e-09\n" {vmean}
} -returnCodes error -match glob -result {*'inf'*not a finite number}

test values-garbled {1.2.3 fails} -body {
    bench::values "vend = 1.2.3\n" {vend}
} -returnCodes error -match glob -result {*'1.2.3'*not a finite number}

test values-empty {empty output fails} -body {
    bench::values "" {vend}
} -returnCodes error -result {ngspice printed no value for vend}

# Pick the worse edge
test worse-fall {the falling figure wins when it is larger} -body {
    bench::worse 1.5e-10 2.25e-10
} -match approx -result 2.25e-10

test worse-rise {the rising figure wins when it is larger} -body {
    bench::worse 2.25e-10 1.5e-10
} -match approx -result 2.25e-10

test worse-leading-zero {a figure with a leading zero is read as decimal} -body {
    bench::worse 010 9
} -result 10.0

test worse-equal {equal figures give that figure} -body {
    bench::worse 3.0e-11 3.0e-11
} -match approx -result 3.0e-11

test worse-negative {the larger of two negative figures is the one nearer zero} -body {
    list [bench::worse -4 -7] [bench::worse -7 -4]
} -match approx -result {-4 -4}

test worse-text-rise {a word as the rising figure fails} -body {
    bench::worse fast 1.5e-10
} -returnCodes error -result {edge figure 'fast' is not a finite number}

test worse-nan-fall {nan as the falling figure fails} -body {
    bench::worse 1.5e-10 nan
} -returnCodes error -result {edge figure 'nan' is not a finite number}

test worse-empty {an empty figure fails} -body {
    bench::worse "" 1.5e-10
} -returnCodes error -result {edge figure '' is not a finite number}

# Read the environment
test env-set {a set variable gives its value} -setup {
    set ::env(SPINE_BENCH_PROBE) /tmp/probe
} -body {
    bench::env SPINE_BENCH_PROBE
} -cleanup {
    unset -nocomplain ::env(SPINE_BENCH_PROBE)
} -result /tmp/probe

test env-unset {an unset variable fails} -setup {
    unset -nocomplain ::env(SPINE_BENCH_PROBE)
} -body {
    bench::env SPINE_BENCH_PROBE
} -returnCodes error -match glob -result {SPINE_BENCH_PROBE is not set*}

test env-empty {an empty variable fails} -setup {
    set ::env(SPINE_BENCH_PROBE) ""
} -body {
    bench::env SPINE_BENCH_PROBE
} -cleanup {
    unset -nocomplain ::env(SPINE_BENCH_PROBE)
} -returnCodes error -match glob -result {SPINE_BENCH_PROBE is not set*}

# Run real ngspice sessions
#
# Every test works in a fresh folder under the tcltest scratch folder and
# changes into it. The session log, which bench.tcl fixes to the project's
# build folder when it is loaded, is pointed into that folder too.
set ::env(OMP_NUM_THREADS) 1
set start [pwd]
set project_sessions $bench::sessions

proc enter_scratch {} {
    set ::scratch [makeDirectory bench_scratch]
    cd $::scratch
    set bench::sessions [file join $::scratch build sessions.tsv]
}

proc leave_scratch {} {
    set bench::sessions $::project_sessions
    cd $::start
    removeDirectory bench_scratch
}

proc copy_case {name} {
    file copy [file join $::cases $name] $::scratch
    return [file join $::scratch $name]
}

proc session_lines {} {
    split [string trim [bench::slurp [file join $::scratch build sessions.tsv]]] \n
}

puts "bench: running ngspice in [temporaryDirectory]"

test ngspice-divider {a divider deck prints its output and logs one session} -setup {
    enter_scratch
    file mkdir build
    set channel [open build/sessions.tsv w]
    puts $channel "earlier\t1.00\t0.90\t0.05\t120000"
    close $channel
} -body {
    set text [bench::ngspice [copy_case bench_divider.spice] divider_op]
    set vout [dict get [bench::values $text {vout}] vout]
    set lines [session_lines]
    set fields [split [lindex $lines end] \t]
    list [expr {abs($vout - 0.9) < 1e-6}] [llength $lines] [lindex $lines 0] \
        [llength $fields] [lindex $fields 0] \
        [string is double -strict [lindex $fields 1]] \
        [string is double -strict [lindex $fields 2]] \
        [string is double -strict [lindex $fields 3]] \
        [expr {[string is entier -strict [lindex $fields 4]] && [lindex $fields 4] > 0}]
} -cleanup {
    leave_scratch
} -result [list 1 2 "earlier\t1.00\t0.90\t0.05\t120000" 5 divider_op 1 1 1 1]

test ngspice-bad-measure {a measure that cannot trigger fails the session} -setup {
    enter_scratch
} -body {
    bench::ngspice [copy_case bench_bad_measure.spice] bad_measure
} -cleanup {
    leave_scratch
} -returnCodes error -match glob -result {ngspice reported '*tcross*' on *}

test ngspice-syntax {a deck that calls an undefined subcircuit fails the session} -setup {
    enter_scratch
} -body {
    bench::ngspice [copy_case bench_unknown_subckt.spice] unknown_subckt
} -cleanup {
    leave_scratch
} -returnCodes error -match glob -result {ngspice failed on *bench_unknown_subckt.spice*}

test ngspice-failed-logged {a failed session is still logged} -setup {
    enter_scratch
} -body {
    catch {bench::ngspice [copy_case bench_unknown_subckt.spice] unknown_subckt}
    set lines [session_lines]
    list [llength $lines] [lindex [split [lindex $lines 0] \t] 0] [llength [split [lindex $lines 0] \t]]
} -cleanup {
    leave_scratch
} -result {1 unknown_subckt 5}

# Fail on warnings
set warning "Warning: 'r1 a b' is not a valid resistor instance line, ignored!"

test ngspice-warning {a deck line that ngspice ignores with a warning fails the session} -setup {
    enter_scratch
} -body {
    bench::ngspice [copy_case bench_warning.spice] warning
} -cleanup {
    leave_scratch
} -returnCodes error -match glob -result "ngspice reported '$warning' on */bench_warning.spice"

test ngspice-warning-logged {a session that warned is still logged} -setup {
    enter_scratch
} -body {
    catch {bench::ngspice [copy_case bench_warning.spice] warning}
    set lines [session_lines]
    list [llength $lines] [lindex [split [lindex $lines 0] \t] 0] [llength [split [lindex $lines 0] \t]]
} -cleanup {
    leave_scratch
} -result {1 warning 5}

test ngspice-warning-harmless {a warning on the harmless list passes} -setup {
    enter_scratch
    set saved $bench::harmless
    set bench::harmless [list [list $warning "the case deck ignores this line on purpose"]]
} -body {
    set text [bench::ngspice [copy_case bench_warning.spice] warning]
    set vout [dict get [bench::values $text {vout}] vout]
    expr {abs($vout - 0.9) < 1e-6}
} -cleanup {
    set bench::harmless $saved
    leave_scratch
} -result 1

test ngspice-warning-one-word {a warning one word off the harmless list fails} -setup {
    enter_scratch
    set saved $bench::harmless
    set near [string map {resistor capacitor} $warning]
    set bench::harmless [list [list $near "the case deck ignores this line on purpose"]]
} -body {
    bench::ngspice [copy_case bench_warning.spice] warning
} -cleanup {
    set bench::harmless $saved
    leave_scratch
} -returnCodes error -match glob -result "ngspice reported '$warning' on */bench_warning.spice"

test harmless-restored {the harmless list is as loaded again after the tests that change it} -body {
    expr {$bench::harmless eq $loaded_harmless}
} -result 1

test harmless-reasons {every harmless warning is a whole warning line with a reason} -body {
    set bad {}
    foreach entry $bench::harmless {
        lassign $entry text reason
        if {[llength $entry] != 2 || ![regexp {^Warning: } $text] || $text ne [string trim $text] || [string trim $reason] eq ""} {
            lappend bad $entry
        }
    }
    set bad
} -result {}

# Check single lines
test fails-lower-case {a lower-case warning fails} -body {
    bench::fails "warning: (vth0 = 1.2) range \[0.1 , 1\]."
} -result 1

test fails-indented {a warning after leading white space fails} -body {
    bench::fails " \tWARNING, model type mismatch in line m1"
} -result 1

test fails-no-colon {a warning without a colon fails} -body {
    bench::fails "Warning from checkvalid: vector tcross is not available or has zero length."
} -result 1

test fails-harmless-trimmed {a harmless warning passes with white space around it} -setup {
    set saved $bench::harmless
    set bench::harmless {{{Warning: probe line} {unit test entry}}}
} -body {
    bench::fails "  Warning: probe line \r"
} -cleanup {
    set bench::harmless $saved
} -result 0

test fails-harmless-case {a harmless warning in another letter case fails} -setup {
    set saved $bench::harmless
    set bench::harmless {{{Warning: probe line} {unit test entry}}}
} -body {
    bench::fails "warning: probe line"
} -cleanup {
    set bench::harmless $saved
} -result 1

test fails-warning-inside {a line that only mentions a warning passes} -body {
    bench::fails "Note: no warning was printed"
} -result 0

test fails-error {an error line still fails} -body {
    bench::fails "Error: unknown subckt: x1 in out nosub"
} -result 1

test fails-plain {a value line passes} -body {
    bench::fails "vout = 9.000000e-01"
} -result 0

# Renamed subcircuits
test renamed-copy {a subcircuit is copied whole under its new name, the other left out} -body {
    set text [bench::renamed [read_case short_net.spice] cell_rc cell_rc_copy]
    set lines [split [string trim $text] \n]
    list [lindex $lines 0] [lindex $lines end] [llength $lines] [regexp {cell_other} $text]
} -result {{.subckt cell_rc_copy A Y VDD VSS} {.ends cell_rc_copy} 10 0}

test renamed-missing {a cell that the text does not hold fails} -body {
    bench::renamed [read_case short_net.spice] cell_none cell_copy
} -returnCodes error -result {found no whole subcircuit cell_none}

test renamed-open {a subcircuit with no .ends fails} -body {
    bench::renamed [read_case short_net_open.spice] cell_rc cell_copy
} -returnCodes error -result {found no whole subcircuit cell_rc}

test renamed-nested {a .subckt inside the copied one fails} -body {
    bench::renamed ".subckt cell_rc A Y\n.subckt inner A\n.ends inner\n.ends cell_rc\n" cell_rc cell_copy
} -returnCodes error -result {subcircuit cell_rc holds another .subckt before its .ends}

test renamed-bad-name {a copy name that is not a plain word fails} -body {
    bench::renamed [read_case short_net.spice] cell_rc {cell rc}
} -returnCodes error -result {'cell rc' is not a plain cell name}

test kit-rc-missing {a kit cell with no netlist with resistance fails} -body {
    bench::kit_rc [file join $cases nowhere] sky130_fd_sc_hd__clkbuf_16
} -returnCodes error -match glob -result {no netlist with resistance at *nowhere/sky130_fd_sc_hd__clkbuf_16.spice; run make extract}

test kit-rc-renamed {the netlist with resistance is renamed CELL_rc} -setup {
    set folder [makeDirectory kit_rc]
    makeFile ".subckt cell_kit A X\nR1 A X 10\n.ends cell_kit\n" cell_kit.spice $folder
} -body {
    lindex [split [bench::kit_rc $folder cell_kit] \n] 0
} -cleanup {
    removeDirectory kit_rc
} -result {.subckt cell_kit_rc A X}

cleanupTests
