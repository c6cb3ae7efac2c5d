# Spine arrival against the path method

namespace eval pathcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner tt
    variable driver spine_chain4
    variable column spine_column64
    variable sizes [file join $root layout sizes.tcl]

    # Accepted ratios of the measured arrival to the prediction
    variable band {0.8 1.25}

    # the skewed driver, predicted edge by edge
    variable skewed spine_skew4
    variable skewed_band {0.85 1.15}

    # the configuration whose [vars] top runs in the spine bench
    variable config [file join $root signoff spine.toml]
}

source [file join $pathcheck::root checks charcheck.tcl]
source [file join $pathcheck::root study pathmethod.tcl]
source [file join $pathcheck::root benches spine.tcl]

proc pathcheck::say {text} {
    puts "pathcheck: $text"
    flush stdout
}

# Predict the arrival and judge each edge's against it
# The ramp drive is used, because its sharp input is nearest to the path
# method's own step. Each edge gives a row of its own, so a good edge never
# hides a bad one.
proc pathcheck::compare {run extracted} {
    variable corner
    variable driver
    variable column
    variable sizes
    variable band
    if {![file isdirectory $run]} {
        error "no run folder at $run"
    }

    # Make the prediction
    set netlist [file join $extracted $column.spice]
    charcheck::netlist $netlist $column
    set prediction [pathmethod::predict $run $driver $corner $sizes $netlist]
    set predicted [dict get $prediction delay_ps]

    # Read and judge both edges
    set rows {}
    foreach edge {rise fall} {
        lassign [pathcheck::measured $run [spine::short $driver]_ramp_${edge}_row63_ps $corner $driver] name measured
        set status [catch {charcheck::compare $measured $predicted $band} result options]
        if {$status && [dict get $options -errorcode] ne {CHARCHECK BAND}} {
            return -options $options "$name: $result"
        }
        lappend rows [dict create edge $edge figure $name measured $measured predicted $predicted \
            ratio [expr {double($measured) / $predicted}] verdict [expr {$status ? "fail" : "pass"}]]
    }
    return [dict create prediction $prediction \
        pairs [dict get [sizing::read $sizes] $driver pairs] rows $rows]
}

# Read a driver's figure from the bench that judges it
proc pathcheck::measured {run name corner driver} {
    variable config
    return [figure::judged $run $name $corner $driver $config]
}

# Judge each edge of the skewed driver against its own prediction
proc pathcheck::compare_skewed {run extracted} {
    variable corner
    variable skewed
    variable column
    variable sizes
    variable skewed_band
    if {![file isdirectory $run]} {
        error "no run folder at $run"
    }
    set netlist [file join $extracted $column.spice]
    charcheck::netlist $netlist $column
    set prediction [pathmethod::skew_predict $run $skewed $corner $sizes $netlist]
    set rows {}
    foreach edge {rise fall} {
        lassign [pathcheck::measured $run [spine::short $skewed]_ramp_${edge}_row63_ps $corner $skewed] name measured
        set predicted [dict get $prediction ${edge}_ps]
        set status [catch {charcheck::compare $measured $predicted $skewed_band} result options]
        if {$status && [dict get $options -errorcode] ne {CHARCHECK BAND}} {
            return -options $options "$name: $result"
        }
        lappend rows [dict create edge $edge figure $name measured $measured predicted $predicted \
            ratio [expr {double($measured) / $predicted}] verdict [expr {$status ? "fail" : "pass"}]]
    }
    return [dict create prediction $prediction rows $rows]
}

# Print the rows of one driver and give the edges that failed
proc pathcheck::judged {driver rows band} {
    set failed {}
    foreach row $rows {
        dict with row {
            set text [format "%s %.3f ps measured, %.3f ps predicted, ratio %.3f, band %g to %g" \
                $figure $measured $predicted $ratio {*}$band]
            if {$verdict eq "pass"} {
                say "$text, passes"
            } else {
                say "$text, FAILS"
                lappend failed "$driver $edge"
            }
        }
    }
    return $failed
}

# Print the prediction and the rows, and give the edges that failed
proc pathcheck::run {run extracted} {
    variable corner
    variable driver
    variable column
    variable band
    say "reading the fanout and column figures at $corner in $run and $column in $extracted"
    set compared [compare $run $extracted]

    # Print the pieces of the prediction
    dict with compared prediction {}
    say [format "tau %.3f ps and p_inv %.4f from the fanout bench" $tau_ps $p_inv]
    say [format "stage efforts %s for pairs %s, the last stage driving column.load_fF" \
        [join [lmap effort $efforts {format %.3f $effort}]] [join [dict get $compared pairs]]]
    say [format "receiver effort %.3f from the wiring of row63_out" $receiver_effort]
    say [format "predicted arrival %.3f tau, %.3f ps" $delay_tau $delay_ps]

    # Print each edge
    set failed [pathcheck::judged $driver [dict get $compared rows] $band]

    # Say what a single prediction cannot tell
    lassign [lmap row [dict get $compared rows] {dict get $row measured}] rise fall
    say [format "the rise and fall arrivals lie %.1f %% apart and the prediction is one figure for both, so a swapped pair of edges cannot be told apart and only the band is applied" \
        [expr {abs($rise - $fall) / min($rise, $fall) * 100}]]

    # Predict the skewed driver edge by edge
    variable skewed
    variable skewed_band
    set compared [compare_skewed $run $extracted]
    dict with compared prediction {}
    say [format "%s with nfet %s and pfet %s, receiver effort %.3f" $skewed [join $nfet] [join $pfet] $receiver_effort]
    foreach edge {rise fall} {
        say [format "%s spine edge predicted %.3f ps, the stages %.3f ps and the receiver %.3f ps" $edge \
            [set ${edge}_ps] [set ${edge}_stages_ps] [set ${edge}_receiver_ps]]
    }
    lappend failed {*}[pathcheck::judged $skewed [dict get $compared rows] $skewed_band]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh checks/pathcheck.tcl RUN_FOLDER EXTRACTED_FOLDER \[CONFIG\]"
        exit 2
    }
    if {[llength $argv] == 3} {
        set pathcheck::config [lindex $argv 2]
    }
    if {[catch {pathcheck::run {*}[lrange $argv 0 1]} failed]} {
        puts stderr "pathcheck: $failed"
        exit 1
    }
    if {[llength $failed]} {
        puts stderr "pathcheck: outside the band of the path method: [join $failed {, }]"
        exit 1
    }
    pathcheck::say "both edges of $pathcheck::driver lie within [join $pathcheck::band { to }] of the path method, and both of $pathcheck::skewed within [join $pathcheck::skewed_band { to }] of its own"
}
