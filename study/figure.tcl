# Bench figures from a signoff run folder
source [file join [file dirname [info script]] .. benches bench.tcl]

namespace eval figure {}

# One figure that a bench printed at one corner of a run
proc figure::read {run figure corner} {
    if {![regexp {^(\w+)\.(\w+)$} $figure -> bench_name name]} {
        error "figure '$figure' is not BENCH.NAME"
    }
    set log [file join $run spec $bench_name $corner command.log]
    if {![file exists $log]} {
        error "the run in $run has no output of bench $bench_name at $corner"
    }
    set found [bench::pairs [bench::slurp $log]]
    if {![dict exists $found $name]} {
        error "$log has no figure $name"
    }
    set value [dict get $found $name]
    if {![bench::number $value]} {
        error "$name in $log is '$value', which is not a finite number"
    }
    return $value
}

# Read the chosen driver from a sign-off configuration's [vars] table
proc figure::top {path} {
    if {![file isfile $path]} {
        error "no sign-off configuration at $path"
    }
    set inside 0
    foreach line [split [bench::slurp $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[vars]}}]
            continue
        }
        if {$inside && [regexp {^top\s*=\s*"([^"]+)"$} $line -> top]} {
            return $top
        }
    }
    error "$path gives no top in its \[vars\] table"
}

# Read a driver's figure from the bench that judges it
# The chosen driver is judged in the spine bench and every other driver in
# the rivals bench. The rivals bench also runs the chosen driver for its
# tile, so the same figure can stand in both logs. Gives the figure's full
# name and its value.
proc figure::judged {run name corner driver config} {
    set bench [expr {$driver eq [figure::top $config] ? "spine" : "rivals"}]
    return [list $bench.$name [figure::read $run $bench.$name $corner]]
}
