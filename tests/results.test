# Results page tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
source [file join $project study results.tcl]

# Hold the laid-out runs to a configuration that chooses spine_chain4
set results::config [file join $cases top_chain4.toml]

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
} -result {cell spine_inv_unit spine_inv_slice spine_nand2_unit spine_nor2_unit spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large spine_skew4 spine_column64 sky130_fd_sc_hd__clkbuf_16}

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

test drivers-rows {every driver of sizes.tcl, spine_skew4 and clkbuf_16 get a row, in the order of sizes.tcl} -body {
    cd $project
    set rows [lsearch -all -inline [driver_lines] "   \\* - *"]
    lmap line [lrange $rows 1 end] {string range $line 7 end}
} -cleanup {
    cd $here
} -result {spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large spine_skew4 sky130_fd_sc_hd__clkbuf_16}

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

test drivers-skew4 {spine_skew4's row holds its stage effort, its fingers as n/p, its area on both terms and its Liberty capacitance} -body {
    cd $project
    set sized [dict get [sizing::read_skewed layout/sizes.tcl] spine_skew4]
    set tree [reader::read lib/spine_tt.lib]
    lassign [lef::size lef/spine_skew4.lef spine_skew4] width height
    set report [json::json2dict [bench::slurp [file join $cases results_pass report.json]]]
    set want [list 4 non-inverting [format %.3f [dict get $sized f]] \
        [join [lmap n [dict get $sized real_nfet] p [dict get $sized real_pfet] {format %.2f/%.2f $n $p}] {, }] \
        [join [lmap n [dict get $sized nfet] p [dict get $sized pfet] {string cat $n / $p}] {, }] \
        [format %.3f [dict get $report figures spine_skew4.area_um2]] [format %.3f [expr {$width * 3 * 2.72}]]]
    foreach attribute {rise_capacitance fall_capacitance capacitance} {
        lappend want [format %.3f [expr {1e3 * [reader::attribute $tree spine_skew4 A $attribute]}]]
    }
    set got [driver_row [driver_lines] spine_skew4]
    expr {$got eq $want ? "same" : [list $got $want]}
} -cleanup {
    cd $here
} -result same

test drivers-skew4-fingers {spine_skew4's committed fingers read as n/p for each stage} -body {
    cd $project
    set sized [dict get [sizing::read_skewed layout/sizes.tcl] spine_skew4]
    expr {[lindex [driver_row [driver_lines] spine_skew4] 4]
        eq [join [lmap n [dict get $sized nfet] p [dict get $sized pfet] {format %d/%d $n $p}] {, }]}
} -cleanup {
    cd $here
} -result 1

test drivers-budget {the drivers held to clkbuf_16's input are named, spine_skew4 among them} -body {
    cd $project
    lsearch -inline -glob [driver_lines] "clkbuf_16's input capacitance is that of the column bench*"
} -cleanup {
    cd $here
} -match glob -result {*make check fails when any edge of spine_inv1, spine_chain2, spine_chain3, spine_chain4 and spine_skew4 exceeds it.}

test drivers-polarity {an odd stage count inverts and an even one does not} -body {
    cd $project
    set lines [driver_lines]
    lmap cell {spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large spine_skew4} {lindex [driver_row $lines $cell] 1}
} -cleanup {
    cd $here
} -result {inverting non-inverting inverting non-inverting inverting non-inverting}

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

# Lay out spine and rivals runs for the drivers on the column
source [file join $cases results_layout.tcl]
set column [file join $cases results_column]

# Give one cell's cells in one corner's table, the cell name left out
proc column_row {lines corner cell} {
    set table [lsearch -exact $lines ".. list-table:: Drivers on the column at $corner"]
    if {$table < 0} {
        error "no table at $corner"
    }
    set row [lsearch -exact -start $table $lines "   * - $cell"]
    lmap line [lrange $lines $row+1 $row+15] {string range $line 7 end}
}

# Write the section from a run laid out with changes and edits
proc column_lines {{changes {}} {edits {}}} {
    set run [layout::run results_column_run $changes $edits]
    catch {results::column $run $::column} result options
    removeDirectory results_column_run
    return -options $options $result
}

# Write the section with spine_skew4 as the chosen driver, which the spine bench runs
proc column_lines_top {{changes {}} {edits {}}} {
    set saved $results::config
    set results::config [file join $::cases results_top_skew4.toml]
    set run [layout::run results_column_run $changes $edits {} skew4]
    catch {results::column $run $::column} result options
    set results::config $saved
    removeDirectory results_column_run
    return -options $options $result
}

puts "results: laying out a spine and rivals run and writing its section"
cd $project
set base [column_lines]
cd $here

test column-rows {every driver of sizes.tcl, spine_skew4, clkbuf_16 and buf_16 get a row, under 16 columns} -body {
    cd $project
    set lines $::base
    set table [lsearch -exact $lines ".. list-table:: Drivers on the column at tt"]
    set end [lsearch -exact -start $table+4 $lines ""]
    set rows [lsearch -all -inline [lrange $lines $table $end] "   \\* - *"]
    list [lmap line $rows {string range $line 7 end}] \
        [llength [lsearch -all -inline [lrange $lines $table [lsearch -exact -start $table $lines "   * - spine_inv1"]] "     - *"]]
} -cleanup {
    cd $here
} -result {{cell spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large spine_skew4 sky130_fd_sc_hd__clkbuf_16 sky130_fd_sc_hd__buf_16} 15}

# chain4 at tt, from the spine bench's figures laid out above:
#   C_in is the larger of 8.0 and 7.9 fF, and the area 25.24 um x 3 slices x 2.72 um
#   from upstream input: 170 ps rising, 160 ps falling, so the rising edge
#   skew: -2 ps of its own against 20 ps of its tile, so 20 ps
#   ratio: 134 / 400 = 0.335 rising, 136 / 320 = 0.425 falling, so 0.425 (fall)
#   with resistance: 134 / 480 = 0.279 rising, 136 / 380 = 0.358 falling, so 0.358 (fall)
#   path method, pairs 3 9 26 73 with tau 10 ps, p_inv 0.5, c_unit 2.5 fF,
#   load 547.5 fF and 0.75 fF on row63_out:
#     efforts 9/3 = 3, 26/9 = 2.8889, 73/26 = 2.8077, 547.5 / (73 x 2.5) = 3
#     receiver 0.75 / (3 x 2.5) = 0.1
#     4 x 0.5 + 11.6966 + 0.1 + 0.5 = 14.2966 tau, so 142.97 ps
#   duty: |134 - 136| / 135 = 1.48 %
#   error: the ramp's mean is (128 + 132) / 2 = 130 ps, and 142.97 / 130 - 1 = +9.97 %
test column-chain4 {chain4's row holds its figures, the ratio and the error as worked out above} -body {
    cd $project
    lassign [lef::size lef/spine_chain4.lef spine_chain4] width
    set want [list 4 non-inverting 8.00 [format %.3f [expr {$width * 3 * 2.72}]] 134.0 136.0 "170.0 (rise)" \
        20.0 100.0 1.600 "0.425 (fall)" "0.358 (fall)" 1.5 143.0 +10.0]
    set got [column_row $::base tt spine_chain4]
    expr {$got eq $want ? "same" : [list $got $want]}
} -cleanup {
    cd $here
} -result same

# chain3 at tt against the rivals bench's clkbuf_16:
#   ratio: 300 / 400 = 0.75 rising, 330 / 320 = 1.03125 falling, so 1.031 (fall)
#   with resistance: 300 / 480 = 0.625 rising, 330 / 380 = 0.868 falling, so 0.868 (fall)
#   path method, pairs 3 13 52: efforts 13/3 = 4.3333, 52/13 = 4, 547.5 / (52 x 2.5) = 4.2115
#     3 x 0.5 + 12.5449 + 0.1 + 0.5 = 14.6449 tau, so 146.45 ps
#   error: the ramp's mean is (296 + 326) / 2 = 311 ps, and 146.45 / 311 - 1 = -52.91 %
test column-rival-ratio {a rival's ratio and error are worked against the clkbuf_16 of its own bench} -body {
    cd $project
    lmap index {10 11 13 14} {lindex [column_row $::base tt spine_chain3] $index}
} -cleanup {
    cd $here
} -result {{1.031 (fall)} {0.868 (fall)} 146.4 -52.9}

# buf_16 with resistance against clkbuf_16 with resistance: 420 / 480 = 0.875
# rising and 300 / 380 = 0.789 falling, where signoff's netlists give
# 360 / 400 = 0.9 and 250 / 320 = 0.781
test column-kit-rc {a kit cell is judged on its own netlist with resistance} -body {
    cd $project
    lmap index {10 11} {lindex [column_row $::base tt sky130_fd_sc_hd__buf_16] $index}
} -cleanup {
    cd $here
} -result {{0.900 (rise)} {0.875 (rise)}}

# chain2 against clkbuf_16 with resistance is 480 / 480 rising and 320 / 380 falling
test column-judged-rc-differs {a printed kit_ratio_rc that its sessions do not give fails} -body {
    cd $project
    column_lines {} {rivals tt chain2_kit_ratio_rc 0.5000}
} -cleanup {
    cd $here
} -returnCodes error -result {rivals.chain2_kit_ratio_rc at tt is 0.5000, but the session figures give 1.0000}

test column-kit {clkbuf_16's ratio is 1 and it has no prediction} -body {
    cd $project
    column_row $::base tt sky130_fd_sc_hd__clkbuf_16
} -cleanup {
    cd $here
} -result {2 non-inverting 8.20 25.024 400.0 320.0 {440.0 (rise)} -5.0 300.0 1.000 {1.000 (rise)} {1.000 (rise)} 22.2 {} {}}

test column-polarity {the polarity follows S_inverting, not the stage count} -body {
    cd $project
    set lines [column_lines {} {spine tt chain4_inverting 1}]
    lmap cell {spine_inv1 spine_chain2 spine_chain3 spine_chain4 sky130_fd_sc_hd__buf_16} {
        lindex [column_row $lines tt $cell] 1
    }
} -cleanup {
    cd $here
} -result {inverting non-inverting inverting inverting non-inverting}

# chain4's tree63 is 170 ps rising against 160 ps falling, chain2's ratio
# 480 / 400 = 1.2 rising against 320 / 320 = 1.0 falling
test column-worse-rise {the rising edge is shown where it is the worse} -body {
    cd $project
    set lines $::base
    list [lindex [column_row $lines tt spine_chain4] 6] [lindex [column_row $lines tt spine_chain2] 10]
} -cleanup {
    cd $here
} -result {{170.0 (rise)} {1.200 (rise)}}

# chain4's tree63 made 180 ps falling against 170 ps rising, and its ratio
# 136 / 320 = 0.425 falling against 134 / 400 = 0.335 rising
test column-worse-fall {the falling edge is shown where it is the worse} -body {
    cd $project
    set lines [column_lines {tt chain4 tree_fall 180}]
    lmap index {6 10} {lindex [column_row $lines tt spine_chain4] $index}
} -cleanup {
    cd $here
} -result {{180.0 (fall)} {0.425 (fall)}}

test column-missing {a missing figure fails} -body {
    cd $project
    column_lines {} {rivals tt chain2_cin_fall_fF {}}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*has no figure chain2_cin_fall_fF}

test column-garbled {a garbled value fails} -body {
    cd $project
    column_lines {} {spine tt chain4_upstream_rise_row63_ps 13x.4}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {chain4_upstream_rise_row63_ps in * is '13x.4', which is not a finite number}

test column-inverting-garbled {an S_inverting other than 0 or 1 fails} -body {
    cd $project
    column_lines {} {rivals tt chain3_inverting 2}
} -cleanup {
    cd $here
} -returnCodes error -result {rivals.chain3_inverting at tt is '2', not 0 or 1}

test column-judged-differs {a judged figure that its sessions do not give fails} -body {
    cd $project
    column_lines {} {rivals ss chain3_kit_ratio 0.9000}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {rivals.chain3_kit_ratio at ss is 0.9000, but the session figures give 1.031*}

# With p_inv 0.5 and tau 10 ps, N = 3 gives 3 (4 + 0.5) = 13.5 tau and N = 4
# gives 4 (2.8284 + 0.5) = 13.314 tau. The chains' ramp means are 311 and 130 ps.
test column-example {the H = 64 example stands beside the measured chain3 and chain4} -body {
    cd $project
    set lines $::base
    set row [lsearch -exact [lrange $lines [lsearch -glob $lines "*H = 64 example against*"] end] "   * - tt"]
    set start [expr {[lsearch -glob $lines "*H = 64 example against*"] + $row}]
    lmap line [lrange $lines $start+1 $start+4] {string range $line 7 end}
} -cleanup {
    cd $here
} -result {135.0 311.0 133.1 130.0}

# chain4 is 136 against clkbuf_16's 380 ps with resistance on the falling
# edge, 244 ps earlier, at 205.958 / 25.024 = 8.2 times the area and 1.6 /
# 1.0 times the charge
test column-answer {the answer names the winner, its gap and cost, and both bars at every corner} -body {
    cd $project
    set text [lindex $::base end]
    list [string match "*spine_chain4 has the lowest ratio to clkbuf_16 with resistance at every corner, so 4 balanced stages win*" $text] \
        [string match "*244.0 ps earlier than clkbuf_16 with resistance (136.0 against 380.0 ps, a ratio of 0.358)*" $text] \
        [string match "*8.2 times clkbuf_16's area*1.60 times its charge per cycle*" $text] \
        [string match "*against_kit_rc holds spine.kit_ratio_rc at most 0.85 at tt, ss and ff*so it meets the bar at every corner.*" $text] \
        [string match "*give 0.425 at tt, 0.425 at ss and 0.425 at ff, held at most 0.85 by the binding row against_kit.*" $text]
} -cleanup {
    cd $here
} -result {1 1 1 1 1}

# At ss chain4's falling arrival of 340 ps gives 340 / 380 = 0.8947 against
# clkbuf_16 with resistance, above 0.85
test column-answer-missed {a corner above the bar is named} -body {
    cd $project
    set text [lindex [column_lines {ss chain4 up_fall 340}] end]
    string match "*0.358 at tt, 0.895 at ss and 0.358 at ff, so it meets the bar at tt and ff and misses it at ss.*" $text
} -cleanup {
    cd $here
} -result 1

# inv_large's ratio with resistance is max(230 / 480, 200 / 380) = 0.526
# against chain4's 0.358, so it is named only when made faster: 120 / 480 =
# 0.25 and 120 / 380 = 0.316 give 0.316, with an input of 65.0 / 8.2 = 7.9
# times clkbuf_16's.
test column-answer-outside {a faster driver outside the input budget is named with its input} -body {
    cd $project
    list [string match "*spine_inv_large*" [lindex $::base end]] \
        [string match "*spine_inv_large has a lower ratio still (0.316 at tt), but its input of 65.0 fF is 7.9 times*" \
            [lindex [column_lines {tt inv_large up_rise 120 tt inv_large up_fall 120}] end]]
} -cleanup {
    cd $here
} -result {0 1}

# chain3 at 100 ps on both edges gives max(100 / 480, 100 / 380) = 0.263 at
# tt, under chain4's 0.358, but chain3 inverts and clkbuf_16 does not
test column-answer-polarity {an inverting winner is named as such, beside the best of clkbuf_16's polarity} -body {
    cd $project
    set text [lindex [column_lines {tt chain3 up_rise 100 tt chain3 up_fall 100}] end]
    list [string match "*spine_chain3 inverts and clkbuf_16 does not, so it can take clkbuf_16's place only*" $text] \
        [string match "*Of the drivers of clkbuf_16's polarity, spine_chain4 has the lowest ratio at tt (0.358).*" $text] \
        [string match "*inverts and clkbuf_16 does not*" [lindex $::base end]]
} -cleanup {
    cd $here
} -result {1 1 0}

# Every laid-out tile's skew is larger than its driver's own, until chain2's
# own skew at ss is made -40 ps against its tile's 12 ps
test column-skew-tiles {the page says whether each driver's skew is its tile's} -body {
    cd $project
    list [llength [lsearch -all -glob $::base "*In this run the skew of every driver that has a tile is its tile's.*"]] \
        [llength [lsearch -all -glob [column_lines {ss chain2 skew -40}] \
            "*The skew of a driver that has a tile is its tile's, except for spine_chain2 at ss.*"]]
} -cleanup {
    cd $here
} -result {1 1}

test column-area-report {a run whose area figure disagrees with the LEF fails} -body {
    cd $project
    set run [layout::run results_column_run]
    set channel [open [file join $run report.json] w]
    puts $channel {{"version": "1.6c", "name": "spine", "verdict": "OPEN", "figures": {"spine_chain4.area_um2": 205.958}}}
    close $channel
    results::column $run $column
} -cleanup {
    cd $here
    removeDirectory results_column_run
} -returnCodes error -match glob -result {signoff's area of spine_chain4 is 205.958 um2, but its LEF gives * um2}

test column-bar {the binding row of spine.kit_ratio is read from the limits, not its stretch goal} -body {
    cd $project
    results::bar signoff/spine.limits.toml spine.kit_ratio
} -cleanup {
    cd $here
} -result {name against_kit max 0.85 corners {tt ss ff}}

test column-bar-rc {the binding row of spine.kit_ratio_rc is read apart from its stretch goal} -body {
    cd $project
    results::bar signoff/spine.limits.toml spine.kit_ratio_rc
} -cleanup {
    cd $here
} -result {name against_kit_rc max 0.85 corners {tt ss ff}}

test column-top {the chosen driver is read from the sign-off configuration} -body {
    cd $project
    list [results::top signoff/spine.toml] [results::bench_of sky130_fd_sc_hd__buf_16 spine_chain4] \
        [results::bench_of spine_tile_chain4 spine_chain4]
} -cleanup {
    cd $here
} -result {spine_skew4 rivals spine}

# spine_skew4 at tt, from the rivals bench's figures laid out above:
#   C_in is the larger of 7.9 and 7.8 fF, and the area 27.00 um x 3 slices x 2.72 um
#   from upstream input: 215 ps rising against 175 ps falling
#   skew: -3 ps of its own against 18 ps of its tile, so 18 ps
#   ratio: 180 / 400 = 0.45 rising, 140 / 320 = 0.4375 falling, so 0.450 (rise)
#   with resistance: 180 / 480 = 0.375 rising, 140 / 380 = 0.368 falling, so 0.375 (rise)
#   duty: |180 - 140| / 160 = 25 %
#   path method, nfet 3 10 21 84 and pfet 3 7 25 50 with c_unit 2.5 fF:
#     stage inputs 7.5, 20, 59.167 and 153.333 fF, the last driving 547.5 fF
#     spine rising: stages 1 to 4 make fall, rise, fall, rise, at
#       10 x 1 x 2.6667 + 5, 12 x 1.1429 x 2.9583 + 6, 10 x 1.1270 x 2.5915 + 5
#       and 12 x 1.2267 x 3.5707 + 6 = 31.667 + 46.571 + 34.206 + 58.560 ps,
#       and the receiver falls in 10 x 0.1 + 5 ps, so 177.00 ps
#     spine falling: 12 x 2.6667 + 6, 10 x 0.8 x 2.9583 + 5, 12 x 0.9467 x 2.5915 + 6
#       and 10 x 0.7302 x 3.5707 + 5 = 38 + 28.667 + 35.44 + 31.071 ps,
#       and the receiver rises in 12 x 0.1 + 6 ps, so 140.38 ps
#   error: 177.00 / 170 - 1 = +4.12 % and 140.38 / 136 - 1 = +3.22 %
test column-skew4 {spine_skew4's row holds its figures and an edge-by-edge prediction as worked out above} -body {
    cd $project
    lassign [lef::size lef/spine_skew4.lef spine_skew4] width
    set want [list 4 non-inverting 7.90 [format %.3f [expr {$width * 3 * 2.72}]] 180.0 140.0 "215.0 (rise)" \
        18.0 95.0 1.700 "0.450 (rise)" "0.375 (rise)" 25.0 "177.0 / 140.4" "+4.1 / +3.2"]
    set got [column_row $::base tt spine_skew4]
    expr {$got eq $want ? "same" : [list $got $want]}
} -cleanup {
    cd $here
} -result same

# A slower falling ramp edge of 150 ps gives 140.38 / 150 - 1 = -6.41 % on
# that edge alone, and the rising edge keeps +4.1 %
test column-skew4-edges {each edge's error is taken against the ramp arrival of that edge} -body {
    cd $project
    lindex [column_row [column_lines {ss skew4 ramp_fall 150}] ss spine_skew4] end
} -cleanup {
    cd $here
} -result {+4.1 / -6.4}

test column-skew4-legend {the legend says that spine_skew4 is predicted on each edge} -body {
    set legend [lrange $::base [lsearch -exact $::base "   * - path method"] end]
    list [string match "*For spine_skew4 it is pathmethod::skew_predict*written rising / falling" [lindex $legend 1]] \
        [string match "*For spine_skew4 each edge's prediction over S_ramp_E_row63_ps of the same edge*" [lindex $legend 3]]
} -result {1 1}

# Every driver's duty: chain2 |480 - 320| / 400 = 40 %, chain3 |300 - 330| / 315 =
# 9.5 %, inv1 |1200 - 900| / 1050 = 28.6 %, inv_large 30 / 215 = 14.0 %, and
# buf_16 110 / 305 = 36.1 %
test column-duty {every row gives the duty of its upstream arrivals at row 63} -body {
    cd $project
    lmap cell {spine_inv1 spine_chain2 spine_chain3 spine_inv_large sky130_fd_sc_hd__buf_16} {
        lindex [column_row $::base tt $cell] 12
    }
} -cleanup {
    cd $here
} -result {28.6 40.0 9.5 14.0 36.1}

test column-duty-differs {a printed duty that the session figures do not give fails} -body {
    cd $project
    column_lines {} {rivals tt skew4_duty_pct 12.000}
} -cleanup {
    cd $here
} -returnCodes error -result {rivals.skew4_duty_pct at tt is 12.000, but the session figures give 25.0000}

test column-duty-differs-top {a printed duty of the chosen driver that its sessions do not give fails} -body {
    cd $project
    column_lines {} {spine ff duty_pct 1.400}
} -cleanup {
    cd $here
} -returnCodes error -result {spine.duty_pct at ff is 1.400, but the session figures give 1.4815}

test column-duty-missing {a run without a driver's printed duty fails} -body {
    cd $project
    column_lines {} {rivals ss chain3_duty_pct {}}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*has no figure chain3_duty_pct}

test column-skew4-missing {a run without one of spine_skew4's figures fails} -body {
    cd $project
    column_lines {} {rivals ff skew4_ramp_fall_row63_ps {}}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*has no figure skew4_ramp_fall_row63_ps}

test column-skew4-no-line {a run without the slice's falling line fails spine_skew4's prediction} -body {
    cd $project
    set run [layout::run results_column_run {} {fanout ss slice_intercept_fall_ps {}}]
    results::column $run $column
} -cleanup {
    cd $here
    removeDirectory results_column_run
} -returnCodes error -match glob -result {*has no figure slice_intercept_fall_ps}

# skew4 at 150 and 118 ps gives max(150 / 480, 118 / 380) = 0.3125 with
# resistance at every corner, under chain4's 0.358
test column-answer-skew4 {spine_skew4 counts among the drivers within clkbuf_16's input budget} -body {
    cd $project
    set changes {}
    foreach corner {tt ss ff} {
        lappend changes $corner skew4 up_rise 150 $corner skew4 up_fall 118
    }
    set text [lindex [column_lines $changes] end]
    list [string match "*spine_skew4 has the lowest ratio to clkbuf_16 with resistance at every corner, so a chain of 4 stages skewed toward the spine's falling edge wins on this column.*" $text] \
        [string match "*At tt its worse edge is the spine's rising edge, where it reaches row 63 330.0 ps earlier than clkbuf_16 with resistance (150.0 against 480.0 ps, a ratio of 0.312)*" $text] \
        [string match "*spine_skew4 has a lower ratio still*" $text] \
        [string match "*spine_skew4*outside the budget*" [lindex $::base end]]
} -cleanup {
    cd $here
} -result {1 1 0 0}

puts "results: laying out a run whose chosen driver is spine_skew4"
cd $project
set top_base [column_lines_top]
cd $here

# spine_skew4 is read from the spine bench and chain4 from the rivals bench,
# with the same figures as above
test column-top-skew4 {with spine_skew4 chosen, both rows are read from their own benches} -body {
    cd $project
    list [lrange [column_row $::top_base tt spine_skew4] 10 end] [lrange [column_row $::top_base tt spine_chain4] 10 end] \
        [string match "*The spine bench runs spine_skew4, its tile and sky130_fd_sc_hd__clkbuf_16*" \
            [lsearch -inline -glob $::top_base "The spine and rivals benches*"]]
} -cleanup {
    cd $here
} -result {{{0.450 (rise)} {0.375 (rise)} 25.0 {177.0 / 140.4} {+4.1 / +3.2}} {{0.425 (fall)} {0.358 (fall)} 1.5 143.0 +10.0} 1}

test column-top-skew4-bar {the binding bar is read for spine_skew4 when it is chosen} -body {
    cd $project
    set text [lindex $::top_base end]
    list [string match "*The chosen driver spine_skew4 has a ratio of 0.375 at tt, 0.375 at ss and 0.375 at ff, so it meets the bar at every corner.*" $text] \
        [string match "*give 0.450 at tt, 0.450 at ss and 0.450 at ff, held at most 0.85 by the binding row against_kit.*" $text] \
        [string match "*spine_chain4 has the lowest ratio*" $text]
} -cleanup {
    cd $here
} -result {1 1 1}

# At ss skew4's rising arrival of 420 ps gives 420 / 480 = 0.875 with resistance
test column-top-skew4-missed {a corner where the chosen spine_skew4 misses the bar is named} -body {
    cd $project
    string match "*0.375 at tt, 0.875 at ss and 0.375 at ff, so it meets the bar at tt and ff and misses it at ss.*" \
        [lindex [column_lines_top {ss skew4 up_rise 420}] end]
} -cleanup {
    cd $here
} -result 1

test column-top-skew4-judged {the chosen spine_skew4's printed figures are held to its sessions in the spine bench} -body {
    cd $project
    column_lines_top {} {spine tt duty_pct 20.000}
} -cleanup {
    cd $here
} -returnCodes error -result {spine.duty_pct at tt is 20.000, but the session figures give 25.0000}

test column-top-skew4-chain4 {chain4's figures are read from the rivals bench when spine_skew4 is chosen} -body {
    cd $project
    column_lines_top {} {rivals tt chain4_kit_ratio {}}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*rivals*has no figure chain4_kit_ratio}

# Write the cost of the skew from a run laid out with changes and edits
proc cost_lines {{changes {}} {edits {}} {sizes layout/sizes.tcl} {top chain4}} {
    set saved $results::config
    if {$top eq "skew4"} {
        set results::config [file join $::cases results_top_skew4.toml]
    }
    set run [layout::run results_cost_run $changes $edits {} $top]
    set status [catch {
        set context [results::context $run $::column $sizes]
        set all {}
        foreach corner $results::corners {
            dict set all $corner [results::rows $context $corner]
        }
        results::skew_cost $run $::column [dict create context $context all $all]
    } result options]
    set results::config $saved
    removeDirectory results_cost_run
    return -options $options $result
}

# Give the cells of one row of the cost table, the corner and cell left out
proc cost_row {lines corner cell} {
    set table [lsearch -glob $lines ".. list-table:: spine_skew4 against *"]
    for {set index $table} {$index < [llength $lines]} {incr index} {
        if {[lindex $lines $index] eq "   * - $corner" && [lindex $lines $index+1] eq "     - $cell"} {
            return [lmap line [lrange $lines $index+2 $index+6] {string range $line 7 end}]
        }
    }
    error "no row of $cell at $corner"
}

puts "results: writing the cost of the skew"
cd $project
set cost_base [cost_lines {tt clkbuf_16_rc charge 1.25}]
cd $here

# clkbuf_16 with resistance: |480 - 380| / 430 = 23.3 % and its own charge of
# 1.25 pC, where its session on signoff's netlist gives 1.0 pC
test cost-rows {the table sets spine_skew4 beside chain4 and clkbuf_16 with resistance} -body {
    cd $project
    lassign [lef::size lef/spine_skew4.lef spine_skew4] width
    lassign [lef::size lef/spine_chain4.lef spine_chain4] balanced
    set got [list [cost_row $::cost_base tt spine_skew4] [cost_row $::cost_base tt spine_chain4] \
        [cost_row $::cost_base tt "sky130_fd_sc_hd__clkbuf_16 with resistance"]]
    set want [list [list 25.0 [format %.3f [expr {$width * 3 * 2.72}]] 1.700 "0.450 (rise)" "0.375 (rise)"] \
        [list 1.5 [format %.3f [expr {$balanced * 3 * 2.72}]] 1.600 "0.425 (fall)" "0.358 (fall)"] \
        {23.3 25.024 1.250 {} {}}]
    expr {$got eq $want ? "same" : [list $got $want]}
} -cleanup {
    cd $here
} -result same

test cost-corners {the table has the three cells at every corner} -body {
    set table [lsearch -glob $::cost_base ".. list-table:: spine_skew4 against *"]
    set end [lsearch -exact -start $table+4 $::cost_base ""]
    lmap corner {tt ss ff} {llength [lsearch -all -exact [lrange $::cost_base $table $end] "   * - $corner"]}
} -result {3 3 3}

# 27.00 / 25.24 = 1.07 times chain4's area and 1.7 / 1.6 = 1.06 times its charge
test cost-summary {the section sums up spine_skew4 against chain4 at tt} -body {
    string match "At tt spine_skew4 gives you a ratio to clkbuf_16 with resistance of 0.375 against 0.358 for spine_chain4, and a ratio to signoff's netlist of 0.450 against 0.425. For that it has a duty of 25.0 % against 1.5 % (23.3 % for clkbuf_16 with resistance), 1.07 times the area of spine_chain4 and 1.06 times its charge per cycle." \
        [lsearch -inline -glob $::cost_base "At tt *"]
} -result 1

test cost-run {the section names the run and the session of clkbuf_16's charge} -body {
    list [llength [lsearch -all -glob $::cost_base "*The figures were made by `signoff run signoff/spine.toml` (signoff 1.6c, verdict OPEN) on commit *"]] \
        [lsearch -inline -glob $::cost_base "clkbuf_16's charge is *"]
} -result {1 {clkbuf_16's charge is that of its session with resistance in the spine bench (clkbuf_16_rc_charge_pC).}}

test cost-charge-fallback {without a charge of clkbuf_16 with resistance the section says which session it used} -body {
    cd $project
    set lines [cost_lines {} {spine ss clkbuf_16_rc_charge_pC {}}]
    list [lindex [cost_row $lines ss "sky130_fd_sc_hd__clkbuf_16 with resistance"] 2] \
        [lsearch -inline -glob $lines "The spine bench printed no charge *"]
} -cleanup {
    cd $here
} -result {1.000 {The spine bench printed no charge for clkbuf_16 with resistance (ss), so its charge there is that of its session on signoff's netlist (clkbuf_16_charge_pC).}}

test cost-sizing {the committed factors and finger counts are given from sizes.tcl} -body {
    set table [lsearch -exact $::cost_base ".. list-table:: spine_skew4 in layout/sizes.tcl"]
    set skewed [dict get [sizing::read_skewed [file join $project layout sizes.tcl]] spine_skew4]
    set want {}
    foreach factor [dict get $skewed factors] real_n [dict get $skewed real_nfet] n [dict get $skewed nfet] \
            real_p [dict get $skewed real_pfet] p [dict get $skewed pfet] {
        lappend want [list $factor [format %.2f $real_n] $n [format %.2f $real_p] $p]
    }
    set got {}
    for {set stage 1} {$stage <= 4} {incr stage} {
        set row [lsearch -exact -start $table $::cost_base "   * - $stage"]
        lappend got [lmap line [lrange $::cost_base $row+1 $row+5] {string range $line 7 end}]
    }
    expr {$got eq $want ? "same" : [list $got $want]}
} -result same

test cost-predicted {the sizing's prediction stands beside the run at tt} -body {
    set table [lsearch -exact $::cost_base ".. list-table:: spine_skew4 as sized against this run at tt"]
    set skewed [dict get [sizing::read_skewed [file join $project layout sizes.tcl]] spine_skew4]
    set got [lmap line [lrange $::cost_base $table+6 end] {string range $line 7 end}]
    set want [list "arrival, spine rising (ps)" [format %.1f [dict get $skewed rise_ps]] 180.0 \
        "arrival, spine falling (ps)" [format %.1f [dict get $skewed fall_ps]] 140.0 \
        "clkbuf_16 with resistance, spine rising (ps)" [format %.1f [results::sizes_value [file join $project layout sizes.tcl] kit_rise_ps]] 480.0 \
        "clkbuf_16 with resistance, spine falling (ps)" [format %.1f [results::sizes_value [file join $project layout sizes.tcl] kit_fall_ps]] 380.0 \
        "larger ratio to clkbuf_16 with resistance" [format %.4f [dict get $skewed ratio]] 0.3750 \
        "duty (%)" [format %.1f [dict get $skewed duty_pct]] 25.0]
    expr {$got eq $want ? "same" : [list $got $want]}
} -result same

test cost-source {the section names the run that wrote the sizes, or says that the file names none} -body {
    cd $project
    list [string match "*which study/sizing.tcl wrote from the sign-off run on commit *" \
            [lsearch -inline -glob $::cost_base "The skew factors *"]] \
        [string match "*which study/sizing.tcl wrote from a run that * does not name.*" \
            [lsearch -inline -glob [cost_lines {} {} [file join $cases sizing_skewed.tcl]] "The skew factors *"]]
} -cleanup {
    cd $here
} -result {1 1}

test cost-top-skew4 {the section is written the same way when spine_skew4 is chosen} -body {
    cd $project
    set lines [cost_lines {} {} layout/sizes.tcl skew4]
    list [cost_row $lines tt spine_skew4] [lrange [cost_row $lines tt spine_chain4] 3 4]
} -cleanup {
    cd $here
} -result {{25.0 220.320 1.700 {0.450 (rise)} {0.375 (rise)}} {{0.425 (fall)} {0.358 (fall)}}}

test cost-missing-charge {a run without spine_skew4's charge fails} -body {
    cd $project
    cost_lines {} {rivals ss skew4_charge_pC {}}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*has no figure skew4_charge_pC}

test cost-garbled-kit-charge {a garbled charge of clkbuf_16 with resistance fails, rather than falling back} -body {
    cd $project
    cost_lines {} {spine tt clkbuf_16_rc_charge_pC 1.2x}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {clkbuf_16_rc_charge_pC in * is '1.2x', which is not a finite number}

test cost-no-skewed {a sizes file without a skewed driver fails the section} -body {
    cd $project
    cost_lines {} {} [file join $cases sizing_no_skewed.tcl]
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*sizing_no_skewed.tcl has no skewed driver, so the cost of the skew cannot be given}

test cost-no-duty {a skewed driver without its predicted duty fails the section} -body {
    cd $project
    cost_lines {} {} [file join $cases results_skewed_no_duty.tcl]
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*results_skewed_no_duty.tcl: skewed driver spine_skew4 has no duty_pct}

# clkbuf_16 three ways, from kitcheck's table of a real run and the laid-out column
test reference-rows {clkbuf_16 gets the table, signoff's netlist and the netlist with resistance at every corner} -body {
    cd $project
    set run [layout::run results_reference_run]
    set lines [results::reference $run [file join $cases results_kitcheck.tsv]]
    set row [lsearch -exact $lines "   * - tt"]
    set tt [lmap line [lrange $lines $row+1 $row+20] {string range $line 7 end}]
    list [llength [lsearch -all -exact $lines "   * - ss"]] [lrange $tt 0 5] [lrange $tt 7 12] [lrange $tt 14 19]
} -cleanup {
    cd $here
    removeDirectory results_reference_run
} -result {3 {{kit's Liberty table} {122.5 ps, 401.9 fF} 421.5 359.6 {} {}} {signoff's {122.5 ps, 401.9 fF} 321.4 308.9 400.0 320.0} {{with resistance} {122.5 ps, 401.9 fF} 387.1 341.6 480.0 380.0}}

# 1 - 0.8260 and 1 - 0.8460 at ss
test reference-ss-gap {the page gives the ss gap and the points outside their bands} -body {
    cd $project
    set run [layout::run results_reference_run]
    set lines [results::reference $run [file join $cases results_kitcheck.tsv]]
    list [string match "At ss the netlist with resistance is 17 % and 15 % faster*" [lsearch -inline -glob $lines "At ss*"]] \
        [string match "*sky130_fd_sc_hd__dlclkp_4's cell_rise at ff (1.273), each a row in signoff/pending." \
            [lindex $lines end]]
} -cleanup {
    cd $here
    removeDirectory results_reference_run
} -result {1 1}

test reference-missing {a missing kitcheck table fails} -body {
    results::reference [file join $cases results_pass] [file join $cases nowhere.tsv]
} -returnCodes error -match glob -result {no kitcheck table at *nowhere.tsv; run checks/kitcheck.tcl}

test reference-garbled {a kitcheck line with a field missing fails} -setup {
    set lines [split [string trim [bench::slurp [file join $cases results_kitcheck.tsv]]] \n]
    set path [makeFile [join [lreplace $lines 2 2 [join [lrange [split [lindex $lines 2] \t] 0 end-1] \t]] \n] \
        results_kitcheck_short.tsv]
} -body {
    results::reference [file join $cases results_pass] $path
} -cleanup {
    removeFile results_kitcheck_short.tsv
} -returnCodes error -match glob -result {*does not have 10 fields}

test reference-no-corner {a kitcheck table without clkbuf_16 at ff fails} -setup {
    set lines [lsearch -all -inline -not -regexp [split [string trim [bench::slurp [file join $cases results_kitcheck.tsv]]] \n] \
        {^sky130_fd_sc_hd__clkbuf_16\tff\t}]
    set path [makeFile [join $lines \n] results_kitcheck_no_ff.tsv]
} -body {
    results::reference [file join $cases results_pass] $path
} -cleanup {
    removeFile results_kitcheck_no_ff.tsv
} -returnCodes error -match glob -result {*has no cell_rise of sky130_fd_sc_hd__clkbuf_16 at ff}

# Parse the page's tables with docutils
proc check_rst {name lines} {
    set path [makeFile [join [list "Results" "=======" {*}$lines] \n] $name.rst]
    run_command python3 [file join $::project study rstcheck.py] $path
}

# Lay out the fanout case run, whose command logs are kept as .txt because
# the repository ignores *.log
proc fits_run {} {
    set folder [makeDirectory results_fits_run]
    foreach path [glob [file join $::cases fits_run spec * * *]] {
        set target [file join $folder spec {*}[lrange [file split $path] end-2 end]]
        if {[file tail $path] eq "command.txt"} {
            set target [file join [file dirname $target] command.log]
        }
        file mkdir [file dirname $target]
        file copy -force $path $target
    }
    return $folder
}

puts "results: parsing each section with study/rstcheck.py"

test rst-area {the area section parses without warnings} -body {
    cd $project
    check_rst results_area [results::area [file join $cases results_pass] lef]
} -cleanup {
    cd $here
} -match glob -result {0 {rstcheck: *results_area.rst parses without warnings}}

test rst-drivers {the drivers section parses without warnings} -body {
    cd $project
    check_rst results_drivers [driver_lines]
} -cleanup {
    cd $here
} -match glob -result {0 {rstcheck: *results_drivers.rst parses without warnings}}

test rst-templates {the templates section parses without warnings} -body {
    cd $project
    check_rst results_templates [results::templates lib [file join $cases results_pass]]
} -cleanup {
    cd $here
} -match glob -result {0 {rstcheck: *results_templates.rst parses without warnings}}

test rst-fits {the fanout fits section parses without warnings} -setup {
    set run [fits_run]
} -body {
    check_rst results_fits [results::fits $run]
} -cleanup {
    removeDirectory results_fits_run
} -match glob -result {0 {rstcheck: *results_fits.rst parses without warnings}}

test rst-column {the drivers on the column section parses without warnings} -body {
    check_rst results_column $::base
} -match glob -result {0 {rstcheck: *results_column.rst parses without warnings}}

test rst-column-top-skew4 {the drivers on the column section with spine_skew4 chosen parses without warnings} -body {
    check_rst results_column_top $::top_base
} -match glob -result {0 {rstcheck: *results_column_top.rst parses without warnings}}

test rst-skew-cost {the cost of the skew section parses without warnings} -body {
    check_rst results_skew_cost $::cost_base
} -match glob -result {0 {rstcheck: *results_skew_cost.rst parses without warnings}}

test rst-skew-cost-fallback {the cost of the skew section with its charge note parses without warnings} -body {
    cd $project
    check_rst results_skew_cost_fallback [cost_lines {} {spine tt clkbuf_16_rc_charge_pC {}}]
} -cleanup {
    cd $here
} -match glob -result {0 {rstcheck: *results_skew_cost_fallback.rst parses without warnings}}

test rst-reference {the clkbuf_16 three ways section parses without warnings} -body {
    cd $project
    set run [layout::run results_reference_run]
    check_rst results_reference [results::reference $run [file join $cases results_kitcheck.tsv]]
} -cleanup {
    cd $here
    removeDirectory results_reference_run
} -match glob -result {0 {rstcheck: *results_reference.rst parses without warnings}}

# Add the kit pair's two lookups
# At a 60 ps input and 7.5 fF, halfway along both axes, dlclkp_4 gives
# 130 ps and a 60 ps transition on the rising edge, and 230 ps and 30 ps on
# the falling edge. At 300 fF clkbuf_16 then gives 300 + 0.05/0.06 * 120 =
# 400 ps rising and 200 + 0.02/0.06 * 60 = 220 ps falling, so the pair takes
# 530 ps rising and 450 ps falling.
test kit-pair-hand {the kit pair's delay is dlclkp_4's into clkbuf_16's pin plus clkbuf_16's at that transition} -body {
    set pair [results::kit_pair [file join $cases results_kit_pair.lib] 0.06 0.3]
    lmap value [list [dict get $pair pin_pF] [dict get $pair rise gate] [dict get $pair rise slew] [dict get $pair rise total] \
        [dict get $pair fall gate] [dict get $pair fall slew] [dict get $pair fall total]] {format %.4f $value}
} -result {0.0075 0.1300 0.0600 0.5300 0.2300 0.0300 0.4500}

test kit-pair-edges {each edge takes its own transition into clkbuf_16, so the buffer's share differs by edge} -body {
    set pair [results::kit_pair [file join $cases results_kit_pair.lib] 0.06 0.3]
    lmap edge {rise fall} {format %.4f [dict get $pair $edge buffer]}
} -result {0.4000 0.2200}

test kit-pair-outside {a load past clkbuf_16's table fails} -body {
    results::kit_pair [file join $cases results_kit_pair.lib] 0.06 0.6
} -returnCodes error -match glob -result {the load 0.6 lies outside the table's range*}

test kit-pair-no-gate {a library without dlclkp_4 fails} -body {
    set text [bench::slurp [file join $cases results_kit_pair.lib]]
    results::kit_pair [makeFile [string map {dlclkp_4 dlclkp_2} $text] results_no_gate.lib] 0.06 0.3
} -cleanup {
    removeFile results_no_gate.lib
} -returnCodes error -match glob -result {*holds 0 cell groups of sky130_fd_sc_hd__dlclkp_4, not one}

cleanupTests
