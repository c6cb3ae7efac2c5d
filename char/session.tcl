# One characterisation session
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches bench.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh char/session.tcl DECK LABEL"
    exit 2
}
lassign $argv deck label

# Run in the deck's own folder, where ngspice also writes its model check file
set deck [file normalize $deck]
cd [file dirname $deck]
if {[catch {bench::ngspice $deck $label} message]} {
    puts stderr $message
    exit 1
}

# Measure an arc's points here, so that the pool measures in parallel
if {[file exists [file join [file dirname $deck] plan.txt]]} {
    source [file join $here char.tcl]
    if {[catch {char::measure_session [file dirname $deck]} message]} {
        puts stderr "measuring [file dirname $deck]: $message"
        exit 1
    }
}
