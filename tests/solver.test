# Inverter chain optimum tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] study solver.tcl]
source $script

puts "solver tests: rho, the stage count boundaries and the H = 64 example"

# Compare two numbers to a relative tolerance
proc near {want got tolerance} {
    if {![string is double -strict $got]} {
        return 0
    }
    return [expr {abs($got - $want) <= $tolerance * abs($want)}]
}

# Give delay_tau of one example row
proc delay_of {rows n} {
    foreach row $rows {
        if {[dict get $row n] == $n} {
            return [dict get $row delay_tau]
        }
    }
    error "no row for n = $n"
}

# Best stage effort

test solver-rho-zero {p_inv 0 gives e} -body {
    set rho [solver::rho 0]
    list [format %.3f $rho] [near [expr {exp(1.0)}] $rho 1e-12]
} -result {2.718 1}

test solver-rho-one {p_inv 1 gives 3.59} -body {
    format %.3f [solver::rho 1]
} -result 3.591

test solver-rho-one-four {p_inv 1 gives 3.5911 to four digits} -body {
    format %.4f [solver::rho 1]
} -result 3.5911

test solver-rho-limits {p_inv 0 and 5 are accepted} -body {
    lmap p_inv {0 5} {
        expr {abs([solver::rho_residual $p_inv [solver::rho $p_inv]]) < 1e-9}
    }
} -result {1 1}

test solver-rho-below {p_inv just under 0 is refused} -body {
    solver::rho -0.001
} -returnCodes error -match glob -result {p_inv must be a finite number from 0 to 5, not '-0.001'}

test solver-rho-above {p_inv just over 5 is refused} -body {
    solver::rho 5.001
} -returnCodes error -match glob -result {p_inv must be a finite number from 0 to 5, not '5.001'}

foreach {name value} {nan nan inf inf minus-inf -inf text text empty {} pair {1 2}} {
    test solver-rho-refuse-$name "p_inv '$value' is refused" -body {
        solver::rho $value
    } -returnCodes error -result "p_inv must be a finite number from 0 to 5, not '$value'"
}

foreach p_inv {0.6 2.5} {
    test solver-rho-equation-$p_inv "rho at p_inv $p_inv satisfies the equation" -body {
        set rho [solver::rho $p_inv]
        expr {abs($p_inv + $rho * (1 - log($rho))) <= 1e-9}
    } -result 1
}

# Newton from e converges for every p_inv from 0 to 5, so no p_inv reaches
# the bisection through rho. The helpers are tested on their own instead.
test solver-newton-gives-up {Newton cut to one step gives nothing} -body {
    solver::newton 5 1
} -result {}

test solver-bisect-rho {bisection on the equation agrees with rho} -body {
    set rho [solver::bisect [list solver::rho_residual 1] [expr {exp(1.0)}] 10.0 200]
    list [format %.4f $rho] [near [solver::rho 1] $rho 1e-12] \
        [expr {abs([solver::rho_residual 1 $rho]) <= 1e-9}]
} -result {3.5911 1 1}

test solver-bisect-no-sign-change {bisection refuses a bracket without a root} -body {
    solver::bisect [list solver::rho_residual 1] 4.0 10.0 50
} -returnCodes error -match glob -result {no sign change*}

# Return an exact root at either end of the bracket
# Halving gives back a double such as 2.0, so the integer 2 shows that the
# end itself was returned.
proc rising {x} {
    expr {$x - 2}
}

proc falling {x} {
    expr {2 - $x}
}

test solver-bisect-root-low-rising {a rising function with its root at the low end} -body {
    solver::bisect rising 2 5 50
} -result 2

test solver-bisect-root-high-rising {a rising function with its root at the high end} -body {
    solver::bisect rising 0 2 50
} -result 2

test solver-bisect-root-low-falling {a falling function with its root at the low end} -body {
    solver::bisect falling 2 5 50
} -result 2

test solver-bisect-root-high-falling {a falling function with its root at the high end} -body {
    solver::bisect falling 0 2 50
} -result 2

# Stage count boundaries

test solver-boundary-one-zero {n 1 at p_inv 0 is 4} -body {
    near 4.0 [solver::boundary 1 0] 1e-6
} -result 1

test solver-boundary-one-one {n 1 at p_inv 1 is (1 + sqrt 2)^2} -body {
    set h [solver::boundary 1 1]
    list [format %.3f $h] [expr {abs($h - (1 + sqrt(2)) ** 2) <= 1e-6}]
} -result {5.828 1}

test solver-boundary-two-zero {n 2 at p_inv 0 is 1.5^6} -body {
    near [expr {1.5 ** 6}] [solver::boundary 2 0] 1e-9
} -result 1

test solver-boundary-three-zero {n 3 at p_inv 0 is (4/3)^12} -body {
    near [expr {(4.0 / 3) ** 12}] [solver::boundary 3 0] 1e-9
} -result 1

test solver-boundary-equal-delay {every boundary gives equal delays} -body {
    set failed {}
    foreach p_inv {0 0.6 0.8 1.0 2.5 5} {
        for {set n 1} {$n <= 9} {incr n} {
            set h [solver::boundary $n $p_inv]
            set fewer [expr {$n * ($h ** (1.0 / $n) + $p_inv)}]
            set more [expr {($n + 1) * ($h ** (1.0 / ($n + 1)) + $p_inv)}]
            if {![near $fewer $more 1e-9]} {
                lappend failed [list $n $p_inv $fewer $more]
            }
        }
    }
    set failed
} -result {}

foreach {name n} {zero 0 ten 10 half 1.5} {
    test solver-boundary-refuse-$name "n $n is refused" -body {
        solver::boundary $n 1
    } -returnCodes error -result "n must be a whole number from 1 to 9, not '$n'"
}

foreach {name value} {nan nan above 5.001 text text} {
    test solver-boundary-refuse-p-$name "boundary refuses p_inv '$value'" -body {
        solver::boundary 1 $value
    } -returnCodes error -result "p_inv must be a finite number from 0 to 5, not '$value'"
}

test solver-boundary-rising {the boundaries rise with n in every column} -body {
    set columns {0 0.6 0.8 1.0 2.5 5}
    set rows [solver::table $columns]
    set failed {}
    for {set column 1} {$column <= [llength $columns]} {incr column} {
        for {set row 1} {$row < [llength $rows]} {incr row} {
            set lower [lindex $rows [expr {$row - 1}] $column]
            set upper [lindex $rows $row $column]
            if {$upper <= $lower} {
                lappend failed [list [lindex $columns [expr {$column - 1}]] $row $lower $upper]
            }
        }
    }
    set failed
} -result {}

# Boundary table

test solver-table-shape {the table has rows for n 1 to 9} -body {
    lmap row [solver::table {0 1}] {list [lindex $row 0] [llength $row]}
} -result {{1 3} {2 3} {3 3} {4 3} {5 3} {6 3} {7 3} {8 3} {9 3}}

test solver-table-first-row {the first row matches the lecture table} -body {
    lassign [lindex [solver::table {0 0.6 0.8 1.0}] 0] n zero six eight one
    list $n [format %.1f $zero] [format %.2f $six] [format %.2f $eight] [format %.2f $one]
} -result {1 4.0 5.13 5.48 5.83}

# H = 64 example

test solver-example-best {H 64 at p_inv 1 is best with three stages} -body {
    solver::best [solver::example 64 1 1]
} -result 3

test solver-example-three {three stages have an effort of 4 and a delay of 15 tau} -body {
    set row [lindex [solver::example 64 1 1] 2]
    list [dict get $row n] [format %.3f [dict get $row effort]] \
        [format %.3f [dict get $row delay_tau]] [format %.3f [dict get $row delay_ps]]
} -result {3 4.000 15.000 15.000}

test solver-example-short {one and two stages give 65 and 18 tau} -body {
    set rows [solver::example 64 1 1]
    list [format %.3f [delay_of $rows 1]] [format %.3f [delay_of $rows 2]]
} -result {65.000 18.000}

test solver-example-tau {delay_ps scales with tau} -body {
    format %.3f [dict get [lindex [solver::example 64 1 2.5] 2] delay_ps]
} -result 37.500

test solver-example-count {the example has six rows} -body {
    lmap row [solver::example 64 1 1] {dict get $row n}
} -result {1 2 3 4 5 6}

foreach {name h tau message} {
    tau-zero 64 0 {tau_ps must be a finite number above zero, not '0'}
    tau-negative 64 -1 {tau_ps must be a finite number above zero, not '-1'}
    tau-nan 64 nan {tau_ps must be a finite number above zero, not 'nan'}
    h-one 1 1 {H must be a finite number above 1, not '1'}
    h-text text 1 {H must be a finite number above 1, not 'text'}
} {
    test solver-example-refuse-$name "example refuses H '$h' with tau '$tau'" -body {
        solver::example $h 1 $tau
    } -returnCodes error -result $message
}

# Choice of stage count

test solver-best-least-first {the least delay first is picked} -body {
    solver::best {{n 1 delay_tau 10.0} {n 2 delay_tau 12.0} {n 3 delay_tau 14.0}}
} -result 1

test solver-best-least-last {the least delay last is picked} -body {
    solver::best {{n 1 delay_tau 14.0} {n 2 delay_tau 12.0} {n 3 delay_tau 10.0}}
} -result 3

test solver-best-tie {equal delays give the smaller n} -body {
    solver::best {{n 4 delay_tau 10.0} {n 2 delay_tau 10.0} {n 3 delay_tau 11.0}}
} -result 2

test solver-best-empty {an empty list is refused} -body {
    solver::best {}
} -returnCodes error -result {no rows to choose from}

# Command line

test solver-script-print {the command line prints the tables} -body {
    set output [exec [info nameofexecutable] $script 0.9 1.1]
    set lines [split $output \n]
    list [string match "solver:*" [lindex $lines 0]] \
        [regexp -line {^\s+1\.1\s+3\.6687$} $output] \
        [regexp -line {^\s+1\s+4\.00\s+5\.13\s+5\.48\s+5\.83\s} $output] \
        [regexp -line {^\s+3\s+4\.000\s+15\.000\s+15\.000$} $output] \
        [string match "*best N = 3*" $output]
} -result {1 1 1 1 1}

test solver-script-refuse {the command line exits 1 on a bad p_inv} -body {
    set code [catch {exec [info nameofexecutable] $script nan 2>@1} output]
    list $code [string match "*p_inv must be a finite number*" $output]
} -result {1 1}

cleanupTests
