# Driver supply charge against C V

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
source [file join $project checks chargecheck.tcl]

set script [file join $project checks chargecheck.tcl]
set committed_sizes $chargecheck::sizes
set committed_limits $chargecheck::limits
set chargecheck::sizes [file join $cases chargecheck_sizes.tcl]
set chargecheck::limits [file join $cases chargecheck_limits.toml]
set chain4_top [file join $cases top_chain4.toml]
set skew4_top [file join $cases top_skew4.toml]
set chargecheck::config $chain4_top

# Run the test on the real driver only where a build has extracted it
# A clean clone has no build/ folder, so that test is skipped there.
set real_driver [file join $project build extracted spine_chain4.spice]
testConstraint extracted [file isfile $real_driver]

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

# Work out the hand figure of the case driver
# Each gate is an nfet of 1 um length, which handcalc gives as
# 3.9 eps0 / 4.148 nm = 8.32481 fF/um2 of oxide and 3 x 0.244907 fF/um of
# overlap, 9.05954 fF per um of width. The nets are then
#   stage1  gate 1 um + C0 1 fF + C1 1 fF (C2 lies inside)  11.0595 fF, rises on fall
#   stage2  gate 2 um + C3 2 fF                             20.1191 fF, rises on rise
#   stage3  gate 4 um + C4 4 fF                             40.2381 fF, rises on fall
#   X       C5 10 fF + C6 10 fF, no gate                    20 fF, rises on rise
# and C7 on the input is never counted. At 2.0 V with load_rise_fF 500
#   rise  2.0 (20.1191 + 20 + 500) = 1080.238 fC = 1.080238 pC
#   fall  2.0 (11.0595 + 40.2381)  =  102.595 fC = 0.102595 pC
# and the cycle is 1.182833 pC, with the rise about ten times the fall.
set gate [expr {3.9 * 8.8541878128e-12 / 4.148e-9 * 1e3 + 3 * 0.2449068}]
set hand_rise [expr {2.0 * (2 * $gate + 2 + 20 + 500) / 1e3}]
set hand_fall [expr {2.0 * (5 * $gate + 6) / 1e3}]
set hand_cycle [expr {$hand_rise + $hand_fall}]

# Give the case figures, each as BENCH.NAME and value
# The rise sits at 1.1 of the hand figure, the fall at 0.9 and the cycle at their sum.
proc good_figures {} {
    dict merge [dict create column.load_rise_fF 500.0] [charges 1.1 0.9]
}

# Give the spine figures for ratios of each edge to its hand figure
# The cycle is the sum of the two edges unless its own ratio is given.
proc charges {rise fall {cycle ""} {hand ""}} {
    if {$hand eq ""} {
        set hand [list $::hand_rise $::hand_fall]
    }
    lassign $hand hand_rise hand_fall
    set rise_pC [expr {$rise * $hand_rise}]
    set fall_pC [expr {$fall * $hand_fall}]
    if {$cycle eq ""} {
        set cycle_pC [expr {$rise_pC + $fall_pC}]
    } else {
        set cycle_pC [expr {$cycle * ($hand_rise + $hand_fall)}]
    }
    dict create spine.chain4_charge_rise_pC $rise_pC spine.chain4_charge_fall_pC $fall_pC \
        spine.chain4_charge_pC $cycle_pC
}

# Lay out a run folder with the column and spine logs at tt
# A figure given an empty value is left out of its log.
proc fake_run {{changes {}}} {
    set top [makeDirectory chargecheck_run]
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

# Lay out an extracted folder holding one case as spine_chain4
proc fake_extracted {{case chargecheck_chain4.spice}} {
    set folder [makeDirectory chargecheck_extracted]
    file copy -force [file join $::cases $case] [file join $folder spine_chain4.spice]
    return $folder
}

# Give the verdicts of both edges and the cycle
proc verdicts {changes} {
    set compared [chargecheck::compare [fake_run $changes] [fake_extracted]]
    lmap row [dict get $compared rows] {list [dict get $row what] [dict get $row verdict]}
}

puts [format "chargecheck tests: hand figures %.6f pC on rise and %.6f pC on fall from [file tail $cases]/chargecheck_chain4.spice" \
    $hand_rise $hand_fall]
if {![testConstraint extracted]} {
    puts "chargecheck tests: $real_driver is absent, so the test on the real driver is skipped"
}

# Name the rising nets of each edge
test chargecheck-nets-4 {four stages: the output and stage2 rise with the spine} -body {
    chargecheck::nets 4
} -result {stage1 fall stage2 rise stage3 fall X rise}

test chargecheck-nets-3 {three stages: the output Y and stage1 rise with the spine} -body {
    chargecheck::nets 3
} -result {stage1 rise stage2 fall Y rise}

test chargecheck-nets-1 {one stage: only Y} -body {
    chargecheck::nets 1
} -result {Y rise}

test chargecheck-nets-zero {a driver of no stages fails} -body {
    chargecheck::nets 0
} -returnCodes error -result {stage count must be a whole number of at least 1, not '0'}

# Work out the hand figure
test chargecheck-hand-nets {each net of the case has its capacitance and edge} -body {
    set compared [chargecheck::compare [fake_run] [fake_extracted]]
    lmap row [dict get $compared hand nets] {
        list [dict get $row net] [dict get $row edge] [format %.4f [dict get $row total_fF]]
    }
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {{stage1 fall 11.0595} {stage2 rise 20.1191} {stage3 fall 40.2381} {X rise 20.0000}}

test chargecheck-hand {the case gives 1.080238 pC on rise, 0.102595 pC on fall and 1.182833 pC a cycle} -body {
    set compared [chargecheck::compare [fake_run] [fake_extracted]]
    list [format %.6f [dict get $compared hand rise_pC]] [format %.6f [dict get $compared hand fall_pC]] \
        [format %.6f [dict get $compared hand cycle_pC]] [dict get $compared vdd] [dict get $compared count]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {1.080238 0.102595 1.182833 2.00 4}

test chargecheck-rows {the case passes at 1.1 on rise, 0.9 on fall and their mean on the cycle} -body {
    set compared [chargecheck::compare [fake_run] [fake_extracted]]
    lmap row [dict get $compared rows] {
        list [dict get $row figure] [format %.3f [dict get $row ratio]] [dict get $row verdict]
    }
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {{spine.chain4_charge_rise_pC 1.100 pass} {spine.chain4_charge_fall_pC 0.900 pass} {spine.chain4_charge_pC 1.083 pass}}

# Judge each edge just past and just inside each end of the band
# The other edge stays at 1.0 and the cycle is their sum. The cycle's ratio
# is then at worst (1.301 x 1.080238 + 0.102595) / 1.182833 = 1.275, so only
# the edge under test can fail.
foreach edge {rise fall} {
    foreach {ratio verdict} {0.799 fail 0.801 pass 1.299 pass 1.301 fail} {
        set ratios [expr {$edge eq "rise" ? [list $ratio 1.0] : [list 1.0 $ratio]}]
        set expected [list [list rise [expr {$edge eq "rise" ? $verdict : "pass"}]] \
            [list fall [expr {$edge eq "fall" ? $verdict : "pass"}]] {cycle pass}]
        test chargecheck-$edge-$ratio "a $edge edge at $ratio of its hand figure gives $verdict" -body {
            verdicts [charges {*}$ratios]
        } -cleanup {
            removeDirectory chargecheck_run
            removeDirectory chargecheck_extracted
        } -result $expected
    }
}

foreach {ratio verdict} {0.799 fail 0.801 pass 1.299 pass 1.301 fail} {
    test chargecheck-cycle-$ratio "a cycle at $ratio of its hand figure with both edges at 1.0 gives $verdict" -body {
        verdicts [charges 1.0 1.0 $ratio]
    } -cleanup {
        removeDirectory chargecheck_run
        removeDirectory chargecheck_extracted
    } -result [list {rise pass} {fall pass} [list cycle $verdict]]
}

# Judge each edge on its own
# A fall at 2.0 beside a rise at 1.0 leaves the cycle at
# (1.080238 + 0.205191) / 1.182833 = 1.087, and a fall at 0.5 beside a rise
# at 1.2 leaves it at (1.296286 + 0.051298) / 1.182833 = 1.139, so the
# cycle alone would hide the broken fall.
test chargecheck-fall-high {a fall at 2.0 beside a rise at 1.0 fails on fall alone} -body {
    verdicts [charges 1.0 2.0]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {{rise pass} {fall fail} {cycle pass}}

test chargecheck-fall-low {a fall at 0.5 beside a rise at 1.2 fails on fall alone} -body {
    verdicts [charges 1.2 0.5]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {{rise pass} {fall fail} {cycle pass}}

# The rise carries nine tenths of the cycle, so a broken rise takes the
# cycle with it: (0.75 x 1.080238 + 1.2 x 0.102595) / 1.182833 = 0.789.
test chargecheck-rise-low {a rise at 0.75 beside a fall at 1.2 fails on rise and the cycle} -body {
    verdicts [charges 0.75 1.2]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {{rise fail} {fall pass} {cycle fail}}

test chargecheck-double {both edges at twice their hand figures fail} -body {
    verdicts [charges 2.0 2.0]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {{rise fail} {fall fail} {cycle fail}}

# Catch a swapped pair of edges
# Each edge then carries the other's hand figure, so the rise lies at
# 0.102595 / 1.080238 = 0.095 and the fall at 10.53, while the cycle holds.
test chargecheck-swapped {rise and fall exchanged fail on both edges} -body {
    verdicts [charges $hand_fall $hand_rise "" {1.0 1.0}]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {{rise fail} {fall fail} {cycle pass}}

test chargecheck-swapped-ratios {the swapped ratios and the spread of the hand figures} -body {
    set compared [chargecheck::compare [fake_run [charges 1.0 1.0]] [fake_extracted]]
    dict with compared swapped {}
    list [format %.4f $rise] [format %.4f $fall] [format %.3f $spread] [format %.3f $width]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {10.5291 0.0950 10.529 1.625}

# Refuse missing or garbled figures
test chargecheck-no-fall {a run without the fall charge fails} -body {
    chargecheck::compare [fake_run {spine.chain4_charge_fall_pC {}}] [fake_extracted]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {*spine*tt*command.log has no figure chain4_charge_fall_pC}

test chargecheck-no-cycle {a run without the cycle charge fails} -body {
    chargecheck::compare [fake_run {spine.chain4_charge_pC {}}] [fake_extracted]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {*spine*tt*command.log has no figure chain4_charge_pC}

test chargecheck-rise-nan {a rise charge of nan fails} -body {
    chargecheck::compare [fake_run {spine.chain4_charge_rise_pC nan}] [fake_extracted]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {chain4_charge_rise_pC in *command.log is 'nan', which is not a finite number}

test chargecheck-fall-garbled {a fall charge of 1.2.3 fails} -body {
    chargecheck::compare [fake_run {spine.chain4_charge_fall_pC 1.2.3}] [fake_extracted]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {chain4_charge_fall_pC in *command.log is '1.2.3', which is not a finite number}

test chargecheck-fall-negative {a negative fall charge fails apart from the band} -body {
    chargecheck::compare [fake_run {spine.chain4_charge_fall_pC -0.1}] [fake_extracted]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -result {spine.chain4_charge_fall_pC: the measured figure must be a positive number, not '-0.1'}

test chargecheck-no-load {a run without load_rise_fF fails} -body {
    chargecheck::compare [fake_run {column.load_rise_fF {}}] [fake_extracted]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {*column*tt*command.log has no figure load_rise_fF}

test chargecheck-load-zero {a load_rise_fF of zero fails} -body {
    chargecheck::compare [fake_run {column.load_rise_fF 0}] [fake_extracted]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -result {column.load_rise_fF must be a positive number, not '0'}

test chargecheck-no-run {a run folder that does not exist fails} -body {
    chargecheck::compare [file join [temporaryDirectory] chargecheck_no_such_run] [fake_extracted]
} -cleanup {
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {no run folder at *chargecheck_no_such_run}

test chargecheck-no-corner {a corner file without tt fails} -body {
    set text [string map {{name = "tt"} {name = "ss"}} [bench::slurp $chargecheck::limits]]
    set chargecheck::limits [makeFile $text chargecheck_ss.toml]
    chargecheck::compare [fake_run] [fake_extracted]
} -cleanup {
    set chargecheck::limits [file join $cases chargecheck_limits.toml]
    removeFile chargecheck_ss.toml
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {*chargecheck_ss.toml has no corner tt}

# Refuse missing or unreadable netlists
test chargecheck-no-netlist {an extracted folder without spine_chain4.spice fails} -body {
    chargecheck::compare [fake_run] [makeDirectory chargecheck_extracted]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {no extracted netlist at *spine_chain4.spice}

test chargecheck-netlist-garbled {a device without l= fails on its line} -body {
    chargecheck::compare [fake_run] [fake_extracted chargecheck_garbled.spice]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {*spine_chain4.spice:5: device has no l=: X2 stage3 stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=2}

test chargecheck-no-stage3 {a driver without stage3 fails} -body {
    chargecheck::compare [fake_run] [fake_extracted chargecheck_no_stage3.spice]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {unknown net stage3 in *spine_chain4.spice}

test chargecheck-no-gate {a stage net that drives no gate fails} -body {
    chargecheck::compare [fake_run] [fake_extracted chargecheck_no_gate.spice]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {no gate on net stage2 in *spine_chain4.spice}

test chargecheck-other-cell {a netlist of another cell fails} -body {
    set folder [makeDirectory chargecheck_extracted]
    set text [string map {".subckt spine_chain4" ".subckt spine_chain3"} \
        [bench::slurp [file join $cases chargecheck_chain4.spice]]]
    makeFile $text spine_chain4.spice $folder
    chargecheck::compare [fake_run] $folder
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {*spine_chain4.spice holds spine_chain3, not spine_chain4}

# Read the real driver where a build has extracted it
# Every stage net must carry a gate and wiring, and the output X wiring alone.
test chargecheck-real-driver {the extracted chain4 gives four nets on alternate edges} -constraints extracted -body {
    set hand [chargecheck::hand [handcalc::read_netlist $real_driver] 4 2.0 500.0]
    lmap row [dict get $hand nets] {
        list [dict get $row net] [dict get $row edge] [expr {[dict get $row gate_fF] > 0}] [expr {[dict get $row wiring_fF] > 0}]
    }
} -result {{stage1 fall 1 1} {stage2 rise 1 1} {stage3 fall 1 1} {X rise 0 1}}

# Run the command line with the committed sizes and corners
# The script always reads layout/sizes.tcl and signoff/spine.limits.toml,
# so these tests take the hand figure from them.
proc committed_hand {} {
    set count [dict get [sizing::read $::committed_sizes] spine_chain4 N]
    set vdd [dict get [corners::find $::committed_limits tt] vdd]
    set hand [chargecheck::hand [handcalc::read_netlist [file join $::cases chargecheck_chain4.spice]] $count $vdd 500.0]
    list [dict get $hand rise_pC] [dict get $hand fall_pC]
}

test chargecheck-script-pass {the command line prints the nets, both edges and the cycle and exits 0} -body {
    set run [fake_run [charges 1.1 0.9 "" [committed_hand]]]
    lassign [run_script $script $run [fake_extracted] $chain4_top] code output
    list $code \
        [regexp -all -line {^chargecheck: (stage\d|X) [0-9.]+ fF \(gate [0-9.]+, wiring [0-9.]+\) rises on the spine's (rise|fall) edge$} $output] \
        [regexp -line {^chargecheck: spine\.chain4_charge_rise_pC .* ratio 1\.100, band 0\.8 to 1\.3, passes$} $output] \
        [regexp -line {^chargecheck: spine\.chain4_charge_fall_pC .* ratio 0\.900, band 0\.8 to 1\.3, passes$} $output] \
        [regexp -line {^chargecheck: spine\.chain4_charge_pC .* passes$} $output] \
        [regexp -line {^chargecheck: with the edges swapped, rise would give [0-9.]+ and fall [0-9.]+$} $output] \
        [lindex [split $output \n] end]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {0 4 1 1 1 1 {chargecheck: both edges and the cycle of spine_chain4 lie within 0.8 to 1.3 of C V}}

test chargecheck-script-swapped {the command line exits 1 on swapped edges and names both} -body {
    lassign [committed_hand] rise fall
    set run [fake_run [charges $fall $rise "" {1.0 1.0}]]
    lassign [run_script $script $run [fake_extracted] $chain4_top] code output
    list $code \
        [regexp -line {^chargecheck: with the edges swapped, rise would give 1\.000 and fall 1\.000$} $output] \
        [lindex [split $output \n] end]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {1 1 {chargecheck: outside 0.8 to 1.3 of C V: rise, fall}}

test chargecheck-script-no-figure {the command line exits 1 on a missing figure} -body {
    run_script $script [fake_run {spine.chain4_charge_rise_pC {}}] [fake_extracted] $chain4_top
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -match glob -result {1 {*chargecheck: *command.log has no figure chain4_charge_rise_pC}}

test chargecheck-script-no-netlist {the command line exits 1 on a missing netlist} -body {
    run_script $script [fake_run] [makeDirectory chargecheck_extracted] $chain4_top
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -match glob -result {1 {*chargecheck: no extracted netlist at *spine_chain4.spice}}

test chargecheck-script-usage {the command line wants two or three arguments} -body {
    list [run_script $script only_one] [lindex [run_script $script one two three four] 0]
} -result {{2 {usage: tclsh checks/chargecheck.tcl RUN_FOLDER EXTRACTED_FOLDER [CONFIG]}} 2}

# Read chain4 from the rivals bench once another driver is chosen
# The rivals bench also prints the chosen driver's figures for its tile, so
# the spine bench's chain4 figures below must be left unread.
proc moved_charges {changes {hand ""}} {
    set moved {}
    dict for {name value} [charges 1.1 0.9 "" $hand] {
        dict set moved [regsub {^spine\.} $name rivals.] $value
        dict set moved $name [expr {3.0 * $value}]
    }
    return [dict merge $moved $changes]
}

test chargecheck-rivals {chain4 is judged from the rivals bench when spine_skew4 is chosen} -setup {
    set chargecheck::config $skew4_top
} -body {
    lmap row [dict get [chargecheck::compare [fake_run [moved_charges {}]] [fake_extracted]] rows] {
        list [dict get $row figure] [format %.3f [dict get $row ratio]] [dict get $row verdict]
    }
} -cleanup {
    set chargecheck::config $chain4_top
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {{rivals.chain4_charge_rise_pC 1.100 pass} {rivals.chain4_charge_fall_pC 0.900 pass} {rivals.chain4_charge_pC 1.083 pass}}

test chargecheck-rivals-missing {a chain4 figure missing from the rivals bench fails when spine_skew4 is chosen} -setup {
    set chargecheck::config $skew4_top
} -body {
    chargecheck::compare [fake_run [moved_charges {rivals.chain4_charge_fall_pC {}}]] [fake_extracted]
} -cleanup {
    set chargecheck::config $chain4_top
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -returnCodes error -match glob -result {*rivals*command.log has no figure chain4_charge_fall_pC}

test chargecheck-script-rivals {the command line reads chain4 from the rivals bench under a configuration that chooses spine_skew4} -body {
    set run [fake_run [moved_charges {} [committed_hand]]]
    lassign [run_script $script $run [fake_extracted] $skew4_top] code output
    list $code [regexp -all -line {^chargecheck: rivals\.chain4_charge_\w+ .* passes$} $output]
} -cleanup {
    removeDirectory chargecheck_run
    removeDirectory chargecheck_extracted
} -result {0 3}

cleanupTests
