# Driver input capacitance against clkbuf_16

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] checks cincheck.tcl]

set script [file join [file dirname $here] checks cincheck.tcl]
set spine [file join $cases cincheck_spine.lib]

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

# Lay out a run folder with the column's output at tt
# A kit figure given here replaces the one in the log.
proc fake_run {{log cincheck_command.out} {kit ""}} {
    set run [makeDirectory cincheck_run]
    set folder [file join $run spec column tt]
    file mkdir $folder
    set text [bench::slurp [file join $::cases $log]]
    if {$kit ne ""} {
        regsub -line {^cin_kit_fF = .*$} $text "cin_kit_fF = $kit" text
    }
    set channel [open [file join $folder command.log] w]
    puts -nonewline $channel $text
    close $channel
    return $run
}

# Set one attribute of pin A in one cell, dropping it when the value is empty
proc set_pin {text cell name value} {
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "the case has no cell $cell"
    }
    set replacement [expr {$value eq "" ? "" : "\\1$name : $value;"}]
    if {![regsub -start $start "(\n\[ \t\]*)$name : \[^;\]*;" $text $replacement text]} {
        error "the case has no $name in cell $cell"
    }
    return $text
}

# Write the case library with edits, each a cell, an attribute and a value in pF
proc edited {edits} {
    set text [bench::slurp $::spine]
    foreach {cell name value} $edits {
        set text [set_pin $text $cell $name $value]
    }
    makeFile $text cincheck_edited.lib
}

# List the drivers and attributes that failed
proc failures {liberty run} {
    set failed {}
    foreach row [cincheck::rows $liberty $run] {
        if {[dict get $row verdict] eq "fail"} {
            lappend failed [list [dict get $row driver] [dict get $row attribute]]
        }
    }
    return $failed
}

puts "cincheck tests: limits, edges, units, missing inputs and the command line against [file tail $spine]"

# Judge the case library
test cincheck-pass {every rival of the case library passes} -body {
    lmap row [cincheck::rows $spine [fake_run]] {dict get $row verdict}
} -cleanup {
    removeDirectory cincheck_run
} -result {pass pass pass pass pass pass pass pass pass pass pass pass pass pass pass pass pass pass unjudged unjudged unjudged}

test cincheck-order {rows come per driver, then per attribute} -body {
    lmap row [cincheck::rows $spine [fake_run]] {list [dict get $row driver] [dict get $row attribute]}
} -cleanup {
    removeDirectory cincheck_run
} -result {{spine_inv1 capacitance} {spine_inv1 rise_capacitance} {spine_inv1 fall_capacitance} {spine_chain2 capacitance} {spine_chain2 rise_capacitance} {spine_chain2 fall_capacitance} {spine_chain3 capacitance} {spine_chain3 rise_capacitance} {spine_chain3 fall_capacitance} {spine_chain4 capacitance} {spine_chain4 rise_capacitance} {spine_chain4 fall_capacitance} {spine_skew4 capacitance} {spine_skew4 rise_capacitance} {spine_skew4 fall_capacitance} {spine_gated_chain4 capacitance} {spine_gated_chain4 rise_capacitance} {spine_gated_chain4 fall_capacitance} {spine_inv_large capacitance} {spine_inv_large rise_capacitance} {spine_inv_large fall_capacitance}}

test cincheck-large-unjudged {spine_inv_large at about 70 fF is read but not judged} -body {
    set rows [lrange [cincheck::rows $spine [fake_run]] end-2 end]
    list [lsort -unique [lmap row $rows {dict get $row verdict}]] [lmap row $rows {dict get $row driver_fF}]
} -cleanup {
    removeDirectory cincheck_run
} -match glob -result {unjudged {69.95* 70.1* 69.8*}}

# Check the units
# A Liberty value in pF must come out in fF, and the kit figure must stay in
# fF, so a factor of 1000 or 2 on either side shows.
test cincheck-units {0.00759 pF reads as 7.59 fF against 8.1677 fF} -body {
    set row [lindex [cincheck::rows $spine [fake_run]] 3]
    list [dict get $row driver_fF] [dict get $row kit_fF]
} -cleanup {
    removeDirectory cincheck_run
} -match approx -result {7.59 8.1677}

test cincheck-units-femtofarad {a library in fF fails} -body {
    set text [string map {"(1, pf)" "(1, ff)"} [bench::slurp $spine]]
    cincheck::rows [makeFile $text cincheck_femtofarad.lib] [fake_run]
} -cleanup {
    removeFile cincheck_femtofarad.lib
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {*has capacitive_load_unit '1 ff', not '1 pf'}

# Judge at the limit
test cincheck-verdict {figures above, at and under the kit's} -body {
    list [cincheck::verdict 8.1678 8.1677] [cincheck::verdict 8.1677 8.1677] [cincheck::verdict 8.1676 8.1677]
} -result {fail pass pass}

foreach {rival name} {spine_chain3 capacitance spine_inv1 rise_capacitance spine_chain4 fall_capacitance} {
    test cincheck-over-$name "$rival with $name 0.0001 fF over the kit fails" -body {
        failures [edited [list $rival $name 0.0081678]] [fake_run]
    } -cleanup {
        removeFile cincheck_edited.lib
        removeDirectory cincheck_run
    } -result [list [list $rival $name]]
}

# Judge the skewed driver at the limit like every rival
foreach name $cincheck::attributes {
    test cincheck-skew4-over-$name "spine_skew4 with $name 0.0001 fF over the kit fails on $name alone" -body {
        failures [edited [list spine_skew4 $name 0.0081678]] [fake_run]
    } -cleanup {
        removeFile cincheck_edited.lib
        removeDirectory cincheck_run
    } -result [list [list spine_skew4 $name]]
}

test cincheck-skew4-under {spine_skew4 0.0001 fF under the kit on every attribute passes} -body {
    set edits {}
    foreach name $cincheck::attributes {
        lappend edits spine_skew4 $name 0.0081676
    }
    failures [edited $edits] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -result {}

# Judge the gated driver's clock, not its enable
foreach name $cincheck::attributes {
    test cincheck-gated-over-$name "spine_gated_chain4 with CLK's $name 0.0001 fF over the kit fails on $name alone" -body {
        failures [edited [list spine_gated_chain4 $name 0.0081678]] [fake_run]
    } -cleanup {
        removeFile cincheck_edited.lib
        removeDirectory cincheck_run
    } -result [list [list spine_gated_chain4 $name]]
}

test cincheck-gated-under {spine_gated_chain4 0.0001 fF under the kit on every attribute of CLK passes} -body {
    set edits {}
    foreach name $cincheck::attributes {
        lappend edits spine_gated_chain4 $name 0.0081676
    }
    failures [edited $edits] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -result {}

test cincheck-gated-clock {the gated driver's row reads CLK's 7.125 fF, not GATE's} -body {
    set row [lsearch -inline -index 1 [lmap row [cincheck::rows $spine [fake_run]] {list [dict get $row pin] [dict get $row driver] [dict get $row driver_fF]}] spine_gated_chain4]
} -cleanup {
    removeDirectory cincheck_run
} -match glob -result {CLK spine_gated_chain4 7.125*}

test cincheck-gated-no-clock {spine_gated_chain4 without a pin CLK fails} -body {
    cincheck::rows [makeFile [string map {"pin (CLK)" "pin (CK)"} [bench::slurp $spine]] cincheck_edited.lib] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {*CLK*}

test cincheck-no-gated {a library without spine_gated_chain4 fails} -body {
    set text [bench::slurp $spine]
    set start [string first "  cell (spine_gated_chain4)" $text]
    set end [string first "  cell (spine_inv_large)" $text]
    cincheck::rows [makeFile [string replace $text $start [expr {$end - 1}]] cincheck_edited.lib] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {no cell spine_gated_chain4 in the library of *}

test cincheck-under {spine_chain2 0.0001 fF under the kit on every attribute passes} -body {
    set edits {}
    foreach name $cincheck::attributes {
        lappend edits spine_chain2 $name 0.0081676
    }
    failures [edited $edits] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -result {}

test cincheck-equal {a figure equal to the kit's passes though scaling pF to fF rounds up} -body {
    set edits {}
    foreach name $cincheck::attributes {
        lappend edits spine_chain3 $name 0.0081673
    }
    list [expr {0.0081673 * 1e3 > 8.1673}] [failures [edited $edits] [fake_run cincheck_command.out 8.1673]]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -result {1 {}}

# Judge each edge on its own
# The mean lies under the kit's figure in every case, so only the edge check
# can catch the broken edge.
foreach rival [concat [dict keys $sizing::rivals] [dict keys $sizing::skewed]] {
    test cincheck-rise-over-$rival "$rival with rise over and fall under fails on rise alone" -body {
        failures [edited [list $rival rise_capacitance 0.0081678 $rival fall_capacitance 0.008167 \
            $rival capacitance 0.0081674]] [fake_run]
    } -cleanup {
        removeFile cincheck_edited.lib
        removeDirectory cincheck_run
    } -result [list [list $rival rise_capacitance]]

    test cincheck-fall-over-$rival "$rival with fall over and rise under fails on fall alone" -body {
        failures [edited [list $rival fall_capacitance 0.0081678 $rival rise_capacitance 0.008167 \
            $rival capacitance 0.0081674]] [fake_run]
    } -cleanup {
        removeFile cincheck_edited.lib
        removeDirectory cincheck_run
    } -result [list [list $rival fall_capacitance]]
}

test cincheck-large-over-budget {spine_inv_large far over the kit does not fail} -body {
    failures [edited {spine_inv_large capacitance 0.5 spine_inv_large rise_capacitance 0.5 spine_inv_large fall_capacitance 0.5}] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -result {}

# Refuse missing or garbled pin attributes
test cincheck-no-capacitance {spine_chain3 without a capacitance fails} -body {
    cincheck::rows [file join $cases cincheck_no_capacitance.lib] [fake_run]
} -cleanup {
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {no capacitance on pin A of cell spine_chain3 in *cincheck_no_capacitance.lib}

test cincheck-no-rise {spine_chain4 without a rise_capacitance fails} -body {
    cincheck::rows [edited {spine_chain4 rise_capacitance {}}] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {no rise_capacitance on pin A of cell spine_chain4 in *}

test cincheck-no-fall {spine_inv1 without a fall_capacitance fails} -body {
    cincheck::rows [edited {spine_inv1 fall_capacitance {}}] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {no fall_capacitance on pin A of cell spine_inv1 in *}

test cincheck-garbled {a fall_capacitance of 0.00757f fails} -body {
    cincheck::rows [file join $cases cincheck_garbled.lib] [fake_run]
} -cleanup {
    removeDirectory cincheck_run
} -returnCodes error -result {the fall_capacitance of spine_chain2 pin A is '0.00757f', not a positive number}

test cincheck-capacitance-nan {a capacitance of nan fails} -body {
    cincheck::rows [edited {spine_inv1 capacitance nan}] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -returnCodes error -result {the capacitance of spine_inv1 pin A is 'nan', not a positive number}

test cincheck-rise-zero {a rise_capacitance of zero fails} -body {
    cincheck::rows [edited {spine_chain3 rise_capacitance 0.0}] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -returnCodes error -result {the rise_capacitance of spine_chain3 pin A is '0.0', not a positive number}

test cincheck-twice {a pin with two fall_capacitance attributes fails} -body {
    set text [string map {"fall_capacitance : 0.0076;" "fall_capacitance : 0.0076;\n      fall_capacitance : 0.0091;"} \
        [bench::slurp $spine]]
    cincheck::rows [makeFile $text cincheck_twice.lib] [fake_run]
} -cleanup {
    removeFile cincheck_twice.lib
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {more than one fall_capacitance on pin A of cell spine_chain3 in *}

test cincheck-large-garbled {a garbled spine_inv_large fails though it is not judged} -body {
    cincheck::rows [edited {spine_inv_large rise_capacitance -0.0701}] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -returnCodes error -result {the rise_capacitance of spine_inv_large pin A is '-0.0701', not a positive number}

# Refuse missing cells and pins
test cincheck-no-rival {a library without spine_chain4 fails} -body {
    cincheck::rows [file join $cases cincheck_no_chain4.lib] [fake_run]
} -cleanup {
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {no cell spine_chain4 in the library of *cincheck_no_chain4.lib}

test cincheck-no-skew4 {a library without spine_skew4 fails} -body {
    cincheck::rows [file join $cases cincheck_no_skew4.lib] [fake_run]
} -cleanup {
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {no cell spine_skew4 in the library of *cincheck_no_skew4.lib}

test cincheck-skew4-no-capacitance {spine_skew4 without a capacitance fails} -body {
    cincheck::rows [edited {spine_skew4 capacitance {}}] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {no capacitance on pin A of cell spine_skew4 in *}

test cincheck-skew4-garbled {a spine_skew4 rise_capacitance of 7.6e-3pF fails} -body {
    cincheck::rows [edited {spine_skew4 rise_capacitance 7.6e-3pF}] [fake_run]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -returnCodes error -result {the rise_capacitance of spine_skew4 pin A is '7.6e-3pF', not a positive number}

test cincheck-no-large {a library without spine_inv_large fails} -body {
    cincheck::rows [file join $cases cincheck_no_inv_large.lib] [fake_run]
} -cleanup {
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {no cell spine_inv_large in the library of *cincheck_no_inv_large.lib}

test cincheck-no-pin {spine_chain2 without a pin A fails} -body {
    set text [bench::slurp $spine]
    regsub -start [string first "cell (spine_chain2)" $text] {pin \(A\)} $text {pin (B)} text
    cincheck::rows [makeFile $text cincheck_no_pin.lib] [fake_run]
} -cleanup {
    removeFile cincheck_no_pin.lib
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {no pin A in cell spine_chain2 of *cincheck_no_pin.lib}

# Refuse missing or garbled kit figures
test cincheck-no-kit {a run without cin_kit_fF fails, though both edges are there} -body {
    cincheck::rows $spine [fake_run cincheck_command_no_kit.out]
} -cleanup {
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {*command.log has no figure cin_kit_fF}

test cincheck-kit-nan {a cin_kit_fF of nan fails} -body {
    cincheck::rows $spine [fake_run cincheck_command.out nan]
} -cleanup {
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {cin_kit_fF in *command.log is 'nan', which is not a finite number}

test cincheck-kit-zero {a cin_kit_fF of zero fails} -body {
    cincheck::rows $spine [fake_run cincheck_command.out 0]
} -cleanup {
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {cin_kit_fF of the run in * is 0, not a positive capacitance}

test cincheck-no-column {a run without the column bench at tt fails} -body {
    cincheck::rows $spine [makeDirectory cincheck_empty_run]
} -cleanup {
    removeDirectory cincheck_empty_run
} -returnCodes error -match glob -result {the run in * has no output of bench column at tt}

# Refuse a missing Liberty file
test cincheck-no-liberty {a Liberty file that does not exist fails} -body {
    cincheck::rows [file join $cases cincheck_no_such.lib] [fake_run]
} -cleanup {
    removeDirectory cincheck_run
} -returnCodes error -match glob -result {no Liberty file at *cincheck_no_such.lib}

# Run the command line that make check uses
test cincheck-script-pass {the command line prints twenty-one rows and exits 0} -body {
    lassign [run_script $script $spine [fake_run]] code output
    list $code \
        [regexp -all -line {^cincheck: spine_\w+ A \w+ [0-9.]+ fF, clkbuf_16 cin_kit_fF 8\.1677 fF, .* passes$} $output] \
        [regexp -all -line {^cincheck: spine_gated_chain4 CLK \w+ [0-9.]+ fF, clkbuf_16 cin_kit_fF 8\.1677 fF, .* passes$} $output] \
        [regexp -all -line {^cincheck: spine_inv_large A \w+ [0-9.]+ fF, clkbuf_16 cin_kit_fF 8\.1677 fF, not judged$} $output] \
        [regexp -line {^cincheck: spine_inv_large is not judged: one stage sized for the load} $output]
} -cleanup {
    removeDirectory cincheck_run
} -result {0 15 3 3 1}

test cincheck-script-fail {the command line exits 1 on one broken edge and names it} -body {
    set liberty [edited {spine_chain2 fall_capacitance 0.0081678}]
    lassign [run_script $script $liberty [fake_run]] code output
    list $code \
        [regexp -line {^cincheck: spine_chain2 A fall_capacitance 8\.1678 fF, clkbuf_16 cin_kit_fF 8\.1677 fF, 0\.0001 fF larger, FAILS$} $output] \
        [regexp -line {^cincheck: larger than clkbuf_16: spine_chain2 fall_capacitance$} $output]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -result {1 1 1}

test cincheck-script-skew4 {the command line exits 1 on spine_skew4's broken mean and names it} -body {
    set liberty [edited {spine_skew4 capacitance 0.0081678}]
    lassign [run_script $script $liberty [fake_run]] code output
    list $code \
        [regexp -line {^cincheck: spine_skew4 A capacitance 8\.1678 fF, clkbuf_16 cin_kit_fF 8\.1677 fF, 0\.0001 fF larger, FAILS$} $output] \
        [regexp -all -line {^cincheck: spine_skew4 A \w+_capacitance [0-9.]+ fF, .* passes$} $output] \
        [regexp -line {^cincheck: larger than clkbuf_16: spine_skew4 capacitance$} $output]
} -cleanup {
    removeFile cincheck_edited.lib
    removeDirectory cincheck_run
} -result {1 1 2 1}

test cincheck-script-no-skew4 {the command line exits 1 on a library without spine_skew4} -body {
    run_script $script [file join $cases cincheck_no_skew4.lib] [fake_run]
} -cleanup {
    removeDirectory cincheck_run
} -match glob -result {1 {*cincheck: no cell spine_skew4 in the library of *}}

test cincheck-script-no-liberty {the command line exits 1 on a missing Liberty file} -body {
    run_script $script [file join $cases cincheck_no_such.lib] [fake_run]
} -cleanup {
    removeDirectory cincheck_run
} -match glob -result {1 {*cincheck: no Liberty file at *cincheck_no_such.lib}}

test cincheck-script-no-kit {the command line exits 1 on a missing kit figure} -body {
    run_script $script $spine [fake_run cincheck_command_no_kit.out]
} -cleanup {
    removeDirectory cincheck_run
} -match glob -result {1 {*cincheck: *command.log has no figure cin_kit_fF}}

test cincheck-script-no-cell {the command line exits 1 on a missing cell} -body {
    run_script $script [file join $cases cincheck_no_inv_large.lib] [fake_run]
} -cleanup {
    removeDirectory cincheck_run
} -match glob -result {1 {*cincheck: no cell spine_inv_large in the library of *}}

test cincheck-script-usage {the command line exits 2 on none, one or three arguments} -body {
    lmap arguments [list {} [list $spine] [list $spine run extra]] {
        lassign [run_script $script {*}$arguments] code output
        list $code $output
    }
} -result {{2 {usage: tclsh checks/cincheck.tcl LIBERTY RUN_FOLDER}} {2 {usage: tclsh checks/cincheck.tcl LIBERTY RUN_FOLDER}} {2 {usage: tclsh checks/cincheck.tcl LIBERTY RUN_FOLDER}}}

cleanupTests
