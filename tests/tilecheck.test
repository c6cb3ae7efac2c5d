# Tile check tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] checks tilecheck.tcl]
set script [file join [file dirname $here] checks tilecheck.tcl]

# Lay out a run whose tiles are a given share slower than their drivers
# chain4 and its tile are in the spine bench, the others in the rivals
# bench, and every joined arrival is 300 ps on the rise and 200 ps on the
# fall. Changes is a list of {driver corner edge tile_ps} or
# {driver corner inverting value} or {driver corner drop bench}.
proc fake_run {changes {share 1.05}} {
    set run [makeDirectory tilecheck_run]
    file delete -force [file join $run spec]
    foreach corner {tt ss ff} {
        set logs [dict create spine {} rivals {}]
        foreach driver {inv1 chain2 chain3 chain4} {
            set bench [expr {$driver eq "chain4" ? "spine" : "rivals"}]
            set inverting [expr {$driver in {inv1 chain3}}]
            set tile_inverting $inverting
            set arrivals [dict create rise [expr {300 * $share}] fall [expr {200 * $share}]]
            set drop ""
            foreach change $changes {
                lassign $change name at what value
                if {$name ne $driver || $at ne $corner} continue
                switch -- $what {
                    inverting {set tile_inverting $value}
                    drop {set drop $value}
                    default {dict set arrivals $what $value}
                }
            }
            set lines {}
            lappend lines "${driver}_inverting = $inverting" \
                "${driver}_upstream_rise_row63_ps = 300.000" "${driver}_upstream_fall_row63_ps = 200.000"
            lappend lines "tile_${driver}_inverting = $tile_inverting" \
                "tile_${driver}_upstream_rise_row63_ps = [dict get $arrivals rise]" \
                "tile_${driver}_upstream_fall_row63_ps = [dict get $arrivals fall]"
            if {$drop eq "tile"} {
                set lines [lrange $lines 0 2]
            }
            dict lappend logs $bench {*}$lines
            if {$drop eq "both"} {
                dict lappend logs [expr {$bench eq "spine" ? "rivals" : "spine"}] {*}[lrange $lines 3 end]
            }
        }
        dict for {bench lines} $logs {
            file mkdir [file join $run spec $bench $corner]
            set channel [open [file join $run spec $bench $corner command.log] w]
            puts $channel [join $lines \n]
            close $channel
        }
    }
    return $run
}

proc verdicts {rows} {
    lmap row $rows {
        if {[dict get $row verdict] eq "pass"} continue
        list [dict get $row driver] [dict get $row corner] [dict get $row edge]
    }
}

puts "tilecheck: comparing laid-out tiles with their drivers"

test pass-all {tiles 5 % slower than their drivers pass at every corner and edge} -body {
    set rows [tilecheck::compare [fake_run {}]]
    list [llength $rows] [verdicts $rows] [format %.3f [dict get [lindex $rows 0] ratio]] [dict get [lindex $rows end] bench]
} -result {24 {} 1.050 spine}

# 330.03 / 300 = 1.1001 and 329.97 / 300 = 1.0999, then the fall at 0.8998 and 0.9002
test band-high-rise {a rise just past 1.1 fails and just inside passes} -body {
    list [verdicts [tilecheck::compare [fake_run {{chain2 ss rise 330.03}}]]] \
        [verdicts [tilecheck::compare [fake_run {{chain2 ss rise 329.97}}]]]
} -result {{{chain2 ss rise}} {}}

test band-low-fall {a fall just under 0.9 fails and just inside passes} -body {
    list [verdicts [tilecheck::compare [fake_run {{inv1 ff fall 179.96}}]]] \
        [verdicts [tilecheck::compare [fake_run {{inv1 ff fall 180.04}}]]]
} -result {{{inv1 ff fall}} {}}

test edges-both-orders {a bad edge is found whichever edge holds it} -body {
    list [verdicts [tilecheck::compare [fake_run {{chain4 tt rise 400} {chain4 tt fall 205}}]]] \
        [verdicts [tilecheck::compare [fake_run {{chain4 tt rise 305} {chain4 tt fall 260}}]]]
} -result {{{chain4 tt rise}} {{chain4 tt fall}}}

test polarity {a tile whose polarity differs from its driver's fails on both edges} -body {
    verdicts [tilecheck::compare [fake_run {{chain3 tt inverting 0}}]]
} -result {{chain3 tt rise} {chain3 tt fall}}

test tile-missing {a tile that no bench measured fails} -body {
    tilecheck::compare [fake_run {{chain2 ff drop tile}}]
} -returnCodes error -match glob -result {no bench measured tile_chain2 at ff in *}

test tile-twice {a tile that both benches measured fails} -body {
    tilecheck::compare [fake_run {{chain3 tt drop both}}]
} -returnCodes error -match glob -result {benches spine and rivals both measured tile_chain3 at tt in *}

test garbled {a garbled arrival fails} -body {
    tilecheck::compare [fake_run {{inv1 tt rise nan}}]
} -returnCodes error -match glob -result {*tile_inv1_upstream_rise_row63_ps in * is 'nan', which is not a finite number}

test no-run {a missing run folder fails} -body {
    tilecheck::compare [file join [temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result {no run folder at *}

test script-fails {the command line exits 1 and counts the failed comparisons} -body {
    lassign [run_script $script [fake_run {{chain2 ss rise 400}}]] code output
    list $code [lindex [split $output \n] end]
} -result {1 {tilecheck: 1 comparisons fail}}

test script-usage {the command line wants one run folder} -body {
    run_script $script
} -result {2 {usage: tclsh checks/tilecheck.tcl RUN_FOLDER}}

cleanupTests
