# Driver plot tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
set script [file join $project study plots.tcl]
source $script
source [file join $cases results_layout.tcl]
set column [file join $cases results_column]

# Hold the laid-out runs to a configuration that chooses spine_chain4
set chain4_top [file join $cases top_chain4.toml]
set results::config $chain4_top

puts "plots: laying out spine and rivals runs in [temporaryDirectory]"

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

# Run the plot script with PATH set to one folder, or as it is
proc plot_with_path {run folder {path ""}} {
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) $path
    }
    catch {run_script $::script $run $::column $folder $::chain4_top} result
    set ::env(PATH) $saved
    return $result
}

# The column here has H = 607.5 / 7.5 = 81, so the ideal chains of 1, 2 and 4
# stages are exactly the drawn pairs in plots_sizes.tcl. With tau 10 ps,
# p_inv 0.5 and a receiver effort of 0.75 / (3 x 2.5) = 0.1:
#   N = 1: 81 + 0.5 + 0.1 + 0.5 = 82.1 tau, 821 ps
#   N = 2: 2 (9 + 0.5) + 0.6 = 19.6 tau, 196 ps
#   N = 4: 4 (3 + 0.5) + 0.6 = 14.6 tau, 146 ps
test curve-hand {the curve gives the hand figures where the chains are exact} -body {
    set run [layout::run plots_exact {} {} {column load_fF 607.5}]
    dict values [plots::curve $run tt [file join $column spine_column64.spice] {1 2 4}]
} -cleanup {
    removeDirectory plots_exact
} -match approx -result {821.0 196.0 146.0}

test curve-predict {the curve equals pathmethod::predict at every drawn stage count} -body {
    set run [layout::run plots_exact {} {} {column load_fF 607.5}]
    set netlist [file join $column spine_column64.spice]
    set sizes [file join $cases plots_sizes.tcl]
    set curve [plots::curve $run tt $netlist {1 2 4}]
    set unequal {}
    foreach {cell count} {spine_inv1 1 spine_chain2 2 spine_chain4 4} {
        set predicted [dict get [pathmethod::predict $run $cell tt $sizes $netlist] delay_ps]
        if {![approx $predicted [dict get $curve $count]]} {
            lappend unequal [list $count [dict get $curve $count] $predicted]
        }
    }
    set unequal
} -cleanup {
    removeDirectory plots_exact
} -result {}

test curve-missing {a missing fanout figure fails the curve} -body {
    set run [layout::run plots_short {} {fanout ss slice_p_inv {}}]
    plots::curve $run ss [file join $column spine_column64.spice]
} -cleanup {
    removeDirectory plots_short
} -returnCodes error -match glob -result {*has no figure slice_p_inv}

test script-writes {a whole run gives three plots, each file printed} -setup {
    set folder [makeDirectory plots_out]
} -body {
    cd $project
    set run [layout::run plots_whole]
    lassign [plot_with_path $run $folder] status output
    list $status [lsort [lmap line [split $output \n] {
        if {![regexp {^plots: wrote .*/(arrival_\w+\.svg)$} $line -> name]} continue
        set name
    }]] [llength [glob -directory $folder *.svg]]
} -cleanup {
    cd $here
    removeDirectory plots_whole
    removeDirectory plots_out
} -result {0 {arrival_area.svg arrival_energy.svg arrival_stages.svg} 3}

# Read one data file's rows
proc data_rows {path} {
    set channel [open $path]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    return $rows
}

# spine_skew4's worse edge at every corner is its rising 180 ps, and its
# charge of 1.7 pC at 1.8 V is 3.06 pJ
test script-skew4 {spine_skew4's point stands at 4 stages and on the area and energy plots, labelled} -setup {
    set folder [makeDirectory plots_out]
} -body {
    cd $project
    set run [layout::run plots_whole]
    lassign [plot_with_path $run $folder] status
    lassign [lef::size lef/spine_skew4.lef spine_skew4] width
    set commands [bench::slurp [file join $folder plots.gp]]
    list $status [lmap corner {tt ss ff} {string trim [bench::slurp [file join $folder stages_skewed_$corner.dat]]}] \
        [expr {[lrange [lsearch -inline -glob [data_rows [file join $folder cost_tt.dat]] "* skew4 *"] 0 3]
            eq [format "%.3f 3.0600 180.000 skew4" [expr {$width * 3 * 2.72}]]}] \
        [regexp {stages_skewed_tt\.dat' using 1:2:3 notitle\s+with labels} $commands] \
        [llength [regexp -all -inline {cost_tt\.dat' using \d:\(\$\d [<>] 0 \? \$3 : NaN\):4 notitle with labels} $commands]]
} -cleanup {
    cd $here
    removeDirectory plots_whole
    removeDirectory plots_out
} -result {0 {{4 180.000 skew4} {4 180.000 skew4} {4 180.000 skew4}} 1 1 4}

# With both axes scaled to 50 and 300, the first two points are each
# other's nearest, and the third lies nearer the second (0.968) than the
# first (1.084). Equal arrivals are split by their order.
test sides-hand {each label goes on the side away from its nearest neighbour} -body {
    list [plots::sides {{10 100} {11 120} {50 300}}] [plots::sides {{1 5} {2 5}}] [plots::sides {{1 1}}]
} -result {{-1 1 1} {-1 1} 1}

# At tt chain4 (205.958 um2, 136 ps) and skew4 (220.320 um2, 180 ps) are
# each other's nearest, and so are clkbuf_16 (25.024 um2, 400 ps) and
# buf_16 (27.526 um2, 360 ps), so each pair is labelled apart on both plots
test script-label-sides {close points are labelled on opposite sides in the cost data} -setup {
    set folder [makeDirectory plots_out]
} -body {
    cd $project
    set run [layout::run plots_whole]
    plot_with_path $run $folder
    set rows [data_rows [file join $folder cost_tt.dat]]
    lmap short {chain4 skew4 clkbuf_16 buf_16} {
        lrange [lsearch -inline -glob $rows "* $short *"] 4 5
    }
} -cleanup {
    cd $here
    removeDirectory plots_whole
    removeDirectory plots_out
} -result {{-1 -1} {1 1} {1 1} {-1 -1}}

test script-top-skew4 {the plots are written when spine_skew4 is the chosen driver} -setup {
    set folder [makeDirectory plots_out]
    set saved $results::config
} -body {
    cd $project
    set results::config [file join $cases results_top_skew4.toml]
    set run [layout::run plots_whole {ff skew4 up_rise 200} {} {} skew4]
    plots::write $run $column $folder
    list [data_rows [file join $folder stages_skewed_ff.dat]] [data_rows [file join $folder stages_skewed_tt.dat]]
} -cleanup {
    set results::config $saved
    cd $here
    removeDirectory plots_whole
    removeDirectory plots_out
} -result {{{4 200.000 skew4}} {{4 180.000 skew4}}}

test script-missing-skew4 {the script fails on a run without one of spine_skew4's figures} -setup {
    set folder [makeDirectory plots_out]
} -body {
    cd $project
    set run [layout::run plots_short {} {rivals ss skew4_upstream_fall_row63_ps {}}]
    plot_with_path $run $folder
} -cleanup {
    cd $here
    removeDirectory plots_short
    removeDirectory plots_out
} -match glob -result {1 {plots: *has no figure skew4_upstream_fall_row63_ps}}

test script-missing-figure {the script fails on a run without one figure} -setup {
    set folder [makeDirectory plots_out]
} -body {
    cd $project
    set run [layout::run plots_short {} {rivals ff buf_16_charge_pC {}}]
    plot_with_path $run $folder
} -cleanup {
    cd $here
    removeDirectory plots_short
    removeDirectory plots_out
} -match glob -result {1 {plots: *has no figure buf_16_charge_pC}}

test script-no-gnuplot {the script fails when gnuplot is not on PATH} -setup {
    set folder [makeDirectory plots_out]
    set bare [makeDirectory plots_bare_path]
} -body {
    cd $project
    set run [layout::run plots_whole]
    plot_with_path $run $folder $bare
} -cleanup {
    cd $here
    removeDirectory plots_whole
    removeDirectory plots_out
    removeDirectory plots_bare_path
} -result {1 {plots: gnuplot is not installed, so the drivers cannot be plotted}}

test script-gnuplot-fails {the script fails when gnuplot exits with an error} -setup {
    set folder [makeDirectory plots_out]
    set stand_in [makeDirectory plots_stand_in]
    set fake [makeFile "#!/bin/sh\necho 'stand-in gnuplot refused the script' >&2\nexit 1" gnuplot $stand_in]
    file attributes $fake -permissions 0755
} -body {
    cd $project
    set run [layout::run plots_whole]
    plot_with_path $run $folder $stand_in
} -cleanup {
    cd $here
    removeDirectory plots_whole
    removeDirectory plots_out
    removeDirectory plots_stand_in
} -match glob -result {1 {plots: gnuplot failed on *plots.gp: stand-in gnuplot refused the script*}}

test script-usage {the script wants three folders and a configuration at most} -body {
    list [run_script $script only_one] [lindex [run_script $script one two three four five] 0]
} -result {{2 {usage: tclsh study/plots.tcl RUN_FOLDER EXTRACTED_FOLDER PLOT_FOLDER [CONFIG]}} 2}

cleanupTests
