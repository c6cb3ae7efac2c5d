# Fanout figures against the Liberty file and logical effort

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] checks fitcheck.tcl]

set liberty [file join $cases fitcheck_spine.lib]
set tree [reader::read $liberty]
puts "fitcheck tests: bands, edges, tables and the command line against [file tail $liberty]"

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

# Look up one delay of the case library, in ps
proc liberty_ps {case kind slew_ps load_fF} {
    lassign [dict get $fitcheck::cases $case] cell pin
    expr {[reader::lookup [reader::table $::tree $cell Y $pin $kind] [expr {$slew_ps / 1e3}] [expr {$load_fF / 1e3}]] * 1e3}
}

# Give bench figures that match the case library and the formulas
proc good_figures {} {
    dict create unit_cin_fF 3.2 slice_cin_fF 20 nand2_A_cin_fF 3.8 nand2_B_cin_fF 4.4 \
        nor2_A_cin_fF 4.4 nor2_B_cin_fF 4.8 unit_tau_ps 30.0 unit_p_inv 0.7 \
        slice_tau_ps 25.0 slice_p_inv 0.55 g_nand2 [expr {4.0 / 3}] p_nand2 1.4 \
        g_nor2 [expr {5.0 / 3}] p_nor2 1.4
}

# Give points whose delays are the case library's at their own transitions
# The pin falls in 70 ps and rises in 80 ps, so a lookup at the wrong edge shows.
proc good_rows {} {
    set figures [good_figures]
    set rows {}
    foreach case [dict keys $fitcheck::cases] {
        set pin_fF [dict get $figures ${case}_cin_fF]
        set each_fF [expr {$case eq "slice" ? 20.0 : 3.2}]
        foreach copies {1 2 3 4 6 8} {
            set load_fF [expr {$copies * $each_fF}]
            set rise [liberty_ps $case cell_rise 70 $load_fF]
            set fall [liberty_ps $case cell_fall 80 $load_fF]
            lappend rows [dict create case $case copies $copies h [expr {$load_fF / $pin_fF}] \
                pin_fF $pin_fF load_fF $load_fF rise_ps $rise fall_ps $fall \
                delay_ps [expr {($rise + $fall) / 2}] pin_rise_ps 80.0 pin_fall_ps 70.0]
        }
    }
    return $rows
}

# Set fields of one row
proc edit_row {rows case copies args} {
    lmap row $rows {
        if {[dict get $row case] eq $case && [dict get $row copies] == $copies} {
            set row [dict merge $row $args]
        }
        set row
    }
}

# Write a file
proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Lay out a fake run folder with a command log and a points table
proc fake_run {figures rows {columns ""}} {
    if {$columns eq ""} {
        set columns {case copies h pin_fF load_fF rise_ps fall_ps delay_ps pin_rise_ps pin_fall_ps}
    }
    set top [makeDirectory fitcheck_run]
    set folder [file join $top spec fanout tt]
    set log {}
    dict for {name value} $figures {
        append log "$name = $value\n"
    }
    write_text [file join $folder command.log] $log
    set lines [list [join $columns \t]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
    }
    write_text [file join $folder points.tsv] "[join $lines \n]\n"
    return $top
}

proc points_path {top} {
    file join $top spec fanout tt points.tsv
}

# Run the command line that make check uses, giving its exit code and output
proc run_fitcheck {top {liberty ""}} {
    if {$liberty eq ""} {
        set liberty $::liberty
    }
    run_script [file join [file dirname $::here] checks fitcheck.tcl] $top $liberty
}

# Count the ratio lines and list the failures
proc ratio_lines {output} {
    regexp -all -line {^fitcheck: .*, ratio [0-9.]+, band [0-9.]+ to [0-9.]+$} $output
}

proc failures {output} {
    lmap line [regexp -all -inline -line {^fitcheck: FAIL [^:]+} $output] {
        string range $line [string length "fitcheck: FAIL "] end
    }
}

# Judge capacitance ratios
test capacitance-high-inside {a ratio just under 1.05 passes} -body {
    charcheck::compare 1.0499 1.0 $fitcheck::capacitance_band
} -match approx -result 1.0499

test capacitance-high-past {a ratio just over 1.05 fails} -body {
    charcheck::compare 1.0501 1.0 $fitcheck::capacitance_band
} -returnCodes error -result {ratio 1.0501 lies outside 0.95 to 1.05}

test capacitance-low-inside {a ratio just over 0.95 passes} -body {
    charcheck::compare 0.9501 1.0 $fitcheck::capacitance_band
} -match approx -result 0.9501

test capacitance-low-past {a ratio just under 0.95 fails} -body {
    charcheck::compare 0.9499 1.0 $fitcheck::capacitance_band
} -returnCodes error -result {ratio 0.9499 lies outside 0.95 to 1.05}

# Judge delay ratios
test delay-high-inside {a ratio just under 1.15 passes} -body {
    charcheck::compare 1.1499 1.0 $fitcheck::delay_band
} -match approx -result 1.1499

test delay-high-past {a ratio just over 1.15 fails} -body {
    charcheck::compare 1.1501 1.0 $fitcheck::delay_band
} -returnCodes error -result {ratio 1.1501 lies outside 0.85 to 1.15}

test delay-low-inside {a ratio just over 0.85 passes} -body {
    charcheck::compare 0.8501 1.0 $fitcheck::delay_band
} -match approx -result 0.8501

test delay-low-past {a ratio just under 0.85 fails} -body {
    charcheck::compare 0.8499 1.0 $fitcheck::delay_band
} -returnCodes error -result {ratio 0.8499 lies outside 0.85 to 1.15}

# Judge effort ratios
test effort-high-inside {a ratio just under 1.33 passes} -body {
    charcheck::compare 1.3299 1.0 $fitcheck::effort_band
} -match approx -result 1.3299

test effort-high-past {a ratio just over 1.33 fails} -body {
    charcheck::compare 1.3301 1.0 $fitcheck::effort_band
} -returnCodes error -result {ratio 1.3301 lies outside 0.75 to 1.33}

test effort-low-inside {a ratio just over 0.75 passes} -body {
    charcheck::compare 0.7501 1.0 $fitcheck::effort_band
} -match approx -result 0.7501

test effort-low-past {a ratio just under 0.75 fails} -body {
    charcheck::compare 0.7499 1.0 $fitcheck::effort_band
} -returnCodes error -result {ratio 0.7499 lies outside 0.75 to 1.33}

test compare-band-code {a ratio outside the band fails with its own error code} -body {
    catch {charcheck::compare 2.0 1.0 $fitcheck::delay_band} message options
    dict get $options -errorcode
} -result {CHARCHECK BAND}

test compare-nan {a nan figure fails apart from the band} -body {
    catch {charcheck::compare nan 1.0 $fitcheck::delay_band} message options
    list $message [dict get $options -errorcode]
} -result {{the measured figure must be a positive number, not 'nan'} NONE}

test compare-inf {an infinite reference fails} -body {
    charcheck::compare 1.0 inf $fitcheck::delay_band
} -returnCodes error -result {the reference figure must be a positive number, not 'inf'}

test compare-text {a text figure fails} -body {
    charcheck::compare fast 1.0 $fitcheck::delay_band
} -returnCodes error -result {the measured figure must be a positive number, not 'fast'}

test compare-zero {a reference of zero fails} -body {
    charcheck::compare 1.0 0 $fitcheck::delay_band
} -returnCodes error -result {the reference figure must be a positive number, not '0'}

# Check the edge sense
test sense-own {edges that pair with their own tables pass} -body {
    set result [fitcheck::sense 160.0 150.0 162.0 149.0]
    list [dict get $result straight] [dict get $result swapped] [dict get $result apart]
} -match approx -result [list [expr {abs(log(160.0 / 162)) + abs(log(150.0 / 149))}] \
    [expr {abs(log(160.0 / 149)) + abs(log(150.0 / 162))}] 1]

test sense-swapped {edges that pair better swapped fail} -body {
    fitcheck::sense 150.0 160.0 162.0 149.0
} -returnCodes error -match glob -result {rise 150.0 ps and fall 160.0 ps lie * from cell_rise 162.0 ps and cell_fall 149.0 ps, and * from them swapped}

test sense-code {a swapped pair fails with its own error code} -body {
    catch {fitcheck::sense 150.0 160.0 162.0 149.0} message options
    dict get $options -errorcode
} -result {FITCHECK EDGE}

test sense-one-sided {edges both above their own tables by unequal shares pass} -body {
    set result [fitcheck::sense 115.0 100.0 110.0 95.0]
    expr {[dict get $result apart] && [dict get $result straight] < [dict get $result swapped]}
} -result 1

test sense-close {tables within 3 % of each other are not judged} -body {
    dict get [fitcheck::sense 220.0 223.0 223.2 220.6] apart
} -result 0

test sense-spread {tables 3.1 % apart are judged} -body {
    fitcheck::sense 100.0 103.1 103.1 100.0
} -returnCodes error -match glob -result {rise 100.0 ps and fall 103.1 ps lie *}

test sense-nan {a nan table figure fails} -body {
    fitcheck::sense 100.0 100.0 nan 100.0
} -returnCodes error -result {the cell_rise figure must be a positive number, not 'nan'}

# Find points in the bench's table
test points-read {the row of a case and fanout is found} -body {
    set top [fake_run [good_figures] [good_rows]]
    set row [fitcheck::row [points_path $top] nor2_B 4]
    list [dict get $row copies] [dict get $row load_fF] [dict get $row pin_fall_ps]
} -cleanup {
    removeDirectory fitcheck_run
} -match approx -result {4 12.8 70.0}

test points-missing {a missing table fails} -body {
    fitcheck::row [file join [temporaryDirectory] fitcheck_no_run points.tsv] unit 4
} -returnCodes error -match glob -result {no fanout points at *fitcheck_no_run*points.tsv}

test points-old-format {a table from before the pin columns fails} -body {
    set top [fake_run [good_figures] [good_rows] {case copies h pin_fF load_fF rise_ps fall_ps delay_ps}]
    fitcheck::row [points_path $top] unit 4
} -cleanup {
    removeDirectory fitcheck_run
} -returnCodes error -match glob -result {*points.tsv has no column pin_rise_ps}

test row-missing-case {a case that is not in the table fails} -body {
    set rows [lsearch -all -inline -not -index 1 [good_rows] nor2_B]
    set top [fake_run [good_figures] $rows]
    fitcheck::row [points_path $top] nor2_B 4
} -cleanup {
    removeDirectory fitcheck_run
} -returnCodes error -match glob -result {*points.tsv has no row for case nor2_B with 4 copies}

test row-missing-fanout {a case without its row of 4 copies fails} -body {
    set rows [lsearch -all -inline -not -regexp [good_rows] {case unit copies 4 }]
    set top [fake_run [good_figures] $rows]
    fitcheck::row [points_path $top] unit 4
} -cleanup {
    removeDirectory fitcheck_run
} -returnCodes error -match glob -result {*points.tsv has no row for case unit with 4 copies}

# Read the bench figures
test figures-read {a figure is read from the command log} -body {
    set top [fake_run [good_figures] [good_rows]]
    fitcheck::figure [fitcheck::figures $top tt] p_nor2
} -cleanup {
    removeDirectory fitcheck_run
} -match approx -result 1.4

test figures-no-log {a corner without a command log fails} -body {
    set top [fake_run [good_figures] [good_rows]]
    fitcheck::figures $top ss
} -cleanup {
    removeDirectory fitcheck_run
} -returnCodes error -match glob -result {the run in * has no output of the fanout bench at ss *}

test figures-missing {a figure that the bench did not print fails} -body {
    set top [fake_run [dict remove [good_figures] g_nor2] [good_rows]]
    fitcheck::figure [fitcheck::figures $top tt] g_nor2
} -cleanup {
    removeDirectory fitcheck_run
} -returnCodes error -match glob -result {*command.log has no figure g_nor2}

test figures-nan {a nan figure fails} -body {
    set top [fake_run [dict replace [good_figures] unit_p_inv nan] [good_rows]]
    fitcheck::figure [fitcheck::figures $top tt] unit_p_inv
} -cleanup {
    removeDirectory fitcheck_run
} -returnCodes error -match glob -result {unit_p_inv in *command.log is 'nan', which is not a finite number}

test figures-text {a text figure fails} -body {
    set top [fake_run [dict replace [good_figures] unit_cin_fF small] [good_rows]]
    fitcheck::figure [fitcheck::figures $top tt] unit_cin_fF
} -cleanup {
    removeDirectory fitcheck_run
} -returnCodes error -match glob -result {unit_cin_fF in *command.log is 'small', which is not a finite number}

# Run the command line on whole runs
test script-pass {a run that matches the library passes with 22 ratio lines} -body {
    lassign [run_fitcheck [fake_run [good_figures] [good_rows]]] code output
    list $code [ratio_lines $output] [lindex [split $output \n] end]
} -cleanup {
    removeDirectory fitcheck_run
} -result {0 22 {fitcheck: every comparison passes}}

test script-close-edges {nand2_B's tables lie within 3 %, which is said and passes} -body {
    lassign [run_fitcheck [fake_run [good_figures] [good_rows]]] code output
    regexp -all -line {^fitcheck: nand2_B: .* within 3 % of each other, so only the band is applied$} $output
} -cleanup {
    removeDirectory fitcheck_run
} -result 1

test script-capacitance-inside {a pin capacitance 1.049 times the library's passes} -body {
    set figures [dict replace [good_figures] nand2_B_cin_fF [expr {4.4 * 1.049}]]
    lassign [run_fitcheck [fake_run $figures [good_rows]]] code output
    list $code [regexp -line {^fitcheck: nand2_B .*, ratio 1\.049, band 0\.95 to 1\.05$} $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {0 1}

test script-capacitance-past {a pin capacitance 0.949 times the library's fails} -body {
    set figures [dict replace [good_figures] slice_cin_fF [expr {20 * 0.949}]]
    lassign [run_fitcheck [fake_run $figures [good_rows]]] code output
    list $code [failures $output] [ratio_lines $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 {{slice capacitance}} 22}

test script-delay-inside {a rise delay 1.149 times the table's passes} -body {
    set rise [expr {[liberty_ps unit cell_rise 70 12.8] * 1.149}]
    lassign [run_fitcheck [fake_run [good_figures] [edit_row [good_rows] unit 4 rise_ps $rise]]] code output
    list $code [regexp -line {^fitcheck: unit rise .*, ratio 1\.149, band 0\.85 to 1\.15$} $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {0 1}

test script-delay-toward-other {a rise delay inside the band that pairs better with cell_fall fails on the edge sense} -body {
    set rise [expr {[liberty_ps nor2_A cell_rise 70 12.8] * 1.149}]
    set fall [expr {[liberty_ps nor2_A cell_fall 80 12.8] * 0.86}]
    set rows [edit_row [good_rows] nor2_A 4 rise_ps $rise fall_ps $fall]
    lassign [run_fitcheck [fake_run [good_figures] $rows]] code output
    list $code [failures $output] [regexp -line {^fitcheck: nor2_A rise .*, ratio 1\.149, band 0\.85 to 1\.15$} $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 {{nor2_A sense}} 1}

test script-delay-past {a fall delay 0.849 times the table's fails} -body {
    set fall [expr {[liberty_ps nor2_A cell_fall 80 12.8] * 0.849}]
    lassign [run_fitcheck [fake_run [good_figures] [edit_row [good_rows] nor2_A 4 fall_ps $fall]]] code output
    list $code [lsearch -all -inline [failures $output] {nor2_A fall}] [ratio_lines $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 {{nor2_A fall}} 22}

test script-other-fanouts {only the row with 4 copies is compared} -body {
    lassign [run_fitcheck [fake_run [good_figures] [edit_row [good_rows] unit 8 rise_ps 999.0]]] code output
    set code
} -cleanup {
    removeDirectory fitcheck_run
} -result 0

test script-swapped {rise and fall exchanged at the unit fail on the edge sense alone} -body {
    set row [lsearch -inline -regexp [good_rows] {case unit copies 4 }]
    set rows [edit_row [good_rows] unit 4 rise_ps [dict get $row fall_ps] fall_ps [dict get $row rise_ps]]
    lassign [run_fitcheck [fake_run [good_figures] $rows]] code output
    list $code [failures $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 {{unit sense}}}

test script-swapped-close {rise and fall exchanged where the tables lie within 3 % pass} -body {
    set row [lsearch -inline -regexp [good_rows] {case nand2_B copies 4 }]
    set rows [edit_row [good_rows] nand2_B 4 rise_ps [dict get $row fall_ps] fall_ps [dict get $row rise_ps]]
    lassign [run_fitcheck [fake_run [good_figures] $rows]] code output
    set code
} -cleanup {
    removeDirectory fitcheck_run
} -result 0

test script-transition-edge {cell_rise is looked up at the pin's falling transition} -body {
    lassign [run_fitcheck [fake_run [good_figures] [edit_row [good_rows] unit 4 pin_fall_ps 250.0]]] code output
    list $code [lsearch -all -inline [failures $output] {unit [rf]*}]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 {{unit rise}}}

test script-outside-table {a transition beyond the table fails} -body {
    lassign [run_fitcheck [fake_run [good_figures] [edit_row [good_rows] slice 4 pin_rise_ps 400.0]]] code output
    list $code [failures $output] [string match {*lies outside the table's range*} $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 {{slice delays}} 1}

test script-effort-inside {g_nor2 1.329 times 5/3 passes} -body {
    set figures [dict replace [good_figures] g_nor2 [expr {5.0 / 3 * 1.329}]]
    lassign [run_fitcheck [fake_run $figures [good_rows]]] code output
    list $code [regexp -line {^fitcheck: g_nor2 .*, ratio 1\.329, band 0\.75 to 1\.33$} $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {0 1}

test script-effort-past {p_nand2 0.749 times 2 p_inv fails} -body {
    set figures [dict replace [good_figures] p_nand2 [expr {1.4 * 0.749}]]
    lassign [run_fitcheck [fake_run $figures [good_rows]]] code output
    list $code [failures $output] [ratio_lines $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 p_nand2 22}

test script-no-points {a run without points.tsv fails after printing the other ratios} -body {
    set top [fake_run [good_figures] [good_rows]]
    file delete [points_path $top]
    lassign [run_fitcheck $top] code output
    list $code [ratio_lines $output] [lrange [failures $output] 0 1] [llength [failures $output]]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 10 {{points table} {unit delays}} 7}

test script-no-pin-fall {a run whose table has no pin_fall_ps fails} -body {
    lassign [run_fitcheck [fake_run [good_figures] [good_rows] [list case copies h pin_fF load_fF rise_ps fall_ps delay_ps pin_rise_ps]]] code output
    list $code [string match {*has no column pin_fall_ps*} $output] [ratio_lines $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 1 10}

test script-garbled {a run whose table holds a garbled number fails} -body {
    lassign [run_fitcheck [fake_run [good_figures] [edit_row [good_rows] nor2_B 6 pin_fF 4,8]]] code output
    list $code [string match {*pin_fF is '4,8', which is not a finite number*} $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 1}

test script-missing-case {a run without nor2_B fails on both its comparisons and prints the rest} -body {
    set rows [lsearch -all -inline -not -index 1 [good_rows] nor2_B]
    lassign [run_fitcheck [fake_run [dict remove [good_figures] nor2_B_cin_fF] $rows]] code output
    list $code [failures $output] [ratio_lines $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 {{nor2_B capacitance} {nor2_B delays}} 19}

test script-missing-figure {a run without g_nand2 fails on it alone} -body {
    lassign [run_fitcheck [fake_run [dict remove [good_figures] g_nand2] [good_rows]]] code output
    list $code [failures $output] [ratio_lines $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 g_nand2 21}

test script-nan-figure {a nan p_inv fails both parasitic comparisons} -body {
    lassign [run_fitcheck [fake_run [dict replace [good_figures] unit_p_inv nan] [good_rows]]] code output
    list $code [failures $output] [string match {*unit_p_inv in * is 'nan'*} $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 {p_nand2 p_nor2} 1}

test script-text-figure {a text pin capacitance fails} -body {
    lassign [run_fitcheck [fake_run [dict replace [good_figures] unit_cin_fF ten] [good_rows]]] code output
    list $code [failures $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 {{unit capacitance}}}

test script-no-log {a run without a command log fails every comparison that needs it} -body {
    set top [fake_run [good_figures] [good_rows]]
    file delete [file join $top spec fanout tt command.log]
    lassign [run_fitcheck $top] code output
    list $code [llength [failures $output]] [ratio_lines $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 8 12}

test script-no-liberty {a missing Liberty file fails every comparison that needs it} -body {
    lassign [run_fitcheck [fake_run [good_figures] [good_rows]] [file join $cases fitcheck_no_such.lib]] code output
    list $code [lindex [failures $output] 0] [llength [failures $output]] [ratio_lines $output]
} -cleanup {
    removeDirectory fitcheck_run
} -result {1 {Liberty file} 13 4}

test script-other-corner {a Liberty file of another corner fails} -body {
    set text [string map {"default_operating_conditions : tt" "default_operating_conditions : ss"} [bench::slurp $liberty]]
    set path [makeFile $text fitcheck_spine_ss.lib]
    lassign [run_fitcheck [fake_run [good_figures] [good_rows]] $path] code output
    list $code [string match {*has default_operating_conditions 'ss', not 'tt'*} $output]
} -cleanup {
    removeFile fitcheck_spine_ss.lib
    removeDirectory fitcheck_run
} -result {1 1}

test script-usage {the command line wants exactly two arguments} -body {
    set script [file join [file dirname $here] checks fitcheck.tcl]
    catch {exec [info nameofexecutable] $script only_one 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {usage: tclsh checks/fitcheck.tcl RUN_FOLDER LIBERTY_TT}}

cleanupTests
