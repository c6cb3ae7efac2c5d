# Driver input capacitance against clkbuf_16

namespace eval cincheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pin A

    # the clock-gated drivers take the clock on CLK
    variable clock CLK
    variable corner tt
    variable attributes {capacitance rise_capacitance fall_capacitance}

    # Drivers that are read and printed but never judged, with the reason
    variable unjudged {
        spine_inv_large "one stage sized for the load, so its input lies outside the budget by design"
    }

    # Allowed relative excess over the kit figure
    # Scaling a six-digit pF value to fF can land one ulp above the same
    # figure printed in fF, so an equal figure is given this much room.
    variable rounding 1e-9
}

source [file join $cincheck::root checks charcheck.tcl]
source [file join $cincheck::root study sizing.tcl]

proc cincheck::say {text} {
    puts "cincheck: $text"
    flush stdout
}

# Read the input capacitance of clkbuf_16 from the run, in fF
proc cincheck::kit_fF {run corner} {
    set value [figure::read $run column.cin_kit_fF $corner]
    if {$value <= 0} {
        error "cin_kit_fF of the run in $run is $value, not a positive capacitance"
    }
    return $value
}

# Give pass when a driver's figure is no larger than the kit's, else fail
proc cincheck::verdict {driver_fF kit_fF} {
    variable rounding
    expr {$driver_fF > $kit_fF * (1 + $rounding) ? "fail" : "pass"}
}

# Name the input pin that carries a driver's clock
proc cincheck::input {driver} {
    variable pin
    variable clock
    expr {[dict exists $sizing::gated $driver] ? $clock : $pin}
}

# Read every driver's figures and judge the rivals
proc cincheck::rows {liberty run} {
    variable unjudged
    variable pin
    variable corner
    variable attributes

    # Read both inputs
    set tree [reader::read $liberty]
    charcheck::library $tree $corner
    set kit_fF [kit_fF $run $corner]

    # Compare each edge and the mean
    set rows {}
    foreach driver [concat [dict keys $sizing::rivals] [dict keys $sizing::skewed] [dict keys $sizing::gated] [dict keys $unjudged]] {
        set input [cincheck::input $driver]
        foreach name $attributes {
            set driver_fF [charcheck::pin_fF $tree $driver $input $name]
            if {[dict exists $unjudged $driver]} {
                set verdict unjudged
            } else {
                set verdict [verdict $driver_fF $kit_fF]
            }
            lappend rows [dict create driver $driver pin $input attribute $name \
                driver_fF $driver_fF kit_fF $kit_fF verdict $verdict]
        }
    }
    return $rows
}

# Print one line per driver and edge, and give the failed ones
proc cincheck::run {liberty run} {
    variable unjudged
    say "reading $liberty and cin_kit_fF of the run in $run"
    set failed {}
    foreach row [rows $liberty $run] {
        dict with row {
            set text [format "%s %s %s %.6g fF, clkbuf_16 cin_kit_fF %.6g fF" \
                $driver $pin $attribute $driver_fF $kit_fF]
            switch -- $verdict {
                pass {
                    say [format "%s, %.4g fF to spare, passes" $text [expr {$kit_fF - $driver_fF}]]
                }
                fail {
                    say [format "%s, %.4g fF larger, FAILS" $text [expr {$driver_fF - $kit_fF}]]
                    lappend failed "$driver $attribute"
                }
                unjudged {
                    say "$text, not judged"
                }
            }
        }
    }
    dict for {driver reason} $unjudged {
        say "$driver is not judged: $reason"
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/cincheck.tcl LIBERTY RUN_FOLDER"
        exit 2
    }
    if {[catch {cincheck::run {*}$argv} failed]} {
        puts stderr "cincheck: $failed"
        exit 1
    }
    if {[llength $failed]} {
        puts stderr "cincheck: larger than clkbuf_16: [join $failed {, }]"
        exit 1
    }
    cincheck::say "every rival's input is no larger than clkbuf_16's"
}
