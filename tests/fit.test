# Least-squares fit

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] study fit.tcl]
puts "fit tests: line, largest residual and refusals"

# Round every number of a list
proc rounded {values {digits 6}} {
    return [lmap value $values {format %.${digits}f $value}]
}

test fit-exact {a line is recovered exactly from points made on it} -body {
    set hs {1 2 3 4 6 8}
    set delays [lmap h $hs {expr {27.3 * ($h + 0.68)}}]
    set line [fit::line $hs $delays]
    list [format %.9f [dict get $line slope]] [format %.9f [dict get $line intercept]] \
        [format %.9f [dict get $line largest_pct]]
} -result {27.300000000 18.564000000 0.000000000}

test fit-two-points {two points give the line through them} -body {
    set line [fit::line {1 3} {10 16}]
    rounded [list [dict get $line slope] [dict get $line intercept]]
} -result {3.000000 7.000000}

test fit-one-point {a single point is refused} -body {
    fit::line {4} {127.5}
} -returnCodes error -result {a line needs at least two points, not 1}

test fit-no-points {no points are refused} -body {
    fit::line {} {}
} -returnCodes error -result {a line needs at least two points, not 0}

test fit-unequal-counts {more x than y values are refused} -body {
    fit::line {1 2 3} {10 20}
} -returnCodes error -result {3 x values against 2 y values}

test fit-same-x {points at one x are refused} -body {
    fit::line {4 4 4} {100 110 120}
} -returnCodes error -match glob -result {every x value is 4*}

# The points 10, 21, 30 lie off their line by -1/3, +2/3 and -1/3. The
# middle residual is the largest in ps, but 1/3 of 10 is the largest share.
test fit-largest-share {the largest residual is the largest share of its own delay} -body {
    set line [fit::line {1 2 3} {10 21 30}]
    list [rounded [dict get $line residuals]] [format %.6f [dict get $line largest_pct]]
} -result {{-0.333333 0.666667 -0.333333} 3.333333}

# The point at x = 1 lies 1.4 off the line, 10 % of its 14, more than
# any other, so it is the largest in either order of the points.
test fit-largest-first {the largest residual is found when its point comes first} -body {
    set line [fit::line {1 2 3 4 5} {14 20 30 40 49}]
    list [format %.6f [dict get $line largest_pct]] [rounded [dict get $line residual_pct] 3]
} -result {10.000000 {10.000 8.000 2.000 1.000 0.816}}

test fit-largest-last {the largest residual is found when its point comes last} -body {
    set line [fit::line {5 4 3 2 1} {49 40 30 20 14}]
    list [format %.6f [dict get $line largest_pct]] [rounded [dict get $line residual_pct] 3]
} -result {10.000000 {0.816 1.000 2.000 8.000 10.000}}

test fit-garbled-text {a garbled delay is refused} -body {
    fit::line {1 2 3} {10 2O 30}
} -returnCodes error -result {y value is '2O', which is not a finite number}

test fit-garbled-nan {nan is refused} -body {
    fit::line {1 2 3} {10 nan 30}
} -returnCodes error -result {y value is 'nan', which is not a finite number}

test fit-garbled-inf {inf in h is refused} -body {
    fit::line {1 inf 3} {10 20 30}
} -returnCodes error -result {x value is 'inf', which is not a finite number}

test fit-garbled-overflow {a number past the double range is refused} -body {
    fit::line {1 2 3} {10 1e999 30}
} -returnCodes error -result {y value is '1e999', which is not a finite number}

test fit-garbled-pair {two numbers in one place are refused} -body {
    fit::line {1 {2 3} 4} {10 20 30}
} -returnCodes error -result {x value is '2 3', which is not a finite number}

test fit-zero-delay {a delay of zero is refused} -body {
    fit::line {1 2 3} {10 0 30}
} -returnCodes error -result {y value 0.0 is not above zero, so its residual has no percentage}

test fit-largest-order-a {the greatest value is found when it comes first} -body {
    fit::largest {1.84 0.19 1.11}
} -result 1.84

test fit-largest-order-b {the greatest value is found when it comes last} -body {
    fit::largest {0.19 1.11 1.84}
} -result 1.84

test fit-largest-empty {an empty list has no greatest value} -body {
    fit::largest {}
} -returnCodes error -result {no values to take the greatest of}

test fit-largest-garbled {a garbled value is refused} -body {
    fit::largest {0.19 high}
} -returnCodes error -result {value is 'high', which is not a finite number}

test fit-at {the line is evaluated at one x} -body {
    format %.6f [fit::at [fit::line {1 2} {10 12}] 4]
} -result 16.000000

cleanupTests
