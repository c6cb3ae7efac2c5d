# Slice split and width tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout slice.tcl]

# Compare numbers to 1e-9 um
proc approx {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) < 1e-9}
}
customMatch approx approx

puts "slice: split and width of the spine slices"

# Split pairs over slices
test split-8 {eight pairs fill one slice} -body {
    slice::split 8
} -result {8}

test split-9 {nine pairs take two slices of 5 and 4} -body {
    slice::split 9
} -result {5 4}

test split-16 {sixteen pairs fill two slices} -body {
    slice::split 16
} -result {8 8}

test split-17 {seventeen pairs take three slices of 6, 6 and 5} -body {
    slice::split 17
} -result {6 6 5}

test split-1 {one pair takes one slice} -body {
    slice::split 1
} -result {1}

test split-even {every split from 1 to 64 pairs is as even and as short as it can be} -body {
    set bad {}
    for {set pairs 1} {$pairs <= 64} {incr pairs} {
        set slices [slice::split $pairs]
        set sum [tcl::mathop::+ {*}$slices]
        set spread [expr {[tcl::mathfunc::max {*}$slices] - [tcl::mathfunc::min {*}$slices]}]
        set needed [expr {($pairs + 7) / 8}]
        if {$sum != $pairs || $spread > 1 || [llength $slices] != $needed
                || [tcl::mathfunc::max {*}$slices] > 8} {
            lappend bad $pairs $slices
        }
    }
    set bad
} -result {}

# Refuse bad counts
test split-zero {zero pairs are refused} -body {
    slice::split 0
} -returnCodes error -match glob -result {finger pairs must be*}

test split-negative {negative pairs are refused} -body {
    slice::split -1
} -returnCodes error -match glob -result {finger pairs must be*}

test split-empty {an empty count is refused} -body {
    slice::split ""
} -returnCodes error -match glob -result {finger pairs must be*}

test split-text {a word is refused} -body {
    slice::split x
} -returnCodes error -match glob -result {finger pairs must be*}

test split-fraction {a fraction is refused} -body {
    slice::split 3.5
} -returnCodes error -match glob -result {finger pairs must be*}

# Measure slice widths
test split-leading-zero {a count with a leading zero is refused, since Tcl would read it as octal} -body {
    slice::split 010
} -returnCodes error -match glob -result {finger pairs must be*}

test width-1 {a one-pair slice is 2.80 um wide} -body {
    slice::width 1
} -match approx -result 2.80

test width-8 {an eight-pair slice is 5.88 um wide} -body {
    slice::width 8
} -match approx -result 5.88

test width-gate2 {a two-input template is as wide as a four-pair slice, 4.12 um} -body {
    slice::width 4
} -match approx -result 4.12

test gate2-kind {a gate kind other than nand or nor is refused before anything is painted} -body {
    slice::gate2 nokit
} -returnCodes error -result {gate kind must be nand or nor, not 'nokit'}

cleanupTests
