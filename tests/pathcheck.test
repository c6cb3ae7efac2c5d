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
set committed_config $pathcheck::config
set chain4_top [file join $cases top_chain4.toml]
set skew4_top [file join $cases top_skew4.toml]
set pathcheck::config $chain4_top

# Run the test on the real column only where a build has extracted it
# A clean clone has no build/ folder, so that test is skipped there.
set real_column [file join $project build extracted spine_column64.spice]
testConstraint extracted [file isfile $real_column]
set real_run [file join $project build signoff spine]
testConstraint signed_off [expr {[testConstraint extracted] && [file isfile [file join $real_run report.json]]}]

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

# Work out the skewed prediction of the case inputs
# With c_unit_fF 1, the stages of nfet 1 4 2 8 and pfet 1 1 5 2 take 1, 2, 4
# and 4 fF, each loaded by the next and the last by 16 fF. A stage's g h is
# its load over its pfet count on a rising output and over its nfet count on
# a falling one. On the spine's rise stages 1 and 3 fall, 2/1 + 4/2 = 4, and
# stages 2 and 4 rise, 4/1 + 16/2 = 12, so with tau 30 ps rising and 10 ps
# falling and intercepts of 7 and 5 ps the stages take 10 (4) + 2 (5) +
# 30 (12) + 2 (7) = 424 ps, and row 63's receiver falls in 10 (0.5) + 5 =
# 10 ps, 434 ps in all. On the spine's fall stages 1 and 3 rise, 2/1 + 4/5 =
# 2.8, and stages 2 and 4 fall, 4/4 + 16/8 = 3, so the stages take
# 30 (2.8) + 2 (7) + 10 (3) + 2 (5) = 138 ps and the receiver rises in
# 30 (0.5) + 7 = 22 ps, 160 ps in all.
set skew_predicted {rise 434.0 fall 160.0}

# Give the case figures, each as BENCH.NAME and value
# chain4's rise arrives at 209 ps (0.95) and its fall at 215.6 ps (0.98).
# skew4 runs in the rivals bench, its rise at 455.7 ps (1.05) and its fall
# at 152 ps (0.95).
proc good_figures {} {
    dict create \
        fanout.slice_tau_ps 20.0 fanout.slice_p_inv 0.5 fanout.c_unit_fF 1.0 \
        fanout.slice_tau_rise_ps 30.0 fanout.slice_tau_fall_ps 10.0 \
        fanout.slice_intercept_rise_ps 7.0 fanout.slice_intercept_fall_ps 5.0 \
        column.load_fF 16.0 \
        spine.chain4_ramp_rise_row63_ps 209.0 spine.chain4_ramp_fall_row63_ps 215.6 \
        rivals.skew4_ramp_rise_row63_ps 455.7 rivals.skew4_ramp_fall_row63_ps 152.0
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

# Give the rivals figures for ratios of each skew4 edge to its own prediction
proc skew_arrivals {rise fall {prediction ""}} {
    if {$prediction eq ""} {
        set prediction $::skew_predicted
    }
    dict create \
        rivals.skew4_ramp_rise_row63_ps [expr {$rise * [dict get $prediction rise]}] \
        rivals.skew4_ramp_fall_row63_ps [expr {$fall * [dict get $prediction fall]}]
}

# Lay out a run folder with the fanout, column, spine and rivals logs at tt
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

# Give each skew4 edge's verdict
proc skew_verdicts {changes} {
    set compared [pathcheck::compare_skewed [fake_run $changes] [fake_extracted]]
    lmap row [dict get $compared rows] {list [dict get $row edge] [dict get $row verdict]}
}

puts "pathcheck tests: chain4 and skew4 against their bands edge by edge, missing inputs, benches and the command line against [file tail $pathcheck::sizes]"
if {![testConstraint extracted]} {
    puts "pathcheck tests: $real_column is absent, so the test on the real column is skipped"
}
if {![testConstraint signed_off]} {
    puts "pathcheck tests: no sign-off run in $real_run, so the test on the real figures is skipped"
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

# Work out the skewed prediction edge by edge
test pathcheck-skew4-prediction {the case inputs predict 434 ps rising and 160 ps falling} -body {
    set compared [pathcheck::compare_skewed [fake_run] [fake_extracted]]
    dict with compared prediction {}
    list {*}$nfet {*}$pfet $receiver_effort \
        $rise_stages_ps $rise_receiver_ps $rise_ps $fall_stages_ps $fall_receiver_ps $fall_ps
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -match approx -result {1 4 2 8 1 1 5 2 0.5 424 10 434 138 22 160}

test pathcheck-skew4-rows {both skew4 edges pass at 1.05 and 0.95 of their own predictions} -body {
    set compared [pathcheck::compare_skewed [fake_run] [fake_extracted]]
    lmap row [dict get $compared rows] {
        list [dict get $row figure] [format %.3f [dict get $row predicted]] \
            [format %.3f [dict get $row ratio]] [dict get $row verdict]
    }
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rivals.skew4_ramp_rise_row63_ps 434.000 1.050 pass} {rivals.skew4_ramp_fall_row63_ps 160.000 0.950 pass}}

# Judge each skew4 edge just past and just inside each end of its band
foreach edge {rise fall} {
    foreach {ratio verdict} {0.849 fail 0.851 pass 1.149 pass 1.151 fail} {
        set ratios [expr {$edge eq "rise" ? [list $ratio 1.0] : [list 1.0 $ratio]}]
        set expected [list [list rise [expr {$edge eq "rise" ? $verdict : "pass"}]] \
            [list fall [expr {$edge eq "fall" ? $verdict : "pass"}]]]
        test pathcheck-skew4-$edge-$ratio "a skew4 $edge edge at $ratio of its prediction gives $verdict" -body {
            skew_verdicts [skew_arrivals {*}$ratios]
        } -cleanup {
            removeDirectory pathcheck_run
            removeDirectory pathcheck_extracted
        } -result $expected
    }
}

# Judge each skew4 edge on its own
test pathcheck-skew4-rise-bad {a skew4 rise at 0.7 beside a fall at 1.1 fails on rise alone} -body {
    skew_verdicts [skew_arrivals 0.7 1.1]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rise fail} {fall pass}}

test pathcheck-skew4-fall-bad {a skew4 fall at 1.3 beside a rise at 0.9 fails on fall alone} -body {
    skew_verdicts [skew_arrivals 0.9 1.3]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rise pass} {fall fail}}

test pathcheck-skew4-chain4-apart {a failing chain4 leaves skew4's verdicts alone} -body {
    set run [fake_run [arrivals 2.0 0.5]]
    list [lmap row [dict get [pathcheck::compare $run [fake_extracted]] rows] {dict get $row verdict}] \
        [lmap row [dict get [pathcheck::compare_skewed $run [fake_extracted]] rows] {dict get $row verdict}]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{fail fail} {pass pass}}

# Show a swapped edge
# The prediction differs by edge, so exchanged arrivals or slopes move a
# verdict where chain4's single figure cannot.
test pathcheck-skew4-swapped-arrivals {skew4's rise and fall arrivals exchanged fail on both edges} -body {
    skew_verdicts {rivals.skew4_ramp_rise_row63_ps 152.0 rivals.skew4_ramp_fall_row63_ps 455.7}
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rise fail} {fall fail}}

test pathcheck-skew4-swapped-tau {the slice's rising and falling slopes exchanged fail the rise} -body {
    set run [fake_run {fanout.slice_tau_rise_ps 10.0 fanout.slice_tau_fall_ps 30.0}]
    set compared [pathcheck::compare_skewed $run [fake_extracted]]
    lmap row [dict get $compared rows] {
        list [dict get $row edge] [format %.1f [dict get $row predicted]] [dict get $row verdict]
    }
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rise 284.0 fail} {fall 154.0 pass}}

# Refuse missing or garbled figures
test pathcheck-no-fall {a run without the fall arrival fails} -body {
    pathcheck::compare [fake_run {spine.chain4_ramp_fall_row63_ps {}}] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {*command.log has no figure chain4_ramp_fall_row63_ps}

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
} -returnCodes error -match glob -result {*has no output of bench spine at tt}

test pathcheck-no-run {a run folder that does not exist fails} -body {
    pathcheck::compare [file join [temporaryDirectory] pathcheck_no_such_run] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {no run folder at *pathcheck_no_such_run}

# Refuse missing or garbled skew figures
foreach {figure garbled} {
    slice_tau_rise_ps 30,0 slice_tau_fall_ps nan slice_intercept_rise_ps 7ps slice_intercept_fall_ps 5.0.1
} {
    test pathcheck-skew4-no-$figure "a run without $figure fails" -body {
        pathcheck::compare_skewed [fake_run [list fanout.$figure {}]] [fake_extracted]
    } -cleanup {
        removeDirectory pathcheck_run
        removeDirectory pathcheck_extracted
    } -returnCodes error -match glob -result "*fanout*tt*command.log has no figure $figure"

    test pathcheck-skew4-garbled-$figure "a $figure of $garbled fails" -body {
        pathcheck::compare_skewed [fake_run [list fanout.$figure $garbled]] [fake_extracted]
    } -cleanup {
        removeDirectory pathcheck_run
        removeDirectory pathcheck_extracted
    } -returnCodes error -match glob -result "$figure in *command.log is '$garbled', which is not a finite number"
}

foreach {edge garbled} {rise 455..7 fall 1.52e2ps} {
    test pathcheck-skew4-no-$edge "a run without the skew4 $edge arrival fails" -body {
        pathcheck::compare_skewed [fake_run [list rivals.skew4_ramp_${edge}_row63_ps {}]] [fake_extracted]
    } -cleanup {
        removeDirectory pathcheck_run
        removeDirectory pathcheck_extracted
    } -returnCodes error -match glob -result "*command.log has no figure skew4_ramp_${edge}_row63_ps"

    test pathcheck-skew4-garbled-$edge "a skew4 $edge arrival of $garbled fails" -body {
        pathcheck::compare_skewed [fake_run [list rivals.skew4_ramp_${edge}_row63_ps $garbled]] [fake_extracted]
    } -cleanup {
        removeDirectory pathcheck_run
        removeDirectory pathcheck_extracted
    } -returnCodes error -match glob -result "skew4_ramp_${edge}_row63_ps in *rivals*command.log is '$garbled', which is not a finite number"
}

test pathcheck-skew4-negative {a negative skew4 fall arrival fails apart from the band} -body {
    pathcheck::compare_skewed [fake_run {rivals.skew4_ramp_fall_row63_ps -152.0}] [fake_extracted]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -result {rivals.skew4_ramp_fall_row63_ps: the measured figure must be a positive number, not '-152.0'}

# Refuse a slope that does not rise
# The fanout bench never prints such a line, so a zero or negative slope
# here means a damaged log.
foreach {figure value sign} {slice_tau_fall_ps 0.0 zero slice_tau_rise_ps -1.0 negative} {
    test pathcheck-skew4-$sign-$figure "a $figure of $value fails" -body {
        pathcheck::compare_skewed [fake_run [list fanout.$figure $value]] [fake_extracted]
    } -cleanup {
        removeDirectory pathcheck_run
        removeDirectory pathcheck_extracted
    } -returnCodes error -result "fanout.$figure at tt is $value, not above zero"
}

# Read each driver from the bench that judges it
test pathcheck-skew4-other-bench {skew4 is read from the rivals bench while chain4 is chosen, whatever the spine bench prints} -body {
    set compared [pathcheck::compare_skewed [fake_run {spine.skew4_ramp_rise_row63_ps 911.4}] [fake_extracted]]
    lmap row [dict get $compared rows] {list [dict get $row figure] [dict get $row verdict]}
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{rivals.skew4_ramp_rise_row63_ps pass} {rivals.skew4_ramp_fall_row63_ps pass}}

test pathcheck-chain4-other-bench {chain4 is read from the spine bench while chosen, whatever the rivals bench prints for its tile} -body {
    set compared [pathcheck::compare [fake_run {rivals.chain4_ramp_fall_row63_ps 431.2}] [fake_extracted]]
    lmap row [dict get $compared rows] {list [dict get $row figure] [dict get $row verdict]}
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{spine.chain4_ramp_rise_row63_ps pass} {spine.chain4_ramp_fall_row63_ps pass}}

test pathcheck-skew4-chosen {skew4 is read from the spine bench and chain4 from the rivals bench once skew4 is chosen} -setup {
    set pathcheck::config $skew4_top
} -body {
    set run [fake_run {
        rivals.skew4_ramp_rise_row63_ps 911.4 rivals.skew4_ramp_fall_row63_ps 304.0
        spine.skew4_ramp_rise_row63_ps 455.7 spine.skew4_ramp_fall_row63_ps 152.0
        spine.chain4_ramp_rise_row63_ps 418.0 spine.chain4_ramp_fall_row63_ps 431.2
        rivals.chain4_ramp_rise_row63_ps 209.0 rivals.chain4_ramp_fall_row63_ps 215.6
    }]
    concat \
        [lmap row [dict get [pathcheck::compare_skewed $run [fake_extracted]] rows] {list [dict get $row figure] [dict get $row verdict]}] \
        [lmap row [dict get [pathcheck::compare $run [fake_extracted]] rows] {list [dict get $row figure] [dict get $row verdict]}]
} -cleanup {
    set pathcheck::config $chain4_top
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {{spine.skew4_ramp_rise_row63_ps pass} {spine.skew4_ramp_fall_row63_ps pass} {rivals.chain4_ramp_rise_row63_ps pass} {rivals.chain4_ramp_fall_row63_ps pass}}

test pathcheck-skew4-chosen-missing {once skew4 is chosen, its arrivals in the rivals bench alone fail} -setup {
    set pathcheck::config $skew4_top
} -body {
    pathcheck::compare_skewed [fake_run] [fake_extracted]
} -cleanup {
    set pathcheck::config $chain4_top
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {*command.log has no figure skew4_ramp_rise_row63_ps}

test pathcheck-no-top {a configuration without a chosen driver fails} -setup {
    set pathcheck::config [file join $cases top_missing.toml]
} -body {
    pathcheck::compare_skewed [fake_run] [fake_extracted]
} -cleanup {
    set pathcheck::config $chain4_top
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {*top_missing.toml gives no top in its \[vars\] table}

test pathcheck-no-config {a missing configuration fails} -setup {
    set pathcheck::config [file join $cases pathcheck_no_such.toml]
} -body {
    pathcheck::compare [fake_run] [fake_extracted]
} -cleanup {
    set pathcheck::config $chain4_top
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {no sign-off configuration at *pathcheck_no_such.toml}

test pathcheck-skew4-no-rivals {a run without the rivals bench fails on skew4 and not on chain4} -body {
    set top [fake_run]
    file delete -force [file join $top spec rivals]
    list [lmap row [dict get [pathcheck::compare $top [fake_extracted]] rows] {dict get $row verdict}] \
        [catch {pathcheck::compare_skewed $top [fake_extracted]} message] $message
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -match glob -result {{pass pass} 1 {*has no output of bench rivals at tt}}

test pathcheck-skew4-no-sizes {a sizes file without spine_skew4 fails} -setup {
    set saved $pathcheck::sizes
    set text [bench::slurp $saved]
    set pathcheck::sizes [makeFile [string range $text 0 [string first "\n    # stage count" $text]]\}\n pathcheck_unskewed.tcl]
} -body {
    pathcheck::compare_skewed [fake_run] [fake_extracted]
} -cleanup {
    set pathcheck::sizes $saved
    removeFile pathcheck_unskewed.tcl
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -returnCodes error -match glob -result {*pathcheck_unskewed.tcl has no skewed driver spine_skew4}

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

# Judge skew4 on the real run where a build has signed it off
# Its stages must be predicted as the sizing predicts them from the same
# run, its rise must come out slower than its fall, because it is skewed
# toward the falling edge, and both edges must lie within their band.
test pathcheck-real-skew4 {the real run's skew4 edges pass against the committed sizes} -constraints signed_off -setup {
    set pathcheck::sizes $committed_sizes
    set pathcheck::config $committed_config
} -body {
    set compared [pathcheck::compare_skewed $real_run [file dirname $real_column]]
    set sized [dict get [sizing::read_skewed $committed_sizes] spine_skew4]
    set stages [sizing::skew_predict [sizing::skew_inputs $real_run] [dict get $sized nfet] [dict get $sized pfet]]
    dict with compared prediction {}
    list [expr {abs($rise_stages_ps / [dict get $stages rise_ps] - 1) < 1e-9}] \
        [expr {abs($fall_stages_ps / [dict get $stages fall_ps] - 1) < 1e-9}] \
        [expr {$rise_ps > $fall_ps}] \
        [lmap row [dict get $compared rows] {list [dict get $row edge] [dict get $row verdict]}]
} -cleanup {
    set pathcheck::sizes [file join $cases pathcheck_sizes.tcl]
    set pathcheck::config $chain4_top
} -result {1 1 1 {{rise pass} {fall pass}}}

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

proc committed_skew_prediction {} {
    set top [fake_run]
    set prediction [pathmethod::skew_predict $top spine_skew4 tt $::committed_sizes \
        [file join $::cases pathcheck_column.spice]]
    removeDirectory pathcheck_run
    dict create rise [dict get $prediction rise_ps] fall [dict get $prediction fall_ps]
}

# Give both drivers' arrivals as ratios to the committed predictions
proc committed_arrivals {chain4_rise chain4_fall skew4_rise skew4_fall} {
    dict merge [arrivals $chain4_rise $chain4_fall [committed_prediction]] \
        [skew_arrivals $skew4_rise $skew4_fall [committed_skew_prediction]]
}

test pathcheck-script-pass {the command line prints the pieces and both drivers' edges and exits 0} -body {
    set run [fake_run [committed_arrivals 0.95 0.98 1.05 0.95]]
    lassign [run_script $script $run [fake_extracted] $chain4_top] code output
    set sized [dict get [sizing::read_skewed $committed_sizes] spine_skew4]
    list $code \
        [regexp -line {^pathcheck: tau 20\.000 ps and p_inv 0\.5000 from the fanout bench$} $output] \
        [regexp -line {^pathcheck: receiver effort 0\.500 from the wiring of row63_out$} $output] \
        [regexp -all -line {^pathcheck: spine\.chain4_ramp_\w+_row63_ps .* ratio 0\.9[58]0, band 0\.8 to 1\.25, passes$} $output] \
        [regexp -line {^pathcheck: .* so a swapped pair of edges cannot be told apart and only the band is applied$} $output] \
        [regexp -line "^pathcheck: spine_skew4 with nfet [dict get $sized nfet] and pfet [dict get $sized pfet], receiver effort 0\\.500\$" $output] \
        [regexp -all -line {^pathcheck: (rise|fall) spine edge predicted [0-9.]+ ps, the stages [0-9.]+ ps and the receiver [0-9.]+ ps$} $output] \
        [regexp -all -line {^pathcheck: rivals\.skew4_ramp_\w+_row63_ps .* ratio (1\.050|0\.950), band 0\.85 to 1\.15, passes$} $output] \
        [lindex [split $output \n] end]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {0 1 1 2 1 1 2 2 {pathcheck: both edges of spine_chain4 lie within 0.8 to 1.25 of the path method, and both of spine_skew4 within 0.85 to 1.15 of its own}}

test pathcheck-script-fail {the command line exits 1 on a chain4 fall at twice the prediction and names it} -body {
    set run [fake_run [committed_arrivals 1.0 2.0 1.0 1.0]]
    lassign [run_script $script $run [fake_extracted] $chain4_top] code output
    list $code \
        [regexp -line {^pathcheck: spine\.chain4_ramp_fall_row63_ps .* ratio 2\.000, band 0\.8 to 1\.25, FAILS$} $output] \
        [lindex [split $output \n] end]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {1 1 {pathcheck: outside the band of the path method: spine_chain4 fall}}

foreach {edge ratios ratio} {rise {1.151 1.0} 1.151 fall {1.0 0.849} 0.849} {
    test pathcheck-script-skew4-$edge "the command line exits 1 on a skew4 $edge at $ratio of its prediction and names it" -body {
        set run [fake_run [committed_arrivals 1.0 1.0 {*}$ratios]]
        lassign [run_script $script $run [fake_extracted] $chain4_top] code output
        list $code \
            [regexp -all -line {^pathcheck: .* passes$} $output] \
            [regexp -line "^pathcheck: rivals\\.skew4_ramp_${edge}_row63_ps .* ratio $ratio, band 0\\.85 to 1\\.15, FAILS\$" $output] \
            [lindex [split $output \n] end]
    } -cleanup {
        removeDirectory pathcheck_run
        removeDirectory pathcheck_extracted
    } -result [list 1 3 1 "pathcheck: outside the band of the path method: spine_skew4 $edge"]
}

test pathcheck-script-both {the command line names a failing edge of each driver} -body {
    set run [fake_run [committed_arrivals 0.5 1.0 1.0 2.0]]
    lassign [run_script $script $run [fake_extracted] $chain4_top] code output
    list $code [lindex [split $output \n] end]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {1 {pathcheck: outside the band of the path method: spine_chain4 rise, spine_skew4 fall}}

test pathcheck-script-chosen {the command line reads skew4 from the spine bench under a configuration that chooses it} -body {
    set figures [committed_arrivals 1.0 1.0 1.0 1.0]
    set moved {}
    dict for {name value} $figures {
        regsub {^spine\.chain4} $name rivals.chain4 name
        regsub {^rivals\.skew4} $name spine.skew4 name
        dict set moved $name $value
    }
    lassign [run_script $script [fake_run $moved] [fake_extracted] $skew4_top] code output
    list $code [regexp -all -line {^pathcheck: (spine\.skew4|rivals\.chain4)_ramp_\w+_row63_ps .* passes$} $output]
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -result {0 4}

test pathcheck-script-no-figure {the command line exits 1 on a missing figure} -body {
    run_script $script [fake_run {spine.chain4_ramp_rise_row63_ps {}}] [fake_extracted] $chain4_top
} -cleanup {
    removeDirectory pathcheck_run
    removeDirectory pathcheck_extracted
} -match glob -result {1 {*pathcheck: *command.log has no figure chain4_ramp_rise_row63_ps}}

test pathcheck-script-no-run {the command line exits 1 on a missing run folder} -body {
    run_script $script [file join [temporaryDirectory] pathcheck_no_such_run] [fake_extracted] $chain4_top
} -cleanup {
    removeDirectory pathcheck_extracted
} -match glob -result {1 {*pathcheck: no run folder at *pathcheck_no_such_run}}

test pathcheck-script-usage {the command line wants two or three arguments} -body {
    list [run_script $script only_one] [lindex [run_script $script one two three four] 0]
} -result {{2 {usage: tclsh checks/pathcheck.tcl RUN_FOLDER EXTRACTED_FOLDER [CONFIG]}} 2}

cleanupTests
