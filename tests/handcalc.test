# Hand calculation tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join [file dirname $here] checks handcalc.tcl]
source $script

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

# Work out a device's gate load in SI units from the constants
proc expected_gate {model w l} {
    set card [dict get $handcalc::cards $model]
    set cox [expr {$handcalc::epsrox * $handcalc::eps0 / [dict get $card toxe]}]
    set width [expr {$w * 1e-6}]
    set length [expr {$l * 1e-6}]
    set overlap [expr {[dict get $card cgso] + 2 * [dict get $card cgdo]}]
    return [expr {($width * $length * $cox + $width * $overlap) * 1e15}]
}

proc load_of {name net} {
    handcalc::net_load [handcalc::read_netlist [file join $::cases $name]] $net
}

puts "handcalc: reading cases in $cases"

# Split inverter
set split_gate [expr {[expected_gate sky130_fd_pr__nfet_01v8 0.55 0.15]
    + [expected_gate sky130_fd_pr__pfet_01v8 1.1 0.15]}]
set split_wiring [expr {0.2 + 0.3 + 0.1}]

test pieces-1 {the pieces of A are A and every A__ node} -body {
    handcalc::pieces [handcalc::read_netlist [file join $cases inverter_split.spice]] A
} -result {A A__1 A__2}

test sum-1 {gate load of the split inverter matches the constants} -body {
    dict get [load_of inverter_split.spice A] gate_fF
} -match approx -result $split_gate

test sum-2 {total load of the split inverter is gate plus wiring} -body {
    set load [load_of inverter_split.spice A]
    list [dict get $load wiring_fF] [dict get $load total_fF]
} -match approx -result [list $split_wiring [expr {$split_gate + $split_wiring}]]

test pieces-2 {the reader keeps the capacitor between two pieces} -body {
    set netlist [handcalc::read_netlist [file join $cases inverter_split.spice]]
    foreach capacitor [dict get $netlist capacitors] {
        if {[dict get $capacitor name] eq "Cw3"} {
            return [dict get $capacitor fF]
        }
    }
} -match approx -result 500.0

test pieces-3 {a capacitor between two pieces of the net adds nothing} -body {
    dict get [load_of inverter_split.spice A] wiring_fF
} -match approx -result $split_wiring

# Continuation lines
test continuation-1 {devices and a capacitor split over lines are read whole} -body {
    set load [load_of continuation.spice A]
    list [dict get $load gate_fF] [dict get $load wiring_fF]
} -match approx -result [list \
    [expr {[expected_gate sky130_fd_pr__nfet_01v8 0.42 0.15]
        + [expected_gate sky130_fd_pr__pfet_01v8_hvt 1.0 0.15]}] \
    0.4]

# Wiring alone, as the output of a driver has it
test wiring-only {the wiring of A alone is the capacitors that leave it} -body {
    handcalc::wiring_fF [handcalc::read_netlist [file join $cases inverter_split.spice]] A
} -match approx -result $split_wiring

test wiring-unknown {the wiring of an unknown net fails} -body {
    handcalc::wiring_fF [handcalc::read_netlist [file join $cases inverter_split.spice]] B
} -returnCodes error -match glob -result {unknown net B in *}

# Faulty nets and files
test net-1 {an unknown net fails} -body {
    load_of inverter_split.spice B
} -returnCodes error -match glob -result {unknown net B in *}

test net-2 {a net with no gate on it fails} -body {
    load_of inverter_split.spice Y
} -returnCodes error -match glob -result {no gate on net Y in *}

test file-1 {a missing file fails} -body {
    handcalc::read_netlist [file join $cases missing.spice]
} -returnCodes error -match glob -result {cannot read netlist *missing.spice*}

test file-2 {a garbled capacitor value fails and names its line} -body {
    handcalc::read_netlist [file join $cases garbled.spice]
} -returnCodes error -match glob \
    -result {*garbled.spice:4: capacitor value is not a number: Cw0 A VSS 1.2.3e-16}

test file-3 {a device without l= fails and names its line} -body {
    handcalc::read_netlist [file join $cases no_length.spice]
} -returnCodes error -match glob \
    -result {*no_length.spice:3: device has no l=: X0 Y A VSS VSS*}

test file-4 {a netlist without .subckt fails} -body {
    handcalc::read_netlist [file join $cases no_subckt.spice]
} -returnCodes error -match glob -result {no .subckt in *no_subckt.spice}

# Band limits
test compare-1 {just inside the low limit passes} -body {
    handcalc::compare 70.01 100
} -match approx -result 0.7001

test compare-2 {just past the low limit fails} -body {
    handcalc::compare 69.99 100
} -returnCodes error -match glob -result {*outside 0.7 to 1.3}

test compare-3 {just inside the high limit passes} -body {
    handcalc::compare 129.99 100
} -match approx -result 1.2999

test compare-4 {just past the high limit fails} -body {
    handcalc::compare 130.01 100
} -returnCodes error -match glob -result {*outside 0.7 to 1.3}

test compare-5 {unequal values pass in both orders} -body {
    list [handcalc::compare 90 100] [handcalc::compare 100 90]
} -match approx -result [list 0.9 [expr {100.0 / 90}]]

test compare-6 {a factor of 2 fails in both orders} -body {
    list [catch {handcalc::compare 50 100}] [catch {handcalc::compare 200 100}]
} -result {1 1}

test compare-7 {non-numeric input fails} -body {
    list [catch {handcalc::compare abc 100}] [catch {handcalc::compare 100 12fF}] \
        [catch {handcalc::compare {} 100}]
} -result {1 1 1}

test compare-8 {zero, negative and infinite input fails} -body {
    list [catch {handcalc::compare 0 100}] [catch {handcalc::compare 100 -5}] \
        [catch {handcalc::compare Inf 100}]
} -result {1 1 1}

cleanupTests
