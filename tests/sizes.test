# Committed sizes against a sign-off run

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set cases [file join $here cases]
source [file join $project checks sizes.tcl]

set script [file join $project checks sizes.tcl]
puts "sizes tests: rounding edges at $sizing::edge_band pairs, whole runs and the command line"
puts "sizes tests: skew factors within [expr {100 * $sizing::skew_band}] % of the grid's best,\
on small grids in process and on the full grid from the command line"

# Keep the grid of skew factors and the skewed drivers
set grid $sizing::factors
set skewed_drivers $sizing::skewed
set gated_drivers $sizing::gated

# Search three factors a stage, 81 combinations of four
proc small_grid {} {
    set sizing::factors {0.6 1.0 1.4}
}

# Size the rivals only
# A first stage of ten pairs at H = 64 needs a skewed chain too large for
# its slices, so the runs of such a stage leave the skewed drivers out.
proc rivals_only {} {
    set sizing::skewed {}
    set sizing::gated {}
}

proc restore {} {
    set sizing::factors $::grid
    set sizing::skewed $::skewed_drivers
    set sizing::gated $::gated_drivers
}

# Judge one stage of a real size against a committed size
proc judge {real rule committed} {
    set recomputed [dict create spine_test [dict create real [list $real] \
        pairs [list [sizing::round $real $rule]] rounding [list $rule]]]
    set committed [dict create spine_test [dict create pairs [list $committed]]]
    dict get [lindex [sizing::compare $committed $recomputed] 0] verdict
}

# Write a file
proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Lay out a fake sign-off run of three figures and the current skew figures
# Changes replace figures by BENCH.NAME, and a figure changed to {} is left
# out of its log.
proc fake_run {cin load c_unit {report {{"version": "1.6c", "name": "spine", "verdict": "OPEN"}}} {changes {}}} {
    set top [makeDirectory sizes_run]
    set figures [dict merge [list column.cin_kit_fF $cin column.load_fF $load fanout.c_unit_fF $c_unit] {
        fanout.slice_tau_rise_ps 25.0870 fanout.slice_intercept_rise_ps 11.2583
        fanout.slice_tau_fall_ps 22.0695 fanout.slice_intercept_fall_ps 13.2805
        spine.clkbuf_16_rc_upstream_rise_row63_ps 479.091 spine.clkbuf_16_rc_upstream_fall_row63_ps 375.326
        fanout.nand2_A_cin_fF 3.8749 fanout.g_nand2 1.3665
    } $changes]
    dict for {figure value} $figures {
        lassign [split $figure .] bench name
        set log [file join $top spec $bench tt command.log]
        file mkdir [file dirname $log]
        set channel [open $log a]
        if {$value ne ""} {
            puts $channel "$name = $value"
        }
        close $channel
    }
    if {$report ne ""} {
        write_text [file join $top report.json] $report
    }
    return $top
}

# Lay out a fake run of the current figures
proc current_run {{changes {}}} {
    fake_run 8.1677 521.849 2.5331 {{"version": "1.6c", "name": "spine", "verdict": "OPEN"}} $changes
}

# Write the sizes of a run with some stages changed
# Each change is a driver, a stage counted from 1 and the pairs to commit.
# The skewed drivers take the factors given, else the grid's best, and each
# finger change is a kind, a stage and the fingers to commit. A gated change
# is a stage counted from 1 and the pairs to commit.
proc committed_sizes {top {changes {}} {factors {}} {fingers {}} {gated_changes {}}} {
    set inputs [sizing::skew_inputs $top]
    set drivers [sizing::drivers $inputs]
    foreach {name stage pairs} $changes {
        dict set drivers $name pairs [lreplace [dict get $drivers $name pairs] $stage-1 $stage-1 $pairs]
    }
    set committed {}
    if {[llength $factors]} {
        foreach name [dict keys $sizing::skewed] {
            dict set committed $name factors $factors
        }
    }
    set skewed [sizing::skewed $inputs $committed]
    foreach {kind stage count} $fingers {
        dict for {name sized} $skewed {
            dict set skewed $name $kind [lreplace [dict get $sized $kind] $stage-1 $stage-1 $count]
        }
    }
    set gated [sizing::gated [sizing::gated_inputs $top]]
    foreach {stage pairs} $gated_changes {
        dict for {name sized} $gated {
            dict set gated $name pairs [lreplace [dict get $sized pairs] $stage-2 $stage-2 $pairs]
        }
    }
    write_text [file join $top sizes.tcl] [sizing::text $inputs $drivers "a test run" $skewed $gated]
}

# Give the lines of a check's output that match a pattern
proc lines {pattern output} {
    regexp -all -inline -line $pattern $output
}

# List the stages that were not the same
proc judged {rows} {
    set found {}
    foreach row $rows {
        if {[dict get $row verdict] ne "same"} {
            lappend found [list [dict get $row driver] [dict get $row stage] [dict get $row verdict]]
        }
    }
    return $found
}

# Give a run whose first stages are all cin pairs, rounded down
# c_unit is 1 fF and H is 64, so no later stage lies near an edge.
proc down_run {cin} {
    fake_run $cin [expr {$cin * 64}] 1.0
}

# Give a run whose chain2 and inv_large have a last stage of size pairs
# cin is 4 fF and c_unit 1 fF, so the last stage is the square root of 4 times the load.
proc nearest_run {size} {
    fake_run 4.0 [expr {$size ** 2 / 4.0}] 1.0
}

# Run the command line that make report uses
proc run_sizes {args} {
    run_script $::script {*}$args
}

# Judge stages rounded down, edge at 10 pairs
foreach {name real committed verdict} {
    below-same             9.96   9  same
    below-other            9.96  10  edge
    below-wrong-low        9.96   8  differs
    below-wrong-high       9.96  11  differs
    below-far              9.94  10  differs
    below-inside           9.9501 10 edge
    below-past             9.9499 10 differs
    above-same            10.04  10  same
    above-other           10.04   9  edge
    above-wrong-high      10.04  11  differs
    above-wrong-low       10.04   8  differs
    above-far             10.06   9  differs
    above-inside          10.0499 9  edge
    above-past            10.0501 9  differs
    middle                 9.5   10  differs
    half-edge              9.46  10  differs
} {
    test compare-down-$name "rounded down, $real pairs committed as $committed is $verdict" -body {
        judge $real down $committed
    } -result $verdict
}

# Judge stages rounded to nearest, edge at 9.5 pairs
foreach {name real committed verdict} {
    below-same             9.46   9  same
    below-other            9.46  10  edge
    below-wrong-low        9.46   8  differs
    below-wrong-high       9.46  11  differs
    below-far              9.44  10  differs
    below-inside           9.4501 10 edge
    below-past             9.4499 10 differs
    above-same             9.54  10  same
    above-other            9.54   9  edge
    above-wrong-high       9.54  11  differs
    above-wrong-low        9.54   8  differs
    above-far              9.56   9  differs
    above-inside           9.5499 9  edge
    above-past             9.5501 9  differs
    middle                 9.0   10  differs
    whole-edge             9.96   9  differs
} {
    test compare-nearest-$name "rounded to nearest, $real pairs committed as $committed is $verdict" -body {
        judge $real nearest $committed
    } -result $verdict
}

# Refuse unequal driver lists
test compare-rows {every stage gives a row in driver and stage order} -body {
    set drivers [sizing::drivers {cin_fF 8.1677 load_fF 521.849 c_unit_fF 2.5331}]
    set rows [sizing::compare $drivers $drivers]
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row verdict}]] \
        [lmap row [lrange $rows 6 9] {list [dict get $row driver] [dict get $row stage] [dict get $row committed] [dict get $row rule]}]
} -result {11 same {{spine_chain4 1 3 down} {spine_chain4 2 9 nearest} {spine_chain4 3 26 nearest} {spine_chain4 4 73 nearest}}}

test compare-missing-driver {committed sizes without a driver of the run fail} -body {
    set drivers [sizing::drivers {cin_fF 8.1677 load_fF 521.849 c_unit_fF 2.5331}]
    sizing::compare [dict remove $drivers spine_chain3] $drivers
} -returnCodes error -result {the committed sizes have no driver spine_chain3}

test compare-extra-driver {committed sizes with a driver the run does not size fail} -body {
    set drivers [sizing::drivers {cin_fF 8.1677 load_fF 521.849 c_unit_fF 2.5331}]
    sizing::compare $drivers [dict remove $drivers spine_chain3]
} -returnCodes error -result {the committed sizes have driver spine_chain3, which the run does not size}

test compare-fewer-stages {a committed chain of fewer stages than the run's fails} -body {
    set drivers [sizing::drivers {cin_fF 8.1677 load_fF 521.849 c_unit_fF 2.5331}]
    sizing::compare [dict set drivers spine_chain4 pairs {3 9 26}] [sizing::drivers {cin_fF 8.1677 load_fF 521.849 c_unit_fF 2.5331}]
} -returnCodes error -result {spine_chain4 has 3 committed stages and 4 recomputed}

test compare-more-stages {a committed chain of more stages than the run's fails} -body {
    set drivers [sizing::drivers {cin_fF 8.1677 load_fF 521.849 c_unit_fF 2.5331}]
    sizing::compare [dict set drivers spine_inv1 pairs {3 26}] [sizing::drivers {cin_fF 8.1677 load_fF 521.849 c_unit_fF 2.5331}]
} -returnCodes error -result {spine_inv1 has 2 committed stages and 1 recomputed}

# Check whole runs, stage 1 rounded down
test run-same {sizes committed from the same run pass} -setup {
    rivals_only
} -body {
    set top [down_run 9.96]
    judged [sizes_check::run $top [committed_sizes $top]]
} -cleanup {
    restore
    removeDirectory sizes_run
} -match glob -output {*sizes: spine_chain4 stage 4: real *} -result {}

test run-differs {a stage that differs fails} -setup {
    rivals_only
} -body {
    set top [down_run 8.1677]
    sizes_check::run $top [committed_sizes $top {spine_chain3 2 34}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -output "*sizes: spine_chain3 stage 2: real 32.6708 pairs, committed 34, recomputed 33, DIFFERS\n*" \
    -match glob -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}

foreach {name cin changes result} {
    below-other 9.96 {spine_chain3 1 10} {{spine_chain3 1 edge}}
    above-other 10.04 {spine_chain4 1 9} {{spine_chain4 1 edge}}
    below-inside 9.9501 {spine_inv1 1 10} {{spine_inv1 1 edge}}
    above-inside 10.0499 {spine_chain2 1 9} {{spine_chain2 1 edge}}
} {
    test run-down-$name "stage 1 of $cin pairs committed as [lindex $changes 2] passes at the edge" -setup {
        rivals_only
    } -body {
        set top [down_run $cin]
        judged [sizes_check::run $top [committed_sizes $top $changes]]
    } -cleanup {
        restore
        removeDirectory sizes_run
    } -match glob -output "*sizes: [lindex $changes 0] stage 1: real * pairs, committed [lindex $changes 2], recomputed *, accepted within 0.05 pairs of a rounding edge\n*" \
        -result $result
}

foreach {name cin changes} {
    below-wrong 9.96 {spine_chain3 1 8}
    above-wrong 10.04 {spine_chain4 1 11}
    below-far 9.94 {spine_chain3 1 10}
    above-far 10.06 {spine_chain4 1 9}
    below-past 9.9499 {spine_inv1 1 10}
    above-past 10.0501 {spine_chain2 1 9}
} {
    test run-down-$name "stage 1 of $cin pairs committed as [lindex $changes 2] fails" -setup {
        rivals_only
    } -body {
        set top [down_run $cin]
        sizes_check::run $top [committed_sizes $top $changes]
    } -cleanup {
        restore
        removeDirectory sizes_run
    } -returnCodes error -match glob -output "*sizes: [lindex $changes 0] stage 1: real * pairs, committed [lindex $changes 2], recomputed *, DIFFERS\n*" \
        -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}
}

# Check whole runs, last stage rounded to nearest
test run-nearest-sizes {the nearest runs put chain2's last stage where they say} -body {
    set top [nearest_run 20.46]
    set drivers [sizing::drivers [sizing::inputs $top]]
    list [format %.4f [lindex [dict get $drivers spine_chain2 real] 1]] [dict get $drivers spine_chain2 pairs] [dict get $drivers spine_inv_large pairs]
} -cleanup {
    removeDirectory sizes_run
} -result {20.4600 {4 20} 20}

foreach {name size changes result} {
    below-other 20.46 {spine_chain2 2 21} {{spine_chain2 2 edge}}
    above-other 20.54 {spine_inv_large 1 20} {{spine_inv_large 1 edge}}
    below-inside 20.4501 {spine_inv_large 1 21} {{spine_inv_large 1 edge}}
    above-inside 20.5499 {spine_chain2 2 20} {{spine_chain2 2 edge}}
} {
    test run-nearest-$name "a last stage of $size pairs committed as [lindex $changes 2] passes at the edge" -setup {
        small_grid
    } -body {
        set top [nearest_run $size]
        judged [sizes_check::run $top [committed_sizes $top $changes]]
    } -cleanup {
        restore
        removeDirectory sizes_run
    } -match glob -output "*sizes: [lindex $changes 0] stage [lindex $changes 1]: real * pairs, committed [lindex $changes 2], recomputed *, accepted within 0.05 pairs of a rounding edge\n*" \
        -result $result
}

foreach {name size changes} {
    below-wrong 20.46 {spine_chain2 2 19}
    above-wrong 20.54 {spine_inv_large 1 22}
    below-far 20.44 {spine_chain2 2 21}
    above-far 20.56 {spine_inv_large 1 20}
    below-past 20.4499 {spine_inv_large 1 21}
    above-past 20.5501 {spine_chain2 2 20}
} {
    test run-nearest-$name "a last stage of $size pairs committed as [lindex $changes 2] fails" -setup {
        small_grid
    } -body {
        set top [nearest_run $size]
        sizes_check::run $top [committed_sizes $top $changes]
    } -cleanup {
        restore
        removeDirectory sizes_run
    } -returnCodes error -match glob -output "*sizes: [lindex $changes 0] stage [lindex $changes 1]: real * pairs, committed [lindex $changes 2], recomputed *, DIFFERS\n*" \
        -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}
}

test run-two-differ {two differing stages are both counted} -setup {
    small_grid
} -body {
    set top [nearest_run 20.46]
    sizes_check::run $top [committed_sizes $top {spine_chain2 2 19 spine_chain4 4 1}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output * -result {2 committed stages or skew factors differ from the sizes of the run; run make sizes}

# Refuse a missing or garbled input
test run-no-report {a run without report.json fails} -setup {
    rivals_only
} -body {
    set top [down_run 9.96]
    set sizes [committed_sizes $top]
    file delete [file join $top report.json]
    sizes_check::run $top $sizes
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -result {no report.json in *sizes_run}

test run-garbled-report {a run with a garbled report.json fails} -setup {
    rivals_only
} -body {
    set top [down_run 9.96]
    set sizes [committed_sizes $top]
    write_text [file join $top report.json] [bench::slurp [file join $::cases sizing_report_cut_off.json]]
    sizes_check::run $top $sizes
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -result {*sizes_run/report.json is not a sign-off report}

test run-no-sizes {a missing sizes file fails} -setup {
    rivals_only
} -body {
    sizes_check::run [down_run 9.96] [file join $cases sizing_no_such.tcl]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -result {no sizes file at *sizing_no_such.tcl}

test run-garbled-sizes {a garbled sizes file fails} -setup {
    rivals_only
} -body {
    sizes_check::run [down_run 9.96] [file join $cases sizing_garbled.tcl]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -result {*sizing_garbled.tcl does not read as a sizes file: *}

test run-missing-figure {a run without c_unit fails} -setup {
    rivals_only
} -body {
    set top [down_run 9.96]
    set sizes [committed_sizes $top]
    write_text [file join $top spec fanout tt command.log] "unit_cin_fF = 3.2\n"
    sizes_check::run $top $sizes
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -result {*command.log has no figure c_unit_fF}

# Judge skewed finger counts
test compare-skewed-rows {every stage of a skewed driver gives an nfet row and a pfet row} -body {
    set inputs [sizing::skew_inputs [current_run]]
    set skewed [sizing::skewed $inputs {spine_skew4 {factors {0.9 0.7 1.2 0.6}}}]
    set rows [sizing::compare_skewed $skewed $skewed]
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row verdict}]] \
        [lmap row [lrange $rows 3 4] {list [dict get $row stage] [dict get $row kind] [dict get $row committed] [dict get $row rule]}]
} -cleanup {
    removeDirectory sizes_run
} -result {8 same {{4 nfet 84 nearest} {1 pfet 3 down}}}

# A stage 1 of 9.96 nfets rounds down, a stage 2 of 20.46 pfets to nearest
test compare-skewed-edge {a committed finger count next to a rounding edge is judged as the rivals' pairs are} -body {
    set recomputed {spine_test {real_nfet {9.96 30.2} nfet {9 30} real_pfet {4.2 20.46} pfet {4 20} rounding {down nearest}}}
    set committed {spine_test {nfet {10 31} pfet {4 21}}}
    lmap row [sizing::compare_skewed $committed $recomputed] {list [dict get $row kind] [dict get $row stage] [dict get $row verdict]}
} -result {{nfet 1 edge} {nfet 2 differs} {pfet 1 same} {pfet 2 edge}}

test compare-skewed-missing {committed sizes without the skewed driver fail} -body {
    sizing::compare_skewed {} {spine_skew4 {real_nfet 3.2 nfet 3 real_pfet 3.2 pfet 3 rounding down}}
} -returnCodes error -result {the committed sizes have no skewed driver spine_skew4}

test compare-skewed-extra {a committed skewed driver that the run does not size fails} -body {
    set sized {real_nfet 3.2 nfet 3 real_pfet 3.2 pfet 3 rounding down}
    sizing::compare_skewed [dict create spine_skew4 $sized spine_skew9 $sized] [dict create spine_skew4 $sized]
} -returnCodes error -result {the committed sizes have skewed driver spine_skew9, which the run does not size}

test compare-skewed-fewer {a committed skewed driver of fewer stages than the run's fails} -body {
    sizing::compare_skewed {spine_skew4 {nfet {3 10 21} pfet {3 7 25}}} \
        {spine_skew4 {real_nfet {3.5 9.6 20.8 83.7} nfet {3 10 21 84} real_pfet {3.1 6.7 24.9 50.2} pfet {3 7 25 50} rounding {down nearest nearest nearest}}}
} -returnCodes error -result {spine_skew4 has 3 committed stages and 4 recomputed}

# Check skew factors on small grids
test skew-best {the grid's best factors pass and print a margin of nothing} -setup {
    small_grid
} -body {
    set top [current_run]
    judged [sizes_check::run $top [committed_sizes $top]]
} -cleanup {
    restore
    removeDirectory sizes_run
} -match glob -output "*\nsizes: spine_skew4 factors 1.0 1.0 1.4 0.6 predict a ratio of 0.7844 (0.7844 when committed), duty 19.5 %\
(limit 24.3 %); the grid's best is 0.7844 at 1.0 1.0 1.4 0.6, margin +0.00 % (band 0.5 %)\n" -result {}

test skew-within {factors 0.13 % short of the grid's best pass and print their margin} -setup {
    set sizing::factors {0.6 0.7 0.9 1.0 1.1 1.2}
} -body {
    set top [current_run]
    judged [sizes_check::run $top [committed_sizes $top {} {1.1 0.6 1.0 0.6}]]
} -cleanup {
    restore
    removeDirectory sizes_run
} -match glob -output "*\nsizes: spine_skew4 factors 1.1 0.6 1.0 0.6 predict a ratio of 0.7574 (0.7574 when committed), duty 23.0 %\
(limit 24.3 %); the grid's best is 0.7564 at 0.9 0.7 1.2 0.6, margin +0.13 % (band 0.5 %)\n" -result {}

test skew-outside {balanced factors, 9 % short of the grid's best, fail} -setup {
    small_grid
} -body {
    set top [current_run]
    sizes_check::run $top [committed_sizes $top {} {1.0 1.0 1.0 1.0}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output "*sizes: spine_chain4 stage 4: *\nsizes: spine_skew4 stage 1: real 3.2244 nfets,\
committed 3, recomputed 3\n*\nsizes: spine_skew4 factors 1.0 1.0 1.0 1.0 predict a ratio of 0.8548 *,\
margin +8.97 % (band 0.5 %), OUTSIDE the band\n" \
    -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}

test skew-outside-below {factors better than the grid's best by more than the band fail} -setup {
    small_grid
} -body {
    set top [current_run]
    sizes_check::run $top [committed_sizes $top {} {0.9 0.7 1.2 0.6}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output "*the grid's best is 0.7844 at 1.0 1.0 1.4 0.6, margin -3.57 % (band 0.5 %), OUTSIDE the band\n" \
    -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}

test skew-duty {factors whose duty is past clkbuf_16's fail} -setup {
    small_grid
} -body {
    set top [current_run]
    sizes_check::run $top [committed_sizes $top {} {1.0 0.6 1.4 0.6}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output "*sizes: spine_skew4 factors 1.0 0.6 1.4 0.6 predict a ratio of 0.7892 (0.7892 when committed), duty 31.4 % (limit 24.3 %);\
* margin +0.62 % (band 0.5 %), DUTY over the limit\n" \
    -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}

test skew-far {factors of 2.0 in every stage fail on their duty and on their slices} -setup {
    small_grid
} -body {
    set top [current_run]
    sizes_check::run $top [committed_sizes $top {} {2.0 2.0 2.0 2.0}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output "*sizes: spine_skew4 factors 2.0 2.0 2.0 2.0 predict a ratio of 1.1799 *, margin +50.42 % (band 0.5 %),\
DUTY over the limit\nsizes: spine_skew4 factors 2.0 2.0 2.0 2.0 give nfet 1 8 15 62 and pfet 3 15 31 124, which OVERFILL their slices\
(30 fingers of a kind in stage 1, 90 in a later stage)\n" \
    -result {2 committed stages or skew factors differ from the sizes of the run; run make sizes}

# Factors kept from a run at 521.849 fF put 91 nfets in stage 4 at 585 fF,
# although their ratio lies within the band of the best that fits.
test skew-overfill {factors that overfill a slice in this run fail whatever their ratio} -setup {
    set sizing::factors {0.6 0.7 0.8 0.9 1.2 1.3}
} -body {
    set top [current_run {column.load_fF 585.0}]
    sizes_check::run $top [committed_sizes $top {} {0.9 0.7 1.2 0.6}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output "*sizes: spine_skew4 stage 4: real * nfets, committed 91, recomputed 91\n*\
the grid's best is 0.7789 at 0.9 0.8 1.3 0.6, margin -0.44 % (band 0.5 %)\nsizes: spine_skew4 factors 0.9 0.7 1.2 0.6\
give nfet 3 10 22 91 and pfet 3 7 26 55, which OVERFILL their slices (30 fingers of a kind in stage 1, 90 in a later stage)\n" \
    -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}

test skew-fingers-differ {a skewed finger count that differs fails} -setup {
    small_grid
} -body {
    set top [current_run]
    sizes_check::run $top [committed_sizes $top {} {} {nfet 4 83}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output "*sizes: spine_skew4 stage 4: real 80.7369 nfets, committed 83, recomputed 81, DIFFERS\n*margin +0.00 % (band 0.5 %)\n" \
    -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}

test skew-pfet-differs {a skewed pfet count one off in stage 1 fails} -setup {
    small_grid
} -body {
    set top [current_run]
    sizes_check::run $top [committed_sizes $top {} {} {pfet 1 4}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output "*sizes: spine_skew4 stage 1: real * pfets, committed 4, recomputed 3, DIFFERS\n*" \
    -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}

test skew-and-rival {a differing rival stage and factors outside the band are both counted} -setup {
    small_grid
} -body {
    set top [current_run]
    sizes_check::run $top [committed_sizes $top {spine_chain3 2 14} {1.0 1.0 1.0 1.0}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output * \
    -result {2 committed stages or skew factors differ from the sizes of the run; run make sizes}

# Refuse a sizes file or run without the skew
test skew-no-block {a sizes file without a skewed block fails} -setup {
    set sizing::gated {}
} -body {
    sizes_check::run [current_run] [file join $cases sizing_no_skewed.tcl]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output * -result {*sizing_no_skewed.tcl has no skewed driver spine_skew4}

test skew-garbled-block {a sizes file with three factors for four stages fails} -setup {
    set path [makeFile [string map {{factors {0.9 0.7 1.2 0.6}} {factors {0.9 0.7 1.2}}} \
        [bench::slurp [file join $cases sizing_skewed.tcl]]] sizes_three_factors.tcl]
} -body {
    sizes_check::run [current_run] $path
} -cleanup {
    removeFile sizes_three_factors.tcl
    removeDirectory sizes_run
} -returnCodes error -match glob -output * -result {*sizes_three_factors.tcl: skewed driver spine_skew4 has 3 factors, not 4}

foreach figure {
    fanout.slice_tau_rise_ps fanout.slice_tau_fall_ps
    fanout.slice_intercept_rise_ps fanout.slice_intercept_fall_ps
    spine.clkbuf_16_rc_upstream_rise_row63_ps spine.clkbuf_16_rc_upstream_fall_row63_ps
} {
    set name [lindex [split $figure .] 1]
    test skew-missing-$name "a run without $figure fails" -body {
        sizes_check::run [current_run [list $figure {}]] [file join $cases sizing_skewed.tcl]
    } -cleanup {
        removeDirectory sizes_run
    } -returnCodes error -match glob -output * -result "*command.log has no figure $name"
}

foreach {figure value message} {
    fanout.slice_tau_fall_ps nan {slice_tau_fall_ps in *command.log is 'nan', which is not a finite number}
    fanout.slice_intercept_rise_ps early {slice_intercept_rise_ps in *command.log is 'early', which is not a finite number}
    spine.clkbuf_16_rc_upstream_rise_row63_ps 0 {spine.clkbuf_16_rc_upstream_rise_row63_ps at tt is 0, not above zero}
    fanout.slice_tau_rise_ps 0 {fanout.slice_tau_rise_ps at tt is 0, not above zero}
} {
    test skew-value-[lindex [split $figure .] 1]-$value "a run with $figure of $value fails" -body {
        sizes_check::run [current_run [list $figure $value]] [file join $cases sizing_skewed.tcl]
    } -cleanup {
        removeDirectory sizes_run
    } -returnCodes error -match glob -output * -result $message
}

# Check the committed sizes
# Until layout/sizes.tcl holds a skewed block, a copy of it with spine_skew4 at
# its current factors stands in, so the committed rivals are still judged.
set committed [file join $project layout sizes.tcl]
set stand_in [expr {![dict size [sizing::read_skewed $committed]]}]
if {$stand_in} {
    puts "sizes tests: layout/sizes.tcl has no skewed block, so a copy with spine_skew4 stands in for it"
}

# Lay out a run of a sizes file's own figures
# A file without the skew figures takes the current ones.
proc own_run {path} {
    set interpreter [interp create -safe]
    $interpreter eval [bench::slurp $path]
    set changes {}
    foreach {key figure} {
        tau_rise_ps fanout.slice_tau_rise_ps intercept_rise_ps fanout.slice_intercept_rise_ps
        tau_fall_ps fanout.slice_tau_fall_ps intercept_fall_ps fanout.slice_intercept_fall_ps
        kit_rise_ps spine.clkbuf_16_rc_upstream_rise_row63_ps kit_fall_ps spine.clkbuf_16_rc_upstream_fall_row63_ps
    } {
        if {[$interpreter eval [list info exists sizes::$key]]} {
            dict set changes $figure [$interpreter eval [list set sizes::$key]]
        }
    }
    set run [fake_run {*}[lmap key {cin_fF load_fF c_unit_fF} {$interpreter eval [list set sizes::$key]}] \
        {{"version": "1.6c", "name": "spine", "verdict": "OPEN"}} $changes]
    interp delete $interpreter
    return $run
}

# Give the committed sizes file, or its stand-in
proc committed_file {top} {
    if {!$::stand_in} {
        return $::committed
    }
    set inputs [sizing::skew_inputs $top]
    set skewed [sizing::skewed $inputs {spine_skew4 {factors {0.9 0.7 1.2 0.6}}}]
    write_text [file join $top sizes.tcl] [sizing::text $inputs [sizing::read $::committed] layout/sizes.tcl $skewed]
}

test run-committed {layout/sizes.tcl passes against a run of its own figures on the full grid} -body {
    set top [own_run $committed]
    judged [sizes_check::run $top [committed_file $top]]
} -cleanup {
    removeDirectory sizes_run
} -match glob -output "*\nsizes: spine_skew4 factors * margin * (band 0.5 %)\n" -result {}

# Run the command line
# Every run of the command line searches the full grid, about 9 s.
test script-pass {the command line prints all 14 stages of pairs, 8 skewed stages and the margin, and exits 0} -body {
    set top [current_run]
    lassign [run_sizes $top [committed_sizes $top {} {0.9 0.7 1.2 0.6}]] code output
    list $code [llength [lines {^sizes: spine_\w+ stage \d: real [0-9.]+ pairs, committed \d+, recomputed \d+$} $output]] \
        [llength [lines {^sizes: spine_skew4 stage \d: real [0-9.]+ [np]fets, committed \d+, recomputed \d+$} $output]] \
        [lines {^.*margin.*$} $output]
} -cleanup {
    removeDirectory sizes_run
} -result {0 14 8 {{sizes: spine_skew4 factors 0.9 0.7 1.2 0.6 predict a ratio of 0.7564 (0.7564 when committed), duty 23.8 % (limit 24.3 %); the grid's best is 0.7564 at 0.9 0.7 1.2 0.6, margin +0.00 % (band 0.5 %)}}}

# Factors 1.0, 0.7, 1.2 and 0.6 are the full grid's best for this run.
test script-edge {the command line exits 0 and names the stage accepted at an edge} -body {
    set top [nearest_run 20.54]
    lassign [run_sizes $top [committed_sizes $top {spine_inv_large 1 20} {1.0 0.7 1.2 0.6}]] code output
    list $code [lines {^.*accepted within.*$} $output]
} -cleanup {
    removeDirectory sizes_run
} -result {0 {{sizes: spine_inv_large stage 1: real 20.5400 pairs, committed 20, recomputed 21, accepted within 0.05 pairs of a rounding edge}}}

# Factors 1.0, 0.7, 1.3 and 0.6 are the full grid's best for this run.
test script-differs {the command line exits 1 on a stage that differs} -body {
    set top [nearest_run 20.44]
    lassign [run_sizes $top [committed_sizes $top {spine_chain2 2 21} {1.0 0.7 1.3 0.6}]] code output
    list $code [lines {^.*DIFFERS$} $output] [lindex [split $output \n] end]
} -cleanup {
    removeDirectory sizes_run
} -result {1 {{sizes: spine_chain2 stage 2: real 20.4400 pairs, committed 21, recomputed 20, DIFFERS}} {sizes: 1 committed stages or skew factors differ from the sizes of the run; run make sizes}}

test script-outside {the command line exits 1 on skew factors outside the band} -body {
    set top [current_run]
    lassign [run_sizes $top [committed_sizes $top {} {1.0 1.0 1.0 1.0}]] code output
    list $code [lines {^.*OUTSIDE the band$} $output] [lindex [split $output \n] end]
} -cleanup {
    removeDirectory sizes_run
} -result {1 {{sizes: spine_skew4 factors 1.0 1.0 1.0 1.0 predict a ratio of 0.8548 (0.8548 when committed), duty 0.1 % (limit 24.3 %); the grid's best is 0.7564 at 0.9 0.7 1.2 0.6, margin +13.01 % (band 0.5 %), OUTSIDE the band}} {sizes: 1 committed stages or skew factors differ from the sizes of the run; run make sizes}}

test script-no-report {the command line exits 1 on a run without report.json} -setup {
    rivals_only
} -body {
    set top [down_run 9.96]
    set sizes [committed_sizes $top]
    file delete [file join $top report.json]
    run_sizes $top $sizes
} -cleanup {
    restore
    removeDirectory sizes_run
} -match glob -result {1 {sizes: no report.json in *sizes_run}}

test script-garbled-report {the command line exits 1 on a garbled report.json} -setup {
    rivals_only
} -body {
    set top [down_run 9.96]
    set sizes [committed_sizes $top]
    write_text [file join $top report.json] [bench::slurp [file join $cases sizing_report_second.json]]
    run_sizes $top $sizes
} -cleanup {
    restore
    removeDirectory sizes_run
} -match glob -result {1 {sizes: *sizes_run/report.json is not a sign-off report}}

test script-usage-one {the command line exits 2 on one argument} -body {
    run_sizes only_one
} -result {2 {usage: tclsh checks/sizes.tcl RUN_FOLDER SIZES_FILE}}

test script-usage-three {the command line exits 2 on three arguments} -body {
    run_sizes one two three
} -result {2 {usage: tclsh checks/sizes.tcl RUN_FOLDER SIZES_FILE}}

# Clock-gated driver
test gated-same {the gated driver's committed pairs from the same run pass, stage by stage from 2} -setup {
    set sizing::skewed {}
    set top [current_run]
} -body {
    judged [sizes_check::run $top [committed_sizes $top]]
} -cleanup {
    restore
    removeDirectory sizes_run
} -match glob -output [join {
    "*sizes: spine_gated_chain4 stage 2: real 4.1231 pairs, committed 4, recomputed 4"
    "sizes: spine_gated_chain4 stage 3: real 15.1861 pairs, committed 15, recomputed 15"
    "sizes: spine_gated_chain4 stage 4: real 55.9331 pairs, committed 56, recomputed 56\n"} \n] -result {}

test gated-differs {a gated stage committed a pair over fails} -setup {
    set sizing::skewed {}
    set top [current_run]
} -body {
    sizes_check::run $top [committed_sizes $top {} {} {} {3 16}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -output "*sizes: spine_gated_chain4 stage 3: real 15.1861 pairs, committed 16, recomputed 15, DIFFERS\n*" \
    -match glob -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}

test gated-under {a gated stage committed a pair under fails} -setup {
    set sizing::skewed {}
    set top [current_run]
} -body {
    sizes_check::run $top [committed_sizes $top {} {} {} {4 55}]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -output "*sizes: spine_gated_chain4 stage 4: real 55.9331 pairs, committed 55, recomputed 56, DIFFERS\n*" \
    -match glob -result {1 committed stages or skew factors differ from the sizes of the run; run make sizes}

test gated-missing {a sizes file without the gated driver fails} -setup {
    set sizing::skewed {}
    set top [current_run]
} -body {
    set path [committed_sizes $top]
    write_text $path [string map {"variable gated" "variable ungated"} [bench::slurp $path]]
    sizes_check::run $top $path
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output * -result {the committed sizes have no driver spine_gated_chain4}

test gated-no-nand2 {a run without the NAND2's figures fails} -setup {
    set sizing::skewed {}
    set top [current_run {fanout.g_nand2 {}}]
} -body {
    sizes_check::run $top [file join $project layout sizes.tcl]
} -cleanup {
    restore
    removeDirectory sizes_run
} -returnCodes error -match glob -output * -result {*has no figure g_nand2}

cleanupTests
