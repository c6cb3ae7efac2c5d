# Spine arrival against the path method

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
source [file join $project checks pathcheck.tcl]

set script [file join $project checks pathcheck.tcl]
set committed_sizes $pathcheck::sizes
set pathcheck::sizes [file join $cases pathcheck_sizes.tcl]

# Run the test on the real column only where a build has extracted it
# A clean clone has no build/ folder, so that test is skipped there.
set real_column [file join $project build extracted spine_column64.spice]
testConstraint extracted [file isfile $real_column]

# Compare numbers to a relative 1e-9
proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

# Work out the prediction of the case inputs
# With pairs 1 2 4 8, c_unit_fF 1 and load_fF 16, each of the four stages
# has h = 2. Row 63's receiver sees C0 and C1 of the case column (C2 lies
# inside the net), 1.5 fF over 3 pairs of 1 fF, so h = 0.5. With p_inv 0.5
# the delay is 4 (2 + 0.5) + (0.5 + 0.5) = 11 tau, 220 ps at tau 20 ps.
set predicted 220.0

# Give the case figures, each as BENCH.NAME and value
# The rise arrives at 209 ps (0.95) and the fall at 215.6 ps (0.98).
proc good_figures {} {
    dict create \
        fanout.slice_tau_ps 20.0 fanout.slice_p_inv 0.5 fanout.c_unit_fF 1.0 \
        column.load_fF 16.0 \
        spine.chain4_ramp_rise_row63_ps 209.0 spine.chain4_ramp_fall_row63_ps 215.6
}

# Give the spine figures for ratios of each edge to the prediction
proc arrivals {rise fall {prediction ""}} {
    if {$prediction eq ""} {
        set prediction $::predicted
    }
    dict create \
        spine.chain4_ramp_rise_row63_ps [expr {$rise * $prediction}] \
        spine.chain4_ramp_fall_row63_ps [expr {$fall * $prediction}]
}

# Lay out a run folder with the fanout, column and spine logs at tt
# A figure given an empty value is left out of its log.
proc fake_run {{changes {}}} {
    set top [makeDirectory pathcheck_run]
    set logs {}
    dict for {figure value} [dict merge [good_figures] $changes] {
        lassign [split $figure .] bench name
        dict append logs $bench ""
        if {$value ne ""} {
            dict append logs $bench "$name = $value\n"
        }
    }
    dict for {bench text} $logs {
        set folder [file join $top spec $bench tt]
        file mkdir $folder
        set channel [open [file join $folder command.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $top
}

# Lay out an extracted folder holding one case as spine_column64
proc fake_extracted {{case pathcheck_column.spice}} {
    set folder [makeDirectory pathcheck_extracted]
    file copy -force [file join $::cases $case] [file join $folder spine_column64.spice]
    return $folder
}

# Give each edge's verdict
proc verdicts {changes} {
    set compared [pathcheck::compare [fake_run $changes] [fake_extracted]]
    lmap row [dict get $compared rows] {list [dict get $row edge] [dict get $row verdict]}
}

puts "pathcheck tests: bands, edges, missing inputs and the command line against [file tail $pathcheck::sizes]"
if {![testConstraint extracted]} {
    puts "pathcheck tests: $real_column is absent, so the test on the real column is skipped"
}

# Work out the prediction
test pathcheck-prediction {the case inputs predict 11 tau, 220 ps} -body {
    set compared [pathcheck::compare [fake_run] [fake_extracted]]
    dict with compared prediction {}
    list $tau_ps $p_inv {*}$efforts $receiver_effort $delay_tau $delay_ps
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -match approx -result {20 0.5 2 2 2 2 0.5 11 220}

test pathcheck-rows {both edges pass at 0.95 and 0.98 of 220 ps} -body {
    set compared [pathcheck::compare [fake_run] [fake_extracted]]
    lmap row [dict get $compared rows] {
        list [dict get $row figure] [format %.3f [dict get $row ratio]] [dict get $row verdict]
    }
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{spine.chain4_ramp_rise_row63_ps 0.950 pass} {spine.chain4_ramp_fall_row63_ps 0.980 pass}}

# Judge each edge just past and just inside each end of the band
# The other edge stays at 1.0, so only the edge under test can fail.
foreach edge {rise fall} {
    foreach {ratio verdict} {0.799 fail 0.801 pass 1.249 pass 1.251 fail} {
        set ratios [expr {$edge eq "rise" ? [list $ratio 1.0] : [list 1.0 $ratio]}]
        set expected [list [list rise [expr {$edge eq "rise" ? $verdict : "pass"}]] \
            [list fall [expr {$edge eq "fall" ? $verdict : "pass"}]]]
        test pathcheck-$edge-$ratio "a $edge edge at $ratio of the prediction gives $verdict" -body {
            verdicts [arrivals {*}$ratios]
        } -cleanup {
            removeDirectory pathcheck_run
            removeDirectory pathcheck_extracted
        } -result $expected
    }
}

# Judge each edge on its own
test pathcheck-double {both edges at twice the prediction fail} -body {
    verdicts [arrivals 2.0 2.0]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rise fail} {fall fail}}

test pathcheck-half {both edges at half the prediction fail} -body {
    verdicts [arrivals 0.5 0.5]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rise fail} {fall fail}}

test pathcheck-rise-bad {a rise at 0.5 beside a fall at 1.2 fails on rise alone} -body {
    verdicts [arrivals 0.5 1.2]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rise fail} {fall pass}}

test pathcheck-fall-bad {a fall at 2.0 beside a rise at 0.9 fails on fall alone} -body {
    verdicts [arrivals 0.9 2.0]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rise pass} {fall fail}}

# Show what one prediction cannot tell
test pathcheck-swapped {rise and fall exchanged pass, as the check prints} -body {
    verdicts [dict create spine.chain4_ramp_rise_row63_ps 215.6 spine.chain4_ramp_fall_row63_ps 209.0]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rise pass} {fall pass}}

# Refuse missing or garbled figures
test pathcheck-no-fall {a run without the fall arrival fails} -body {
    pathcheck::compare [fake_run {spine.chain4_ramp_fall_row63_ps {}}] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {*spine*tt*command.log has no figure chain4_ramp_fall_row63_ps}

test pathcheck-rise-nan {a rise arrival of nan fails} -body {
    pathcheck::compare [fake_run {spine.chain4_ramp_rise_row63_ps nan}] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {chain4_ramp_rise_row63_ps in *command.log is 'nan', which is not a finite number}

test pathcheck-fall-garbled {a fall arrival of 1.2.3 fails} -body {
    pathcheck::compare [fake_run {spine.chain4_ramp_fall_row63_ps 1.2.3}] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {chain4_ramp_fall_row63_ps in *command.log is '1.2.3', which is not a finite number}

test pathcheck-rise-negative {a negative rise arrival fails apart from the band} -body {
    pathcheck::compare [fake_run {spine.chain4_ramp_rise_row63_ps -209.0}] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -result {spine.chain4_ramp_rise_row63_ps: the measured figure must be a positive number, not '-209.0'}

test pathcheck-no-tau {a run without slice_tau_ps fails} -body {
    pathcheck::compare [fake_run {fanout.slice_tau_ps {}}] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {*fanout*tt*command.log has no figure slice_tau_ps}

test pathcheck-load-garbled {a load_fF of 16,0 fails} -body {
    pathcheck::compare [fake_run {column.load_fF 16,0}] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {load_fF in *command.log is '16,0', which is not a finite number}

test pathcheck-no-spine {a run without the spine bench fails} -body {
    set top [fake_run]
    file delete -force [file join $top spec spine]
    pathcheck::compare $top [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {the run in * has no output of bench spine at tt}

test pathcheck-no-run {a run folder that does not exist fails} -body {
    pathcheck::compare [file join [temporaryDirectory] pathcheck_no_such_run] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {no run folder at *pathcheck_no_such_run}

# Refuse missing or unreadable netlists
test pathcheck-no-netlist {an extracted folder without spine_column64.spice fails} -body {
    pathcheck::compare [fake_run] [makeDirectory pathcheck_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {no extracted netlist at *spine_column64.spice}

test pathcheck-netlist-garbled {a capacitor of 0,5f fails on its line} -body {
    pathcheck::compare [fake_run] [fake_extracted pathcheck_garbled.spice]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {*spine_column64.spice:8: capacitor value is not a number: C1 row63_out__1 VDD 0,5f}

test pathcheck-no-row63 {a column without row63_out fails} -body {
    pathcheck::compare [fake_run] [fake_extracted pathcheck_no_row63.spice]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {unknown net row63_out in *spine_column64.spice}

test pathcheck-other-cell {a netlist of another cell fails} -body {
    set folder [makeDirectory pathcheck_extracted]
    set text [string map {".subckt spine_column64" ".subckt spine_column32"} \
        [bench::slurp [file join $cases pathcheck_column.spice]]]
    makeFile $text spine_column64.spice $folder
    pathcheck::compare [fake_run] $folder
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {*spine_column64.spice holds spine_column32, not spine_column64}

# Read the real column where a build has extracted it
# Its row63_out must carry wiring, and the receiver's effort is that wiring
# over 3 pairs of the case's 1 fF.
test pathcheck-real-column {the extracted column gives a receiver effort of its wiring over 3 fF} -constraints extracted -body {
    set wiring [handcalc::wiring_fF [handcalc::read_netlist $real_column] row63_out]
    set compared [pathcheck::compare [fake_run] [file dirname $real_column]]
    list [expr {$wiring > 0}] [expr {abs([dict get $compared prediction receiver_effort] - $wiring / 3.0) < 1e-12}]
} -cleanup {
    removeDirectory pathcheck_run
} -result {1 1}

# Run the command line with the committed sizes
# The script always reads layout/sizes.tcl, so these tests take the
# prediction from it rather than from the case sizes.
proc committed_prediction {} {
    set top [fake_run]
    set prediction [pathmethod::predict $top spine_chain4 tt $::committed_sizes \
        [file join $::cases pathcheck_column.spice]]
    removeDirectory pathcheck_run
    dict get $prediction delay_ps
}

test pathcheck-script-pass {the command line prints the pieces and both edges and exits 0} -body {
    set run [fake_run [arrivals 0.95 0.98 [committed_prediction]]]
    lassign [run_script $script $run [fake_extracted]] code output
    list $code \
        [regexp -line {^pathcheck: tau 20\.000 ps and p_inv 0\.5000 from the fanout bench$} $output] \
        [regexp -line {^pathcheck: receiver effort 0\.500 from the wiring of row63_out$} $output] \
        [regexp -all -line {^pathcheck: spine\.chain4_ramp_\w+_row63_ps .* ratio 0\.9[58]0, band 0\.8 to 1\.25, passes$} $output] \
        [regexp -line {^pathcheck: .* so a swapped pair of edges cannot be told apart and only the band is applied$} $output] \
        [lindex [split $output \n] end]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {0 1 1 2 1 {pathcheck: both edges of spine_chain4 lie within 0.8 to 1.25 of the path method}}

test pathcheck-script-fail {the command line exits 1 on a fall at twice the prediction and names it} -body {
    set run [fake_run [arrivals 1.0 2.0 [committed_prediction]]]
    lassign [run_script $script $run [fake_extracted]] code output
    list $code \
        [regexp -line {^pathcheck: spine\.chain4_ramp_fall_row63_ps .* ratio 2\.000, band 0\.8 to 1\.25, FAILS$} $output] \
        [lindex [split $output \n] end]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {1 1 {pathcheck: outside 0.8 to 1.25 of the path method: fall}}

test pathcheck-script-no-figure {the command line exits 1 on a missing figure} -body {
    run_script $script [fake_run {spine.chain4_ramp_rise_row63_ps {}}] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -match glob -result {1 {*pathcheck: *command.log has no figure chain4_ramp_rise_row63_ps}}

test pathcheck-script-no-run {the command line exits 1 on a missing run folder} -body {
    run_script $script [file join [temporaryDirectory] pathcheck_no_such_run] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_extracted
} -match glob -result {1 {*pathcheck: no run folder at *pathcheck_no_such_run}}

test pathcheck-script-usage {the command line wants exactly two arguments} -body {
    list [run_script $script only_one] [lindex [run_script $script one two three] 0]
} -result {{2 {usage: tclsh checks/pathcheck.tcl RUN_FOLDER EXTRACTED_FOLDER}} 2}

cleanupTests
