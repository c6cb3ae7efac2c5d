# Column bench

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches column.tcl]
puts "column tests: charge to capacitance and the printed figures, without ngspice"

# Give a figures dict with every value at four decimals
proc rounded {figures} {
    dict map {name value} $figures {format %.4f $value}
}

# Known charges
test column-rise {-1.8 pC rising over 1.8 V is 1000 fF} -body {
    format %.6f [column::capacitance -1.8e-12 1.8 rise]
} -result 1000.000000

test column-fall {+0.9 pC falling over 1.8 V is 500 fF} -body {
    format %.6f [column::capacitance 0.9e-12 1.8 fall]
} -result 500.000000

test column-figures-rise-larger {a larger rising edge sets load_fF and cin_kit_fF} -body {
    rounded [column::figures {q_load_rise -1.8e-12 q_load_fall 0.9e-12 q_kit_rise -36e-15 q_kit_fall 18e-15} 1.8]
} -result {load_rise_fF 1000.0000 load_fall_fF 500.0000 load_fF 1000.0000 cin_kit_rise_fF 20.0000 cin_kit_fall_fF 10.0000 cin_kit_fF 20.0000 H 50.0000}

test column-figures-fall-larger {a larger falling edge sets load_fF and cin_kit_fF} -body {
    rounded [column::figures {q_load_rise -0.9e-12 q_load_fall 1.8e-12 q_kit_rise -18e-15 q_kit_fall 36e-15} 1.8]
} -result {load_rise_fF 500.0000 load_fall_fF 1000.0000 load_fF 1000.0000 cin_kit_rise_fF 10.0000 cin_kit_fall_fF 20.0000 cin_kit_fF 20.0000 H 50.0000}

test column-figures-mixed {the load and the kit can peak on different edges} -body {
    rounded [column::figures {q_load_rise -1.8e-12 q_load_fall 0.9e-12 q_kit_rise -18e-15 q_kit_fall 36e-15} 1.8]
} -result {load_rise_fF 1000.0000 load_fall_fF 500.0000 load_fF 1000.0000 cin_kit_rise_fF 10.0000 cin_kit_fall_fF 20.0000 cin_kit_fF 20.0000 H 50.0000}

# Wrong sign
test column-rise-positive {a rising edge that delivers positive charge fails} -body {
    column::capacitance 1.8e-12 1.8 rise
} -returnCodes error -match glob -result {*not a positive capacitance}

test column-fall-negative {a falling edge that delivers negative charge fails} -body {
    column::capacitance -0.9e-12 1.8 fall
} -returnCodes error -match glob -result {*not a positive capacitance}

test column-rise-zero {no charge on the rising edge fails} -body {
    column::capacitance 0 1.8 rise
} -returnCodes error -match glob -result {*not a positive capacitance}

test column-figures-kit-sign {a kit charge of the wrong sign fails the figures} -body {
    column::figures {q_load_rise -1.8e-12 q_load_fall 0.9e-12 q_kit_rise -18e-15 q_kit_fall -36e-15} 1.8
} -returnCodes error -match glob -result {fall charge -36e-15 C*not a positive capacitance}

# Swing
test column-swing-zero {a swing of zero fails} -body {
    column::capacitance -1.8e-12 0 rise
} -returnCodes error -result {swing 0 V is not above zero}

test column-swing-negative {a swing just below zero fails} -body {
    column::capacitance 0.9e-12 -1e-9 fall
} -returnCodes error -result {swing -1e-9 V is not above zero}

test column-swing-small {a swing just above zero passes} -body {
    format %.6g [column::capacitance -1.8e-24 1e-9 rise]
} -result 1.8

test column-overflow {a charge whose capacitance overflows fails} -body {
    column::capacitance -1e300 1.8 rise
} -returnCodes error -match glob -result {*not a positive capacitance}

# Garbled input
test column-charge-word {a charge that is a word fails} -body {
    column::capacitance lots 1.8 rise
} -returnCodes error -result {rise charge 'lots' is not a finite number}

test column-charge-nan {a charge of nan fails} -body {
    column::capacitance nan 1.8 fall
} -returnCodes error -result {fall charge 'nan' is not a finite number}

test column-charge-empty {an empty charge fails} -body {
    column::capacitance {} 1.8 fall
} -returnCodes error -result {fall charge '' is not a finite number}

test column-swing-inf {a swing of inf fails} -body {
    column::capacitance -1.8e-12 inf rise
} -returnCodes error -result {rise swing 'inf' is not a finite number}

test column-edge-unknown {an unknown edge fails} -body {
    column::capacitance -1.8e-12 1.8 up
} -returnCodes error -result {edge 'up' is neither rise nor fall}

test column-figures-missing {a missing charge fails} -body {
    column::figures {q_load_rise -1.8e-12 q_load_fall 0.9e-12 q_kit_rise -18e-15} 1.8
} -returnCodes error -result {no charge q_kit_fall}

# Deck and printing
test column-deck-measures {the deck measures every charge that the figures need} -body {
    set deck [column::deck tt header.spice netlist.spice]
    lmap name {q_load_rise q_load_fall q_kit_rise q_kit_fall} {
        regexp -line "^meas tran $name integ " $deck
    }
} -result {1 1 1 1}

test column-formats {every figure has a printing format} -body {
    set figures [column::figures {q_load_rise -1.8e-12 q_load_fall 0.9e-12 q_kit_rise -36e-15 q_kit_fall 18e-15} 1.8]
    expr {[lsort [dict keys $column::formats]] eq [lsort [dict keys $figures]]}
} -result 1

cleanupTests
