# Least-squares fits of delay against fanout

source [file join [file dirname [file dirname [file normalize [info script]]]] char measure.tcl]

namespace eval fit {}

# Fit y = intercept + slope x to two or more points
# Each residual is also given as a percentage of its measured y, which
# must therefore be above zero.
proc fit::line {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    set count [llength $xs]
    if {$count < 2} {
        error "a line needs at least two points, not $count"
    }
    set points {}
    foreach x $xs y $ys {
        set x [measure::number $x "x value"]
        set y [measure::number $y "y value"]
        if {$y <= 0.0} {
            error "y value $y is not above zero, so its residual has no percentage"
        }
        lappend points $x $y
    }

    # Solve the normal equations about the mean
    set sum_x 0.0
    set sum_y 0.0
    foreach {x y} $points {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set spread 0.0
    set product 0.0
    foreach {x y} $points {
        set spread [expr {$spread + ($x - $mean_x) ** 2}]
        set product [expr {$product + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$spread <= 1e-12 * max(1.0, $mean_x ** 2) * $count} {
        error "every x value is $mean_x, so no slope can be fitted"
    }
    set slope [expr {$product / $spread}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

    # List the residuals
    set residuals {}
    set percentages {}
    foreach {x y} $points {
        set residual [expr {$y - ($intercept + $slope * $x)}]
        lappend residuals $residual
        lappend percentages [expr {100.0 * abs($residual) / $y}]
    }
    return [dict create slope $slope intercept $intercept residuals $residuals \
        residual_pct $percentages largest_pct [fit::largest $percentages]]
}

# Give the greatest of one or more numbers
proc fit::largest {values} {
    if {[llength $values] == 0} {
        error "no values to take the greatest of"
    }
    set greatest ""
    foreach value $values {
        set number [measure::number $value "value"]
        if {$greatest eq "" || $number > $greatest} {
            set greatest $number
        }
    }
    return $greatest
}

# Give the line's value at one x
proc fit::at {line x} {
    return [expr {[dict get $line intercept] + [dict get $line slope] * [measure::number $x "x value"]}]
}
