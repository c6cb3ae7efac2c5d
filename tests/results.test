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
    expr {[lindex $lines $row+2] eq "     - tt" && [lindex $lines $row+3] eq [format "     - %.3f" [expr {$capacitance * 1e3}]]}
} -cleanup {
    cd $here
} -result 1

# Give the area on both terms
proc area_row {lines cell} {
    set row [lsearch -exact $lines "   * - $cell"]
    lmap line [lrange $lines $row+1 $row+4] {string range $line 7 end}
}

test area-rows {every drawn cell and clkbuf_16 get a row, the cells with logic first} -body {
    cd $project
    set lines [results::area [file join $cases results_pass] lef]
    lmap line [lsearch -all -inline $lines "   \\* - *"] {string range $line 7 end}
} -cleanup {
    cd $here
} -result {cell spine_inv_unit spine_inv_slice spine_nand2_unit spine_nor2_unit spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large spine_column64 sky130_fd_sc_hd__clkbuf_16}

test area-unit {the unit inverter is 8.960 um2 with rails and 2.80 x 2.72 um on the kit's terms} -body {
    cd $project
    area_row [results::area [file join $cases results_pass] lef] spine_inv_unit
} -cleanup {
    cd $here
} -result [list 1 2.80 8.960 [format %.3f [expr {2.80 * 2.72}]]]

test area-column {the column is 64 slices of 2.72 um on the kit's terms} -body {
    cd $project
    area_row [results::area [file join $cases results_pass] lef] spine_column64
} -cleanup {
    cd $here
} -result [list 64 3.68 642.381 [format %.3f [expr {3.68 * 64 * 2.72}]]]

test area-kit {clkbuf_16 is 25.024 um2 from the kit's Liberty and 9.20 x 3.20 um with rails} -body {
    cd $project
    area_row [results::area [file join $cases results_pass] lef] sky130_fd_sc_hd__clkbuf_16
} -cleanup {
    cd $here
} -result {1 9.20 29.440 25.024}

test area-missing-cell {a run without one cell's area fails} -body {
    cd $project
    results::area [file join $cases results_area_short] lef
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*gives no area_um2 of spine_inv_slice}

test area-other-terms {a run whose figure is on the kit's terms fails} -body {
    cd $project
    results::area [file join $cases results_area_kit_terms] lef
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {signoff's area of spine_inv_slice is 15.9936 um2, but its LEF gives 18.8160 um2}

test area-no-figures {a run with no figures fails} -body {
    cd $project
    results::area [file join $cases results_fail] lef
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*report.json has no figures}

# Give the drivers' table beside clkbuf_16
proc driver_row {lines cell} {
    set row [lsearch -exact $lines "   * - $cell"]
    lmap line [lrange $lines $row+1 $row+10] {string range $line 7 end}
}

# Lay out a run folder from a case report and the column bench's tt output
proc driver_run {report} {
    set run [makeDirectory results_driver_run]
    file copy -force [file join $::cases $report report.json] $run
    file mkdir [file join $run spec column tt]
    file copy -force [file join $::cases cincheck_command.out] [file join $run spec column tt command.log]
    return $run
}

proc driver_lines {{extracted results_extracted} {report results_pass}} {
    set run [driver_run $report]
    catch {results::drivers $run lib [file join $::cases $extracted]} result options
    removeDirectory results_driver_run
    return -options $options $result
}

test drivers-rows {every driver of sizes.tcl and clkbuf_16 get a row, in the order of sizes.tcl} -body {
    cd $project
    set rows [lsearch -all -inline [driver_lines] "   \\* - *"]
    lmap line [lrange $rows 1 end] {string range $line 7 end}
} -cleanup {
    cd $here
} -result {spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large sky130_fd_sc_hd__clkbuf_16}

test drivers-chain4 {chain4's row holds its sizes, its area on both terms and its Liberty capacitance in fF} -body {
    cd $project
    set sized [dict get [sizing::read layout/sizes.tcl] spine_chain4]
    set tree [reader::read lib/spine_tt.lib]
    lassign [lef::size lef/spine_chain4.lef spine_chain4] width height
    set report [json::json2dict [bench::slurp [file join $cases results_pass report.json]]]
    set want [list 4 non-inverting [format %.3f [dict get $sized h]] \
        [join [lmap value [dict get $sized real] {format %.2f $value}] {, }] [join [dict get $sized pairs] {, }] \
        [format %.3f [dict get $report figures spine_chain4.area_um2]] [format %.3f [expr {$width * 3 * 2.72}]]]
    foreach attribute {rise_capacitance fall_capacitance capacitance} {
        lappend want [format %.3f [expr {1e3 * [reader::attribute $tree spine_chain4 A $attribute]}]]
    }
    expr {[driver_row [driver_lines] spine_chain4] eq $want ? "same" : [list [driver_row [driver_lines] spine_chain4] $want]}
} -cleanup {
    cd $here
} -result same

test drivers-polarity {an odd stage count inverts and an even one does not} -body {
    cd $project
    set lines [driver_lines]
    lmap cell {spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large} {lindex [driver_row $lines $cell] 1}
} -cleanup {
    cd $here
} -result {inverting non-inverting inverting non-inverting inverting}

test drivers-kit {clkbuf_16's row holds the column bench's rising, falling and larger input capacitance} -body {
    cd $project
    lrange [driver_row [driver_lines] sky130_fd_sc_hd__clkbuf_16] 5 end
} -cleanup {
    cd $here
} -result {29.440 25.024 8.1602 8.1677 8.1677}

test drivers-hand {the hand check gives the stand-in netlist's gate and wiring capacitance} -body {
    cd $project
    lindex [driver_lines] end
} -cleanup {
    cd $here
} -match glob -result {*netlist 7.83 fF of gate capacitance and 1.40 fF of wiring, 9.23 fF in all*}

test drivers-hand-double {a netlist with twice the input devices fails the hand check} -body {
    cd $project
    driver_lines results_extracted_double
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*outside*}

test drivers-missing-area {a run without a driver's area fails} -body {
    cd $project
    driver_lines results_extracted results_area_short
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*gives no spine_inv1.area_um2}

test drivers-missing-kit {a run without the column bench's output fails} -body {
    cd $project
    results::drivers [file join $cases results_pass] lib [file join $cases results_extracted]
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*no output of bench column at tt}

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
