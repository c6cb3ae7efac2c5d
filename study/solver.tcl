# Inverter chain optimum

namespace eval solver {
    variable e [expr {exp(1.0)}]

    # Iteration counts
    variable newton_limit 50
    variable bisection_count 200

    # Bracket of rho, and of ln H for the boundaries
    variable rho_bracket [list [expr {exp(1.0)}] 10.0]
    variable log_bracket {0.0 50.0}

    # Columns that every printed table starts with
    variable columns {0 0.6 0.8 1.0}
}

# Say whether a value is a finite number
# Tcl reads nan and inf as doubles, and expr refuses arithmetic on NaN.
proc solver::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < Inf}} below]} {
        return 0
    }
    return $below
}

# Refuse a parasitic delay outside 0 to 5
proc solver::check_p_inv {p_inv} {
    if {![finite $p_inv] || $p_inv < 0 || $p_inv > 5} {
        error "p_inv must be a finite number from 0 to 5, not '$p_inv'"
    }
}

# Refuse a stage count outside 1 to 9
proc solver::check_n {n} {
    if {![string is integer -strict $n] || $n < 1 || $n > 9} {
        error "n must be a whole number from 1 to 9, not '$n'"
    }
}

# Give p_inv + rho (1 - ln rho)
proc solver::rho_residual {p_inv rho} {
    return [expr {$p_inv + $rho * (1.0 - log($rho))}]
}

# Halve a bracket a fixed number of times
proc solver::bisect {command low high count} {
    set low_value [{*}$command $low]
    set high_value [{*}$command $high]
    if {$low_value == 0} {
        return $low
    }
    if {$high_value == 0} {
        return $high
    }
    if {($low_value < 0) == ($high_value < 0)} {
        error "no sign change between $low and $high"
    }
    for {set step 0} {$step < $count} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set value [{*}$command $middle]
        if {$value == 0} {
            return $middle
        }
        if {($value < 0) == ($low_value < 0)} {
            set low $middle
            set low_value $value
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Run Newton's method for rho from e, giving "" when it fails
proc solver::newton {p_inv limit} {
    variable e
    variable rho_bracket
    lassign $rho_bracket low high
    set rho $e
    for {set step 0} {$step < $limit} {incr step} {
        set slope [expr {-log($rho)}]
        set change [expr {[rho_residual $p_inv $rho] / $slope}]
        set rho [expr {$rho - $change}]
        if {$rho < $low || $rho > $high} {
            return ""
        }
        if {abs($change) <= 1e-13 * $rho} {
            return $rho
        }
    }
    return ""
}

# Solve p_inv + rho (1 - ln rho) = 0 for the best stage effort
# The residual is concave and falling on the bracket, so Newton from e
# converges for every p_inv from 0 to 5 and the bisection is a guard.
proc solver::rho {p_inv} {
    variable newton_limit
    variable bisection_count
    variable rho_bracket
    check_p_inv $p_inv

    set rho [newton $p_inv $newton_limit]
    if {$rho ne ""} {
        return $rho
    }
    return [bisect [list [namespace current]::rho_residual $p_inv] {*}$rho_bracket $bisection_count]
}

# Give the delay of n stages less that of n + 1, in tau, at ln H
proc solver::delay_gap {n p_inv log_h} {
    set fewer [expr {$n * (exp($log_h / $n) + $p_inv)}]
    set more [expr {($n + 1) * (exp($log_h / ($n + 1)) + $p_inv)}]
    return [expr {$fewer - $more}]
}

# Find the path effort at which n and n + 1 stages are equally fast
proc solver::boundary {n p_inv} {
    variable bisection_count
    variable log_bracket
    check_n $n
    check_p_inv $p_inv
    set log_h [bisect [list [namespace current]::delay_gap $n $p_inv] {*}$log_bracket $bisection_count]
    return [expr {exp($log_h)}]
}

# Tabulate the boundaries for n = 1 to 9, one column per p_inv
proc solver::table {columns} {
    set rows {}
    for {set n 1} {$n <= 9} {incr n} {
        set row [list $n]
        foreach p_inv $columns {
            lappend row [boundary $n $p_inv]
        }
        lappend rows $row
    }
    return $rows
}

# Size chains of 1 to 6 inverters for an electrical effort H
proc solver::example {h p_inv tau_ps} {
    if {![finite $h] || $h <= 1} {
        error "H must be a finite number above 1, not '$h'"
    }
    check_p_inv $p_inv
    if {![finite $tau_ps] || $tau_ps <= 0} {
        error "tau_ps must be a finite number above zero, not '$tau_ps'"
    }
    set rows {}
    for {set n 1} {$n <= 6} {incr n} {
        set effort [expr {pow($h, 1.0 / $n)}]
        set delay [expr {$n * ($effort + $p_inv)}]
        lappend rows [dict create n $n effort $effort delay_tau $delay delay_ps [expr {$delay * $tau_ps}]]
    }
    return $rows
}

# Pick the stage count of least delay, the smaller n on a tie
proc solver::best {rows} {
    if {![llength $rows]} {
        error "no rows to choose from"
    }
    set chosen [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set delay [dict get $row delay_tau]
        set least [dict get $chosen delay_tau]
        if {$delay < $least || ($delay == $least && [dict get $row n] < [dict get $chosen n])} {
            set chosen $row
        }
    }
    return [dict get $chosen n]
}

# Print rho, the boundary table and the example
proc solver::report {values} {
    variable columns
    foreach value $values {
        check_p_inv $value
    }

    set all [concat $columns $values]
    puts "solver: best stage effort rho, from p_inv + rho (1 - ln rho) = 0"
    puts [format "%10s%12s" p_inv rho]
    foreach value $all {
        puts [format "%10s%12.4f" $value [rho $value]]
    }
    puts ""

    puts "solver: path effort H at which n and n + 1 inverters give equal delay"
    puts [format "%10s%s" "n \\ p_inv" [join [lmap value $all {format %12s $value}] ""]]
    foreach row [table $all] {
        set cells [lmap value [lrange $row 1 end] {format %12.2f $value}]
        puts [format "%10s%s" [lindex $row 0] [join $cells ""]]
    }

    set rows [example 64 1 1]
    puts ""
    puts "solver: H = 64, p_inv = 1, tau = 1 ps"
    puts [format "%10s%14s%14s%14s" N effort "delay (tau)" "delay (ps)"]
    foreach row $rows {
        dict with row {
            puts [format "%10d%14.3f%14.3f%14.3f" $n $effort $delay_tau $delay_ps]
        }
    }
    puts "solver: best N = [best $rows]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {solver::report $argv} message]} {
        puts stderr "solver: $message"
        exit 1
    }
}
