# Tiles against their drivers on the joined netlist

namespace eval tilecheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss ff}
    variable drivers {inv1 chain2 chain3 chain4}
    variable benches {spine rivals}

    # Accepted ratio of a tile's arrival at row 63 to the joined netlist's
    # The tile feeds the column's receivers through the rails from the
    # driver's end, which makes it 0 to 6 % slower than the joined netlist.
    variable band {0.9 1.1}
}

source [file join $tilecheck::root study figure.tcl]

proc tilecheck::say {text} {
    puts "tilecheck: $text"
    flush stdout
}

# Find the bench that measured a tile at a corner
proc tilecheck::bench {run tile corner} {
    variable benches
    set found {}
    foreach bench $benches {
        set log [file join $run spec $bench $corner command.log]
        if {[file exists $log] && [dict exists [bench::pairs [bench::slurp $log]] ${tile}_inverting]} {
            lappend found $bench
        }
    }
    if {[llength $found] != 1} {
        error "[expr {[llength $found] ? "benches [join $found { and }] both" : "no bench"}] measured $tile at $corner in $run"
    }
    return [lindex $found 0]
}

# Compare every tile with its driver at every corner and edge
proc tilecheck::compare {run} {
    variable corners
    variable drivers
    variable band
    if {![file isdirectory $run]} {
        error "no run folder at $run"
    }
    set rows {}
    foreach driver $drivers {
        set tile tile_$driver
        foreach corner $corners {
            set bench [tilecheck::bench $run $tile $corner]
            set polarity [list [figure::read $run $bench.${driver}_inverting $corner] \
                [figure::read $run $bench.${tile}_inverting $corner]]
            foreach edge {rise fall} {
                set joined [figure::read $run $bench.${driver}_upstream_${edge}_row63_ps $corner]
                set own [figure::read $run $bench.${tile}_upstream_${edge}_row63_ps $corner]
                if {!($joined > 0)} {
                    error "$bench.${driver}_upstream_${edge}_row63_ps at $corner is $joined, not above zero"
                }
                set ratio [expr {double($own) / $joined}]
                set verdict [expr {$ratio >= [lindex $band 0] && $ratio <= [lindex $band 1] ? "pass" : "fail"}]
                if {[lindex $polarity 0] != [lindex $polarity 1]} {
                    set verdict fail
                }
                lappend rows [dict create driver $driver corner $corner edge $edge bench $bench \
                    joined $joined tile $own ratio $ratio polarity $polarity verdict $verdict]
            }
        }
    }
    return $rows
}

# Print every row and give the failed ones
proc tilecheck::run {run} {
    variable band
    say "reading the spine and rivals benches in $run"
    set failed {}
    foreach row [tilecheck::compare $run] {
        dict with row {
            set text [format "%s at %s, spine %s: tile %.1f ps, joined %.1f ps, ratio %.3f, band %s to %s" \
                $driver $corner $edge $tile $joined $ratio {*}$band]
            if {[lindex $polarity 0] != [lindex $polarity 1]} {
                append text ", but the tile's polarity differs from the driver's"
            }
            say "$text, $verdict"
            if {$verdict ne "pass"} {
                lappend failed $row
            }
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh checks/tilecheck.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {tilecheck::run [lindex $argv 0]} failed]} {
        puts stderr "tilecheck: $failed"
        exit 1
    }
    if {[llength $failed]} {
        puts stderr "tilecheck: [llength $failed] comparisons fail"
        exit 1
    }
    tilecheck::say "every tile agrees with its driver on the joined netlist"
}
