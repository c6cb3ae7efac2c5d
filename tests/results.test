# Results page tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
source [file join $project study results.tcl]

puts "results: reading cases in $cases and the Liberty files in $project/lib"

# Read the committed templates
test templates-pass {a run whose rebuilt check passed gives a row for every pin and corner} -body {
    cd $project
    set lines [results::templates lib [file join $cases results_pass]]
    list [llength [lsearch -all $lines "   * - spine_*"]] [lsearch -inline -glob $lines "*commit * holds*"] ne ""
} -cleanup {
    cd $here
} -match glob -result {18 *}

test templates-capacitance {the unit inverter's tt row holds its Liberty capacitance in fF} -body {
    cd $project
    set lines [results::templates lib [file join $cases results_pass]]
    set row [lsearch -exact $lines "   * - spine_inv_unit"]
    set capacitance [reader::attribute [reader::read lib/spine_tt.lib] spine_inv_unit A capacitance]
    expr {[lindex $lines $row+2] eq "     - tt" && [lindex $lines $row+4] eq [format "     - %.3f" [expr {$capacitance * 1e3}]]}
} -cleanup {
    cd $here
} -result 1

# Refuse stale or missing runs
test templates-rebuilt-failed {a run whose rebuilt check failed is refused} -body {
    cd $project
    results::templates lib [file join $cases results_fail]
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*did not pass its rebuilt check*}

test templates-no-report {a run folder without report.json is refused} -body {
    cd $project
    results::templates lib [file join $cases results_none]
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*report.json*}

test templates-uncommitted {Liberty files that no commit holds are refused} -setup {
    set folder [makeDirectory results_lib]
    foreach corner {tt ss ff} {
        file copy [file join $cases char_inv_$corner.lib] [file join $folder spine_$corner.lib]
    }
} -body {
    cd $project
    results::templates $folder [file join $cases results_pass]
} -cleanup {
    cd $here
    removeDirectory results_lib
} -returnCodes error -match glob -result {no commit holds the Liberty files in *}

cleanupTests
