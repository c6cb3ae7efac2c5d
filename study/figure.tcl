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
