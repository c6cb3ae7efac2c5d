# Driver supply charge against C V

namespace eval chargecheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner tt
    variable driver spine_chain4
    variable sizes [file join $root layout sizes.tcl]
    variable limits [file join $root signoff spine.limits.toml]

    # the configuration whose [vars] top runs in the spine bench
    variable config [file join $root signoff spine.toml]

    # Accepted ratios of the bench's charge to the hand figure
    # The hand figure leaves out drain junctions and short-circuit charge, so
    # the rising edge, which carries the column, should sit near 1.1 to 1.25.
    # The falling edge's figure is mostly gate capacitance, which handcalc
    # takes at full oxide over the whole swing, so that edge can sit below 1.
    variable band {0.8 1.3}
}

source [file join $chargecheck::root checks charcheck.tcl]
source [file join $chargecheck::root study pathmethod.tcl]
source [file join $chargecheck::root benches spine.tcl]

proc chargecheck::say {text} {
    puts "chargecheck: $text"
    flush stdout
}

# List each net of a driver of count stages with the spine edge on which it rises
# The output rises with the spine, and the stages before it take turns.
proc chargecheck::nets {count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "stage count must be a whole number of at least 1, not '$count'"
    }
    set nets {}
    for {set stage 1} {$stage < $count} {incr stage} {
        lappend nets stage$stage [expr {($count - $stage) % 2 ? "fall" : "rise"}]
    }
    lappend nets [schematic::output $count] rise
    return $nets
}

# Give the charge that the driver's supply should deliver on each spine edge, in pC
# A net draws charge from the supply only when it rises, and the column is
# charged on the rising edge. The output has no gate in the driver's own
# netlist, so only its wiring is counted there.
proc chargecheck::hand {netlist count vdd load_rise_fF} {
    foreach {name value} [list vdd $vdd column.load_rise_fF $load_rise_fF] {
        if {![bench::number $value] || !($value > 0)} {
            error "$name must be a positive number, not '$value'"
        }
    }
    set sums [dict create rise [expr {double($load_rise_fF)}] fall 0.0]
    set rows {}
    set output [lindex [nets $count] end-1]
    foreach {net edge} [nets $count] {
        if {$net eq $output} {
            set wiring [handcalc::wiring_fF $netlist $net]
            set load [dict create gate_fF 0.0 wiring_fF $wiring total_fF $wiring]
        } else {
            set load [handcalc::net_load $netlist $net]
        }
        lappend rows [dict merge [dict create net $net edge $edge] $load]
        dict set sums $edge [expr {[dict get $sums $edge] + [dict get $load total_fF]}]
    }

    # Convert fF times V to pC
    return [dict create nets $rows \
        rise_pC [expr {$vdd * [dict get $sums rise] / 1e3}] \
        fall_pC [expr {$vdd * [dict get $sums fall] / 1e3}]]
}

# Work out the hand figures and judge the bench's charges against them
# Each edge and the cycle give rows of their own, so a good edge never hides
# a bad one.
proc chargecheck::compare {run extracted} {
    variable corner
    variable driver
    variable sizes
    variable limits
    variable config
    variable band
    if {![file isdirectory $run]} {
        error "no run folder at $run"
    }

    # Read the hand figure's inputs
    set drivers [sizing::read $sizes]
    if {![dict exists $drivers $driver]} {
        error "$sizes has no driver $driver"
    }
    set count [dict get $drivers $driver N]
    set vdd [dict get [corners::find $limits $corner] vdd]
    set netlist [charcheck::netlist [file join $extracted $driver.spice] $driver]
    set load_rise_fF [figure::read $run column.load_rise_fF $corner]
    set hand [hand $netlist $count $vdd $load_rise_fF]
    dict set hand cycle_pC [expr {[dict get $hand rise_pC] + [dict get $hand fall_pC]}]

    # Read and judge both edges and the cycle
    set short [spine::short $driver]
    set rows {}
    set measured {}
    foreach {what name} [list rise ${short}_charge_rise_pC fall ${short}_charge_fall_pC cycle ${short}_charge_pC] {
        lassign [figure::judged $run $name $corner $driver $config] figure value
        set reference [dict get $hand ${what}_pC]
        set status [catch {charcheck::compare $value $reference $band} result options]
        if {$status && [dict get $options -errorcode] ne {CHARCHECK BAND}} {
            return -options $options "$figure: $result"
        }
        lappend rows [dict create what $what figure $figure measured $value hand $reference \
            ratio [expr {double($value) / $reference}] verdict [expr {$status ? "fail" : "pass"}]]
        dict set measured $what $value
    }

    # Work out where a swapped pair of edges would land
    set rise [dict get $hand rise_pC]
    set fall [dict get $hand fall_pC]
    set swapped [dict create \
        rise [expr {[dict get $measured rise] / $fall}] \
        fall [expr {[dict get $measured fall] / $rise}] \
        spread [expr {max($rise, $fall) / min($rise, $fall)}] \
        width [expr {double([lindex $band 1]) / [lindex $band 0]}]]
    return [dict create vdd $vdd count $count load_rise_fF $load_rise_fF \
        hand $hand rows $rows swapped $swapped]
}

# Print the hand figure and the rows, and give those that failed
proc chargecheck::run {run extracted} {
    variable corner
    variable driver
    variable band
    say "reading $driver in $extracted and the column and spine figures at $corner in $run"
    set compared [compare $run $extracted]

    # Print the pieces of the hand figure
    say [format "vdd %.3f V, %s has %d stages" [dict get $compared vdd] $driver [dict get $compared count]]
    foreach row [dict get $compared hand nets] {
        dict with row {
            say [format "%s %.3f fF (gate %.3f, wiring %.3f) rises on the spine's %s edge" \
                $net $total_fF $gate_fF $wiring_fF $edge]
        }
    }
    say [format "column.load_rise_fF %.3f fF is charged on the spine's rise edge" [dict get $compared load_rise_fF]]

    # Print each edge and the cycle
    set failed {}
    foreach row [dict get $compared rows] {
        dict with row {
            set text [format "%s %.4f pC measured, %.4f pC from C V, ratio %.3f, band %g to %g" \
                $figure $measured $hand $ratio {*}$band]
            if {$verdict eq "pass"} {
                say "$text, passes"
            } else {
                say "$text, FAILS"
                lappend failed $what
            }
        }
    }

    # Print the swapped ratios
    dict with compared swapped {
        say [format "with the edges swapped, rise would give %.3f and fall %.3f" $rise $fall]
        if {$spread > $width} {
            say [format "the hand figures differ by a factor %.2f, more than the band's width of %.3f, so a swapped pair of edges fails" $spread $width]
        } else {
            say [format "the hand figures differ by a factor %.2f, within the band's width of %.3f, so a swapped pair of edges cannot be told apart" $spread $width]
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh checks/chargecheck.tcl RUN_FOLDER EXTRACTED_FOLDER \[CONFIG\]"
        exit 2
    }
    if {[llength $argv] == 3} {
        set chargecheck::config [lindex $argv 2]
    }
    if {[catch {chargecheck::run {*}[lrange $argv 0 1]} failed]} {
        puts stderr "chargecheck: $failed"
        exit 1
    }
    if {[llength $failed]} {
        puts stderr "chargecheck: outside [join $chargecheck::band { to }] of C V: [join $failed {, }]"
        exit 1
    }
    chargecheck::say "both edges and the cycle of $chargecheck::driver lie within [join $chargecheck::band { to }] of C V"
}
