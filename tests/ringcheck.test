# Ring oscillator check tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join [file dirname $here] checks ringcheck.tcl]
source $script

puts "ringcheck tests: the band, the fit figures, the period and swing, and one ring in [temporaryDirectory]"

# Compare numbers to a relative tolerance
proc near {want got tolerance} {
    if {![string is double -strict $got]} {
        return 0
    }
    return [expr {abs($got - $want) <= $tolerance * abs($want)}]
}

# Lay out a fake run folder with one fanout log at tt
proc fake_run {text} {
    set top [makeDirectory ringcheck_run]
    file mkdir [file join $top run spec fanout tt] [file join $top extracted]
    set channel [open [file join $top run spec fanout tt command.log] w]
    puts $channel $text
    close $channel
    return $top
}

# Sample a sine between 0 and vdd, flat at zero after a stop time
proc sine {period vdd step count {stop ""}} {
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        if {$stop ne "" && $time >= $stop} {
            lappend values 0.0
        } else {
            lappend values [expr {0.5 * $vdd * (1.0 - cos(2.0 * acos(-1) * $time / $period))}]
        }
    }
    return [list $times $values]
}

# Run the command line
proc run_ringcheck {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    return [list $code $output]
}

# Judge the ratio
test compare-equal {a stage delay equal to tau (1 + p_inv) gives a ratio of 1} -body {
    set result [ringcheck::compare 35.2 16.0 1.2]
    list [near 35.2 [dict get $result predicted] 1e-12] [near 1.0 [dict get $result ratio] 1e-12]
} -result {1 1}

test compare-high-inside {a ratio of 1.0999 passes} -body {
    dict get [ringcheck::compare 1.0999 1.0 0] ratio
} -result 1.0999

test compare-high-past {a ratio of 1.1001 fails} -body {
    ringcheck::compare 1.1001 1.0 0
} -returnCodes error -match glob -result {*is 1.1001 times tau (1 + p_inv) = 1 ps, outside 0.9 to 1.1}

test compare-low-inside {a ratio of 0.9001 passes} -body {
    dict get [ringcheck::compare 0.9001 1.0 0] ratio
} -result 0.9001

test compare-low-past {a ratio of 0.8999 fails} -body {
    ringcheck::compare 0.8999 1.0 0
} -returnCodes error -match glob -result {*is 0.8999 times tau (1 + p_inv) = 1 ps, outside 0.9 to 1.1}

test compare-edges {ratios of exactly 0.9 and 1.1 pass} -body {
    list [dict get [ringcheck::compare 0.9 1.0 0] ratio] [dict get [ringcheck::compare 1.1 1.0 0] ratio]
} -result {0.9 1.1}

test compare-p-inv {p_inv enters as tau (1 + p_inv)} -body {
    set result [ringcheck::compare 30.0 10.0 2.0]
    list [near 30.0 [dict get $result predicted] 1e-12] [near 1.0 [dict get $result ratio] 1e-12]
} -result {1 1}

test compare-band-code {a ratio outside the band fails with its own error code} -body {
    catch {ringcheck::compare 2.0 1.0 0} message options
    dict get $options -errorcode
} -result {RINGCHECK BAND}

# Refuse bad inputs
test compare-nan {nan in each place fails apart from the band} -body {
    lmap inputs {{nan 16 1} {40 nan 1} {40 16 nan}} {
        catch {ringcheck::compare {*}$inputs} message options
        list $message [dict get $options -errorcode]
    }
} -result {{{the stage delay must be a finite number, not 'nan'} NONE} {{the tau must be a finite number, not 'nan'} NONE} {{the p_inv must be a finite number, not 'nan'} NONE}}

test compare-inf {inf and an overflowing number fail} -body {
    lmap inputs {{inf 16 1} {40 -inf 1} {40 16 Inf} {1e999 16 1}} {
        list [catch {ringcheck::compare {*}$inputs} message] $message
    }
} -result {{1 {the stage delay must be a finite number, not 'inf'}} {1 {the tau must be a finite number, not '-inf'}} {1 {the p_inv must be a finite number, not 'Inf'}} {1 {the stage delay must be a finite number, not '1e999'}}}

test compare-text {text fails} -body {
    lmap inputs {{fast 16 1} {40 "" 1} {40 16 0.7ps}} {
        list [catch {ringcheck::compare {*}$inputs} message] $message
    }
} -result {{1 {the stage delay must be a finite number, not 'fast'}} {1 {the tau must be a finite number, not ''}} {1 {the p_inv must be a finite number, not '0.7ps'}}}

test compare-negative {negative inputs fail} -body {
    lmap inputs {{-40 16 1} {40 -16 1} {40 16 -0.1}} {
        list [catch {ringcheck::compare {*}$inputs} message] $message
    }
} -result {{1 {the stage delay must be above zero, not '-40'}} {1 {the tau must be above zero, not '-16'}} {1 {the p_inv must be zero or above, not '-0.1'}}}

test compare-zero {a zero stage delay or tau fails, a zero p_inv passes} -body {
    list [catch {ringcheck::compare 0 16 1} message] $message \
        [catch {ringcheck::compare 16 0.0 1} message] $message \
        [dict get [ringcheck::compare 16 16 0] ratio]
} -result {1 {the stage delay must be above zero, not '0'} 1 {the tau must be above zero, not '0.0'} 1.0}

# Read the fit figures
test figures-read {tau and p_inv are read from the fanout log at tt} -body {
    set top [fake_run "unit_tau_ps = 16.2500\nunit_p_inv = 1.3000\nfit_residual_pct = 1.2"]
    ringcheck::figures [file join $top run] tt
} -cleanup {
    removeDirectory ringcheck_run
} -result {tau_ps 16.2500 p_inv 1.3000}

test figures-missing-run {a run folder that does not exist fails} -body {
    ringcheck::figures [file join [temporaryDirectory] ringcheck_no_run] tt
} -returnCodes error -match glob -result {no run folder at *ringcheck_no_run}

test figures-no-fanout {a run folder with no fanout output fails} -body {
    set top [fake_run ""]
    file delete -force [file join $top run spec fanout]
    file mkdir [file join $top run spec column tt]
    ringcheck::figures [file join $top run] tt
} -cleanup {
    removeDirectory ringcheck_run
} -returnCodes error -match glob -result {the run in * has no output of bench fanout at tt}

test figures-garbled-tau {a tau that is not a number fails} -body {
    set top [fake_run "unit_tau_ps = fast\nunit_p_inv = 1.3"]
    ringcheck::figures [file join $top run] tt
} -cleanup {
    removeDirectory ringcheck_run
} -returnCodes error -match glob -result {unit_tau_ps in *command.log is 'fast', which is not a finite number}

test figures-nan-p-inv {a p_inv of nan fails} -body {
    set top [fake_run "unit_tau_ps = 16.25\nunit_p_inv = nan"]
    ringcheck::figures [file join $top run] tt
} -cleanup {
    removeDirectory ringcheck_run
} -returnCodes error -match glob -result {unit_p_inv in *command.log is 'nan', which is not a finite number}

test figures-missing-p-inv {a log without p_inv fails} -body {
    set top [fake_run "unit_tau_ps = 16.25"]
    ringcheck::figures [file join $top run] tt
} -cleanup {
    removeDirectory ringcheck_run
} -returnCodes error -match glob -result {*command.log has no figure unit_p_inv}

test figures-negative-tau {a negative tau in the log fails} -body {
    set top [fake_run "unit_tau_ps = -16.25\nunit_p_inv = 1.3"]
    ringcheck::figures [file join $top run] tt
} -cleanup {
    removeDirectory ringcheck_run
} -returnCodes error -match glob -result {the tau read from * must be above zero, not '-16.25'}

# Measure the period
test period-sine {a sine of 247.3 ps gives its period} -body {
    lassign [sine 247.3e-12 1.8 1e-12 5000] times values
    set found [ringcheck::period $times $values 0.9 3 10 0.01]
    list [near 247.3e-12 [dict get $found period] 1e-4] \
        [near 247.3e-12 [dict get $found shortest] 1e-3] [near 247.3e-12 [dict get $found longest] 1e-3] \
        [near [expr {(3 + 0.25) * 247.3e-12}] [dict get $found from] 1e-4] \
        [near [expr {(13 + 0.25) * 247.3e-12}] [dict get $found to] 1e-4]
} -result {1 1 1 1 1}

test period-crossings {the rising crossings of a sine lie a quarter period in} -body {
    lassign [sine 1e-9 1.8 1e-12 3000] times values
    lmap crossing [ringcheck::rises $times $values 0.9] {format %.4f [expr {$crossing * 1e9}]}
} -result {0.2500 1.2500 2.2500}

test period-missing-end {a ring that stops one crossing short fails} -body {
    lassign [sine 1e-9 1.8 1e-12 20000 12.9e-9] times values
    ringcheck::period $times $values 0.9 3 10 0.01
} -returnCodes error -result {the node rose through 0.9 13 times, but 14 rising crossings are needed}

test period-missing-middle {a crossing missing among the measured cycles fails} -body {
    lassign [sine 1e-9 1.8 1e-12 20000] times values
    set index [lsearch -sorted -real -bisect $times 6.0e-9]
    for {set sample $index} {[lindex $times $sample] < 7.0e-9} {incr sample} {
        lset values $sample 0.0
    }
    ringcheck::period $times $values 0.9 3 10 0.01
} -returnCodes error -match glob -result {cycle 3 of 10 lasts 2e-09 s against a mean of 1.1e-09 s, more than 1 % away}

test period-stuck {a node held at mid-rail never crosses} -body {
    ringcheck::period {0 1e-12 2e-12 3e-12} {0.9 0.9 0.9 0.9} 0.9 3 10 0.01
} -returnCodes error -result {the node rose through 0.9 0 times, but 14 rising crossings are needed}

test period-counts {a count that is not a whole number fails} -body {
    list [catch {ringcheck::period {0 1} {0 1} 0.5 2.5 10 0.01} message] $message \
        [catch {ringcheck::period {0 1} {0 1} 0.5 3 0 0.01} message] $message
} -result {1 {the count skip must be a whole number, not '2.5'} 1 {at least one cycle must be measured}}

# Check the swing
test swing-full {a sine from rail to rail passes} -body {
    lassign [sine 1e-9 1.8 1e-12 5000] times values
    set levels [ringcheck::swing $times $values 1.8 0.05 1e-9 4e-9]
    list [expr {abs([dict get $levels low]) < 1e-6}] [near 1.8 [dict get $levels high] 1e-6]
} -result {1 1}

test swing-inside {a swing just inside 5 % of each rail passes} -body {
    set levels [ringcheck::swing {0 1 2 3} {0.0899 1.7101 0.0899 1.7101} 1.8 0.05 0 3]
    list [dict get $levels low] [dict get $levels high]
} -result {0.0899 1.7101}

test swing-short-high {a swing that stops past 5 % below vdd fails} -body {
    ringcheck::swing {0 1 2 3} {0.0 1.7099 0.0 1.7099} 1.8 0.05 0 3
} -returnCodes error -result {the node swings from 0 V to 1.71 V, not to within 5 % of 0 V and 1.8 V}

test swing-short-low {a swing that stops past 5 % above ground fails} -body {
    ringcheck::swing {0 1 2 3} {0.0901 1.8 0.0901 1.8} 1.8 0.05 0 3
} -returnCodes error -result {the node swings from 0.0901 V to 1.8 V, not to within 5 % of 0 V and 1.8 V}

test swing-window {only samples inside the window count} -body {
    ringcheck::swing {0 1 2 3 4} {0.0 1.8 0.5 1.2 0.0} 1.8 0.05 2 3
} -returnCodes error -result {the node swings from 0.5 V to 1.2 V, not to within 5 % of 0 V and 1.8 V}

test swing-empty {a window with no samples fails} -body {
    ringcheck::swing {0 1 2 3} {0 1.8 0 1.8} 1.8 0.05 1.2 1.8
} -returnCodes error -result {the waveform has no sample between 1.2 and 1.8}

# Write the ring deck
test deck-fanout {every node is the output of one copy and the input of exactly one other} -body {
    set folder [makeDirectory ringcheck_deck]
    lassign [ringcheck::deck $folder /kit/header.spice /cells/inv.spice spine_inv_unit {A Y VDD VSS} 11 1 20000] path
    set lines [lsearch -all -inline [split [bench::slurp $path] \n] X*]
    set drivers {}
    set loads {}
    foreach line $lines {
        lassign $line name input output
        dict lappend drivers $output $name
        dict lappend loads $input $name
    }
    list [llength $lines] [llength [lsort -unique [lmap line $lines {lindex $line 0}]]] \
        [lsort -unique [lmap {node names} $drivers {llength $names}]] \
        [lsort -unique [lmap {node names} $loads {llength $names}]] \
        [expr {[lsort [dict keys $drivers]] eq [lsort [dict keys $loads]]}] \
        [lindex $lines 0] [lindex $lines end]
} -cleanup {
    removeDirectory ringcheck_deck
} -result {11 11 1 1 1 {Xstage1 n0 n1 vdd 0 spine_inv_unit} {Xstage11 n10 n0 vdd 0 spine_inv_unit}}

test deck-port-order {the copies follow the netlist's port order} -body {
    set folder [makeDirectory ringcheck_deck]
    lassign [ringcheck::deck $folder header.spice inv.spice spine_inv_unit {VDD VSS A Y} 3 1 20000] path
    lsearch -all -inline [split [bench::slurp $path] \n] X*
} -cleanup {
    removeDirectory ringcheck_deck
} -result {{Xstage1 vdd 0 n0 n1 spine_inv_unit} {Xstage2 vdd 0 n1 n2 spine_inv_unit} {Xstage3 vdd 0 n2 n0 spine_inv_unit}}

test deck-control {the deck starts from .ic without uic or m= and runs one thread at a fixed step} -body {
    set folder [makeDirectory ringcheck_deck]
    lassign [ringcheck::deck $folder header.spice inv.spice spine_inv_unit {A Y VDD VSS} 11 1 20000] path wave
    set text [bench::slurp $path]
    list [regexp -all -line {^\.ic v\(n0\)=0$} $text] [regexp -nocase {uic|\sm=} $text] \
        [regexp -all -line {^set num_threads=1$} $text] [regexp -all -line {^tran 1p 20000p 0 1p$} $text] \
        [expr {$wave eq [file join $folder ring.txt]}]
} -cleanup {
    removeDirectory ringcheck_deck
} -result {1 0 1 1 1}

test deck-even {an even stage count fails} -body {
    ringcheck::deck [file join [temporaryDirectory] ringcheck_unused] header.spice inv.spice spine_inv_unit {A Y VDD VSS} 10 1 20000
} -returnCodes error -result {a ring needs an odd number of stages from 3, not '10'}

# Read the netlist's ports
test ports-read {the case inverter has its four ports} -body {
    ringcheck::ports [file join $cases charcheck_inverter.spice] spine_inv_unit
} -result {A Y VDD VSS}

test ports-other-cell {a netlist of another cell fails} -body {
    ringcheck::ports [file join $cases inverter_split.spice] spine_inv_unit
} -returnCodes error -match glob -result {*inverter_split.spice holds inverter_split, not spine_inv_unit}

test ports-missing {a missing netlist fails} -body {
    ringcheck::ports [file join $cases ringcheck_no_such_cell.spice] spine_inv_unit
} -returnCodes error -match glob -result {no extracted netlist at *ringcheck_no_such_cell.spice}

# Run the command line up to its first failure
test script-missing-run {the command line fails on a missing run folder} -body {
    run_ringcheck [file join [temporaryDirectory] ringcheck_no_run] [file join [temporaryDirectory] ringcheck_no_extracted]
} -match glob -result {1 {ringcheck: reading *ringcheck: FAIL no run folder at *ringcheck_no_run*}}

test script-garbled {the command line fails on a garbled figure} -body {
    set top [fake_run "unit_tau_ps = fast\nunit_p_inv = 1.3"]
    run_ringcheck [file join $top run] [file join $top extracted]
} -cleanup {
    removeDirectory ringcheck_run
} -match glob -result {1 {*ringcheck: FAIL unit_tau_ps in *command.log is 'fast'*}}

test script-missing-netlist {the command line fails on a missing netlist} -body {
    set top [fake_run "unit_tau_ps = 16.25\nunit_p_inv = 1.3"]
    run_ringcheck [file join $top run] [file join $top extracted]
} -cleanup {
    removeDirectory ringcheck_run
} -match glob -result {1 {*ringcheck: FAIL no extracted netlist at *spine_inv_unit.spice*}}

test script-usage {the command line wants two arguments} -body {
    run_ringcheck only_one
} -match glob -result {1 {usage: *}}

# Run one ring of the case inverter
# The session log, which bench.tcl fixes to the project's build folder when
# it is loaded, is pointed into the scratch folder for this run.
test ring-case {a ring of the case inverter oscillates rail to rail} -setup {
    set project_sessions $bench::sessions
    set folder [file join [makeDirectory ringcheck_ring] tt]
    set bench::sessions [file join [temporaryDirectory] ringcheck_ring sessions.tsv]
} -body {
    set corner [corners::find [file join [file dirname $here] signoff spine.limits.toml] tt]
    set found [ringcheck::ring $folder [file join $cases charcheck_inverter.spice] $corner]
    set stage [dict get $found stage_ps]
    list [expr {$stage > 0}] [near [expr {[dict get $found period_ps] / 22.0}] $stage 1e-12] \
        [file exists [file join $folder ring.txt]] [llength [split [string trim [bench::slurp $bench::sessions]] \n]]
} -cleanup {
    set bench::sessions $project_sessions
    removeDirectory ringcheck_ring
} -result {1 1 1 1}

cleanupTests
