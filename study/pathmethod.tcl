# Path method prediction of a driver's arrival at row 63
source [file join [file dirname [file normalize [info script]]] figure.tcl]
source [file join [file dirname [file normalize [info script]]] sizing.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] checks handcalc.tcl]

namespace eval pathmethod {
    # finger pairs of each receiver in spine_column64
    variable receiver_pairs 3
}

# Give each stage's electrical effort from the drawn pairs and the load
proc pathmethod::efforts {pairs load_fF c_unit_fF} {
    if {![llength $pairs]} {
        error "a driver needs at least one stage"
    }
    foreach value [concat $pairs [list $load_fF $c_unit_fF]] {
        if {![bench::number $value] || !($value > 0)} {
            error "'$value' is not a positive number"
        }
    }
    set efforts {}
    foreach this [lrange $pairs 0 end-1] next [lrange $pairs 1 end] {
        lappend efforts [expr {double($next) / $this}]
    }
    lappend efforts [expr {$load_fF / ([lindex $pairs end] * $c_unit_fF)}]
    return $efforts
}

# Predict a driver's arrival at row63_out at one corner
# Every stage of the driver costs tau (h + p_inv), with the 8-pair slice's
# fitted tau and p_inv, and row 63's receiver one more stage whose load is
# its own output wiring. The spine's resistance is left out, because its
# met2 adds tens of ohms to the hundreds of the gates' own feed.
proc pathmethod::predict {run driver corner sizes column_netlist} {
    variable receiver_pairs
    set drivers [sizing::read $sizes]
    if {![dict exists $drivers $driver]} {
        error "$sizes has no driver $driver"
    }
    set pairs [dict get $drivers $driver pairs]
    set tau [figure::read $run fanout.slice_tau_ps $corner]
    set p_inv [figure::read $run fanout.slice_p_inv $corner]
    set c_unit [figure::read $run fanout.c_unit_fF $corner]
    set load [figure::read $run column.load_fF $corner]

    set efforts [pathmethod::efforts $pairs $load $c_unit]
    set wiring [handcalc::wiring_fF [handcalc::read_netlist $column_netlist] row63_out]
    set receiver [expr {$wiring / ($receiver_pairs * $c_unit)}]
    set delay [expr {[llength $pairs] * $p_inv + $receiver + $p_inv}]
    foreach effort $efforts {
        set delay [expr {$delay + $effort}]
    }
    return [dict create tau_ps $tau p_inv $p_inv efforts $efforts receiver_effort $receiver \
        delay_tau $delay delay_ps [expr {$delay * $tau}]]
}

# Predict a skewed driver's arrival at row63_out on each spine edge
# The driver's stages are predicted as its sizing predicts them, from the
# slice's rising and falling lines at the corner, and row 63's receiver
# adds one balanced stage on the edge that it makes, which is the opposite
# of the spine's.
proc pathmethod::skew_predict {run driver corner sizes column_netlist} {
    variable receiver_pairs
    set skewed [sizing::read_skewed $sizes]
    if {![dict exists $skewed $driver]} {
        error "$sizes has no skewed driver $driver"
    }
    set sized [dict get $skewed $driver]
    set inputs [dict create \
        c_unit_fF [figure::read $run fanout.c_unit_fF $corner] \
        load_fF [figure::read $run column.load_fF $corner]]
    # Refuse a slope that does not rise
    # Each edge's slope weights only some of the stages, so a flat or negative
    # one can still leave a positive prediction to be judged.
    foreach edge {rise fall} {
        set tau [figure::read $run fanout.slice_tau_${edge}_ps $corner]
        if {$tau <= 0} {
            error "fanout.slice_tau_${edge}_ps at $corner is $tau, not above zero"
        }
        dict set inputs tau_${edge}_ps $tau
        dict set inputs intercept_${edge}_ps [figure::read $run fanout.slice_intercept_${edge}_ps $corner]
    }
    set stages [sizing::skew_arrivals $inputs [dict get $sized nfet] [dict get $sized pfet]]

    set wiring [handcalc::wiring_fF [handcalc::read_netlist $column_netlist] row63_out]
    set receiver [expr {$wiring / ($receiver_pairs * [dict get $inputs c_unit_fF])}]
    set result [dict create nfet [dict get $sized nfet] pfet [dict get $sized pfet] receiver_effort $receiver]
    foreach {spine edge} {rise fall fall rise} {
        set stage_ps [dict get $stages ${spine}_ps]
        set receiver_ps [expr {[dict get $inputs tau_${edge}_ps] * $receiver + [dict get $inputs intercept_${edge}_ps]}]
        dict set result ${spine}_stages_ps $stage_ps
        dict set result ${spine}_receiver_ps $receiver_ps
        dict set result ${spine}_ps [expr {$stage_ps + $receiver_ps}]
    }
    return $result
}
