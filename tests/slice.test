# Slice spread and width tests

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

puts "slice: spread, width and finger counts of the spine slices"

# Spread pairs over a stack of slices
test split-chain4 {73 pairs over three slices are 25, 24 and 24} -body {
    slice::split 73 3
} -result {25 24 24}

test split-even-stack {78 pairs over three slices are 26 each} -body {
    slice::split 78 3
} -result {26 26 26}

test split-one-slice {a stage of one slice keeps all its pairs} -body {
    slice::split 3 1
} -result {3}

test split-full {90 pairs fill three slices of 30} -body {
    slice::split 90 3
} -result {30 30 30}

test split-over-full {91 pairs put 31 in one slice, past the latch-up reach of a tap column} -body {
    slice::split 91 3
} -returnCodes error -result {91 finger pairs over 3 slices put more than 30 in one slice}

test split-one-each {three pairs over three slices are one each} -body {
    slice::split 3 3
} -result {1 1 1}

test split-too-few {two pairs cannot fill three slices} -body {
    slice::split 2 3
} -returnCodes error -result {2 finger pairs cannot fill 3 slices}

test split-even {every spread from 3 to 90 pairs over three slices is as even as it can be} -body {
    set bad {}
    for {set pairs 3} {$pairs <= 90} {incr pairs} {
        set slices [slice::split $pairs 3]
        set sum [tcl::mathop::+ {*}$slices]
        set spread [expr {[tcl::mathfunc::max {*}$slices] - [tcl::mathfunc::min {*}$slices]}]
        if {$sum != $pairs || $spread > 1 || [llength $slices] != 3 || [lindex $slices 0] < [lindex $slices end]} {
            lappend bad $pairs $slices
        }
    }
    set bad
} -result {}

# Refuse bad counts
test split-zero {zero pairs are refused} -body {
    slice::split 0 3
} -returnCodes error -match glob -result {finger pairs must be*}

test split-negative {negative pairs are refused} -body {
    slice::split -1 3
} -returnCodes error -match glob -result {finger pairs must be*}

test split-empty {an empty count is refused} -body {
    slice::split "" 3
} -returnCodes error -match glob -result {finger pairs must be*}

test split-text {a word is refused} -body {
    slice::split x 3
} -returnCodes error -match glob -result {finger pairs must be*}

test split-fraction {a fraction is refused} -body {
    slice::split 3.5 3
} -returnCodes error -match glob -result {finger pairs must be*}

test split-leading-zero {a count with a leading zero is refused, since Tcl would read it as octal} -body {
    slice::split 010 3
} -returnCodes error -match glob -result {finger pairs must be*}

test split-no-slices {zero slices are refused} -body {
    slice::split 9 0
} -returnCodes error -match glob -result {slices must be*}

test split-slice-word {a slice count that is a word is refused} -body {
    slice::split 9 three
} -returnCodes error -match glob -result {slices must be*}

# Measure slice widths
test width-1 {a one-pair slice is 2.80 um wide} -body {
    slice::width 1
} -match approx -result 2.80

test width-8 {an eight-pair slice is 5.88 um wide} -body {
    slice::width 8
} -match approx -result 5.88

test width-gate2 {a two-input template is as wide as a four-pair slice, 4.12 um} -body {
    slice::width 4
} -match approx -result 4.12

test width-skewed {a skewed slice is as wide as its larger count} -body {
    list [slice::width {9 5}] [slice::width {5 9}] [slice::width 9]
} -result {6.320 6.320 6.320}

test width-skewed-stage4 {the last stage's widest slice of 28 nfet and 17 pfet fingers is 14.68 um wide} -body {
    slice::width {28 17}
} -match approx -result 14.68

# Read a stage's counts
test counts-one {one count is as many nfet as pfet fingers} -body {
    slice::counts 7
} -result {7 7}

test counts-two {two counts are the nfet and the pfet fingers} -body {
    slice::counts {11 7}
} -result {11 7}

test counts-zero {a count of zero is refused} -body {
    slice::counts {0 7}
} -returnCodes error -result {finger counts must be whole numbers of at least 1, not '0'}

test counts-word {a count that is a word is refused} -body {
    slice::counts {11 many}
} -returnCodes error -result {finger counts must be whole numbers of at least 1, not 'many'}

test counts-empty {an empty stage is refused} -body {
    slice::counts {}
} -returnCodes error -result {a stage takes one finger count or an nfet and a pfet count, not ''}

test counts-three {three counts are refused} -body {
    slice::counts {11 7 5}
} -returnCodes error -result {a stage takes one finger count or an nfet and a pfet count, not '11 7 5'}

test split-named {a skewed stage names its nfet or pfet fingers when it refuses them} -body {
    list [catch {slice::split 91 3 "nfet fingers"} message] $message
} -result {1 {91 nfet fingers over 3 slices put more than 30 in one slice}}

test split-named-word {a pfet count that is a word is refused by name} -body {
    slice::split x 3 "pfet fingers"
} -returnCodes error -result {pfet fingers must be a whole number of at least 1, not 'x'}

test gate2-kind {a gate kind other than nand or nor is refused before anything is painted} -body {
    slice::gate2 nokit
} -returnCodes error -result {gate kind must be nand or nor, not 'nokit'}

cleanupTests
