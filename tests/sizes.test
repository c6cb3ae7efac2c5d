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

# Lay out a fake sign-off run of three figures
proc fake_run {cin load c_unit {report {{"version": "1.6c", "name": "spine", "verdict": "OPEN"}}}} {
    set top [makeDirectory sizes_run]
    write_text [file join $top spec column tt command.log] "cin_kit_fF = $cin\nload_fF = $load\n"
    write_text [file join $top spec fanout tt command.log] "c_unit_fF = $c_unit\n"
    if {$report ne ""} {
        write_text [file join $top report.json] $report
    }
    return $top
}

# Write the sizes of a run with some stages changed
# Each change is a driver, a stage counted from 1 and the pairs to commit.
proc committed_sizes {top {changes {}}} {
    set inputs [sizing::inputs $top]
    set drivers [sizing::drivers $inputs]
    foreach {name stage pairs} $changes {
        dict set drivers $name pairs [lreplace [dict get $drivers $name pairs] $stage-1 $stage-1 $pairs]
    }
    write_text [file join $top sizes.tcl] [sizing::text $inputs $drivers "a test run"]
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
test run-same {sizes committed from the same run pass} -body {
    set top [down_run 9.96]
    judged [sizes_check::run $top [committed_sizes $top]]
} -cleanup {
    removeDirectory sizes_run
} -match glob -output {*sizes: spine_chain4 stage 4: real *} -result {}

test run-differs {a stage that differs fails} -body {
    set top [down_run 8.1677]
    sizes_check::run $top [committed_sizes $top {spine_chain3 2 34}]
} -cleanup {
    removeDirectory sizes_run
} -returnCodes error -output "*sizes: spine_chain3 stage 2: real 32.6708 pairs, committed 34, recomputed 33, DIFFERS\n*" \
    -match glob -result {1 committed stages differ from the sizes of the run; run make sizes}

foreach {name cin changes result} {
    below-other 9.96 {spine_chain3 1 10} {{spine_chain3 1 edge}}
    above-other 10.04 {spine_chain4 1 9} {{spine_chain4 1 edge}}
    below-inside 9.9501 {spine_inv1 1 10} {{spine_inv1 1 edge}}
    above-inside 10.0499 {spine_chain2 1 9} {{spine_chain2 1 edge}}
} {
    test run-down-$name "stage 1 of $cin pairs committed as [lindex $changes 2] passes at the edge" -body {
        set top [down_run $cin]
        judged [sizes_check::run $top [committed_sizes $top $changes]]
    } -cleanup {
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
    test run-down-$name "stage 1 of $cin pairs committed as [lindex $changes 2] fails" -body {
        set top [down_run $cin]
        sizes_check::run $top [committed_sizes $top $changes]
    } -cleanup {
        removeDirectory sizes_run
    } -returnCodes error -match glob -output "*sizes: [lindex $changes 0] stage 1: real * pairs, committed [lindex $changes 2], recomputed *, DIFFERS\n*" \
        -result {1 committed stages differ from the sizes of the run; run make sizes}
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
    test run-nearest-$name "a last stage of $size pairs committed as [lindex $changes 2] passes at the edge" -body {
        set top [nearest_run $size]
        judged [sizes_check::run $top [committed_sizes $top $changes]]
    } -cleanup {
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
    test run-nearest-$name "a last stage of $size pairs committed as [lindex $changes 2] fails" -body {
        set top [nearest_run $size]
        sizes_check::run $top [committed_sizes $top $changes]
    } -cleanup {
        removeDirectory sizes_run
    } -returnCodes error -match glob -output "*sizes: [lindex $changes 0] stage [lindex $changes 1]: real * pairs, committed [lindex $changes 2], recomputed *, DIFFERS\n*" \
        -result {1 committed stages differ from the sizes of the run; run make sizes}
}

test run-two-differ {two differing stages are both counted} -body {
    set top [nearest_run 20.46]
    sizes_check::run $top [committed_sizes $top {spine_chain2 2 19 spine_chain4 4 1}]
} -cleanup {
    removeDirectory sizes_run
} -returnCodes error -match glob -output * -result {2 committed stages differ from the sizes of the run; run make sizes}

# Refuse a missing or garbled input
test run-no-report {a run without report.json fails} -body {
    set top [down_run 9.96]
    set sizes [committed_sizes $top]
    file delete [file join $top report.json]
    sizes_check::run $top $sizes
} -cleanup {
    removeDirectory sizes_run
} -returnCodes error -match glob -result {no report.json in *sizes_run}

test run-garbled-report {a run with a garbled report.json fails} -body {
    set top [down_run 9.96]
    set sizes [committed_sizes $top]
    write_text [file join $top report.json] [bench::slurp [file join $::cases sizing_report_cut_off.json]]
    sizes_check::run $top $sizes
} -cleanup {
    removeDirectory sizes_run
} -returnCodes error -match glob -result {*sizes_run/report.json is not a sign-off report}

test run-no-sizes {a missing sizes file fails} -body {
    sizes_check::run [down_run 9.96] [file join $cases sizing_no_such.tcl]
} -cleanup {
    removeDirectory sizes_run
} -returnCodes error -match glob -result {no sizes file at *sizing_no_such.tcl}

test run-garbled-sizes {a garbled sizes file fails} -body {
    sizes_check::run [down_run 9.96] [file join $cases sizing_garbled.tcl]
} -cleanup {
    removeDirectory sizes_run
} -returnCodes error -match glob -result {*sizing_garbled.tcl does not read as a sizes file: *}

test run-missing-figure {a run without c_unit fails} -body {
    set top [down_run 9.96]
    set sizes [committed_sizes $top]
    write_text [file join $top spec fanout tt command.log] "unit_cin_fF = 3.2\n"
    sizes_check::run $top $sizes
} -cleanup {
    removeDirectory sizes_run
} -returnCodes error -match glob -result {*command.log has no figure c_unit_fF}

# Check the committed sizes
test run-committed {layout/sizes.tcl passes against a run of its own figures} -body {
    set top [fake_run 8.1677 521.849 2.5331]
    judged [sizes_check::run $top [file join $project layout sizes.tcl]]
} -cleanup {
    removeDirectory sizes_run
} -match glob -output * -result {}

# Run the command line
test script-pass {the command line prints all 11 stages and exits 0} -body {
    set top [down_run 9.96]
    lassign [run_sizes $top [committed_sizes $top]] code output
    list $code [regexp -all -line {^sizes: spine_\w+ stage \d: real [0-9.]+ pairs, committed \d+, recomputed \d+$} $output]
} -cleanup {
    removeDirectory sizes_run
} -result {0 11}

test script-edge {the command line exits 0 and names the stage accepted at an edge} -body {
    set top [nearest_run 20.54]
    lassign [run_sizes $top [committed_sizes $top {spine_inv_large 1 20}]] code output
    list $code [regexp -all -inline -line {^.*accepted within.*$} $output]
} -cleanup {
    removeDirectory sizes_run
} -result {0 {{sizes: spine_inv_large stage 1: real 20.5400 pairs, committed 20, recomputed 21, accepted within 0.05 pairs of a rounding edge}}}

test script-differs {the command line exits 1 on a stage that differs} -body {
    set top [down_run 9.94]
    lassign [run_sizes $top [committed_sizes $top {spine_chain4 1 10}]] code output
    list $code [regexp -all -inline -line {^.*DIFFERS$} $output] [lindex [split $output \n] end]
} -cleanup {
    removeDirectory sizes_run
} -result {1 {{sizes: spine_chain4 stage 1: real 9.9400 pairs, committed 10, recomputed 9, DIFFERS}} {sizes: 1 committed stages differ from the sizes of the run; run make sizes}}

test script-no-report {the command line exits 1 on a run without report.json} -body {
    set top [down_run 9.96]
    set sizes [committed_sizes $top]
    file delete [file join $top report.json]
    run_sizes $top $sizes
} -cleanup {
    removeDirectory sizes_run
} -match glob -result {1 {sizes: no report.json in *sizes_run}}

test script-garbled-report {the command line exits 1 on a garbled report.json} -body {
    set top [down_run 9.96]
    set sizes [committed_sizes $top]
    write_text [file join $top report.json] [bench::slurp [file join $cases sizing_report_second.json]]
    run_sizes $top $sizes
} -cleanup {
    removeDirectory sizes_run
} -match glob -result {1 {sizes: *sizes_run/report.json is not a sign-off report}}

test script-usage-one {the command line exits 2 on one argument} -body {
    run_sizes only_one
} -result {2 {usage: tclsh checks/sizes.tcl RUN_FOLDER SIZES_FILE}}

test script-usage-three {the command line exits 2 on three arguments} -body {
    run_sizes one two three
} -result {2 {usage: tclsh checks/sizes.tcl RUN_FOLDER SIZES_FILE}}

cleanupTests
