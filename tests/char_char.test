# Characteriser tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

# Source the characteriser before naming this folder, because char.tcl sets
# a global `here` of its own.
source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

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

# Compare nested lists, numbers to a relative 1e-9 and words exactly
proc approx_tree {expected actual} {
    if {[string is double -strict $expected]} {
        return [approx [list $expected] [list $actual]]
    }
    if {[catch {llength $actual} length] || $length != [llength $expected]} {
        return 0
    }
    if {$length == 1} {
        set inner [lindex $expected 0]
        if {$inner eq $expected} {
            return [expr {$expected eq $actual}]
        }
        return [approx_tree $inner [lindex $actual 0]]
    }
    foreach want $expected got $actual {
        if {![approx_tree $want $got]} {
            return 0
        }
    }
    return 1
}
customMatch approx_tree approx_tree

# Give the 1 x 2 grid of the inverter waveform cases
# Each point starts its input ramp at 0.05 ns, 0.1 ns long, falls at 1 ns
# and stops at 2 ns.
proc inverter_points {} {
    set points {}
    foreach j {0 1} load {0.001 0.003} {
        lappend points [dict create start 0.05 full 0.1 edge 1.0 stop 2.0 step 0.001 i 0 j $j \
            slew 0.06 load $load file [file join $::cases char_arc_0_$j.txt]]
    }
    return $points
}

proc inverter_arc {sense} {
    char::arc [inverter_points] A Y $sense {} 1.8
}

puts "char: reading cases in $cases"

# Follow the timing sense
test follows-positive {a positive unate output follows both edges} -body {
    list [char::follows positive_unate rise] [char::follows positive_unate fall]
} -result {rise fall}

test follows-negative {a negative unate output inverts both edges} -body {
    list [char::follows negative_unate rise] [char::follows negative_unate fall]
} -result {fall rise}

test follows-bad-sense {a non_unate sense fails} -body {
    char::follows non_unate rise
} -returnCodes error -result {timing sense 'non_unate' is neither positive_unate nor negative_unate}

# Pick a static state
set nand2_leakage {{{A 0 B 0} 1e-9} {{A 0 B 1} 2e-9} {{A 1 B 0} 3e-9} {{A 1 B 1} 4e-9}}
set inverter_leakage_plain {{{A 0} 1.5e-9} {{A 1} 3e-9}}

test static-first {the first state of four, its pins in the other order} -body {
    char::static $nand2_leakage {B 0 A 0}
} -result 1e-9

test static-last {the last state of four} -body {
    char::static $nand2_leakage {A 1 B 1}
} -result 4e-9

test static-reversed {the same states listed last to first} -body {
    set reversed [lreverse $nand2_leakage]
    list [char::static $reversed {A 0 B 1}] [char::static $reversed {A 1 B 0}]
} -result {2e-9 3e-9}

test static-missing {a state that has no figure fails} -body {
    char::static $nand2_leakage {A 1}
} -returnCodes error -result {no leakage figure for the state A 1}

test static-extra-pin {a state with a pin that the figures lack fails} -body {
    char::static $nand2_leakage {A 1 B 1 C 0}
} -returnCodes error -result {no leakage figure for the state A 1 B 1 C 0}

# Give the clock-gated cell's entry
test cells-gated-inputs {the clock-gated cell lists both inputs and times GCLK from CLK alone} -body {
    set entry [cells::get spine_gated_chain4]
    list [dict get $entry inputs] [dict keys [dict get $entry arcs]] [dict get $entry states]
} -result {{CLK GATE} CLK {{CLK 0 GATE 0} {CLK 0 GATE 1}}}

test cells-nand2-inputs {a NAND2's inputs still follow its arcs} -body {
    dict get [cells::get spine_nand2_unit] inputs
} -result {A B}

# Stand in for the clock-high states
set gated_leakage {{{CLK 0 GATE 0} 1e-9} {{CLK 0 GATE 1} 2e-9}}

test held-both-levels {each clock-high state takes the figure of its GATE level, its pins in either order} -body {
    set held [char::held $gated_leakage CLK]
    list [char::static $held {CLK 1 GATE 1}] [char::static $held {GATE 0 CLK 1}] [llength $held]
} -result {2e-9 1e-9 4}

test held-measured-first {a measured clock-high figure is found before the stand-in} -body {
    char::static [char::held [concat {{{CLK 1 GATE 1} 5e-9}} $gated_leakage] CLK] {CLK 1 GATE 1}
} -result 5e-9

test held-no-clock {figures without the clock pin gain nothing} -body {
    char::held $inverter_leakage_plain CLK
} -result {{{A 0} 1.5e-9} {{A 1} 3e-9}}

# Take leakage out of the energy
# Rising output: 1e-14 J and 2e-14 J less 1.5 nW over 1 ns, 1.5e-18 J.
# Falling output: 5e-15 J and 8e-15 J less 3 nW over 0.95 ns, 2.85e-18 J.
set raw {
    cell_rise {{0.17 0.23}}
    rise_power {{{1e-14 1e-9 {A 0}} {2e-14 1e-9 {A 0}}}}
    fall_power {{{5e-15 0.95e-9 {A 1}} {8e-15 0.95e-9 {A 1}}}}
}
set inverter_leakage {{{A 0} 1.5e-9} {{A 1} 3e-9}}

test energy-tables {each window loses its own state's leakage, in pJ} -body {
    char::energy $raw $inverter_leakage
} -match approx_tree -result {
    cell_rise {{0.17 0.23}}
    rise_power {{0.0099985 0.0199985}}
    fall_power {{0.00499715 0.00799715}}
}

test energy-missing-state {a window whose state has no leakage figure fails} -body {
    char::energy $raw {{{A 0} 1.5e-9}}
} -returnCodes error -result {no leakage figure for the state A 1}

# Check the reach of the load axis
set inverter_loads {0.001 0.003 0.006 0.012 0.018 0.026}

test reach-inside {8 x 3.24 fF is 25.92 fF, inside a 26 fF axis} -body {
    char::reach spine_inv_unit tt $inverter_loads 8 0.00324
} -result {}

test reach-past {8 x 3.26 fF is 26.08 fF, past a 26 fF axis} -body {
    char::reach spine_inv_unit tt $inverter_loads 8 0.00326
} -returnCodes error -result {spine_inv_unit at tt: the load axis ends at 0.026 pF, short of 8 times its input capacitance (0.02608 pF)}

# Read leakage results
test leakage-read {each state's current times the supply} -body {
    char::leakage [file join $cases char_leakage.txt] {{A 0} {A 1}} 1.8
} -match approx_tree -result {{{A 0} 2.2212e-12} {{A 1} 8.1e-13}}

test leakage-missing {a state with no printed current fails} -body {
    char::leakage [file join $cases char_leakage_missing.txt] {{A 0} {A 1}} 1.8
} -returnCodes error -result {ngspice printed no value for leak_1}

test leakage-nan {a current of nan fails} -body {
    char::leakage [file join $cases char_leakage_nan.txt] {{A 0} {A 1}} 1.8
} -returnCodes error -result {ngspice printed 'nan' for leak_1, which is not a finite number}

test leakage-zero {a current of zero fails} -body {
    char::leakage [file join $cases char_leakage_zero.txt] {{A 0} {A 1}} 1.8
} -returnCodes error -result {the supply delivers no current (0.000000e+00 A) in state A 1}

test leakage-negative {a negative current fails} -body {
    char::leakage [file join $cases char_leakage_negative.txt] {{A 0} {A 1}} 1.8
} -returnCodes error -result {the supply delivers no current (-4.5e-13 A) in state A 1}

test leakage-missing-file {a log that does not exist fails} -body {
    char::leakage [file join $cases char_no_such_leakage.txt] {{A 0} {A 1}} 1.8
} -returnCodes error -match glob -result {*char_no_such_leakage.txt*}

# Read the area
test area-read {2.8 um by 3.2 um} -body {
    char::area [file join $cases char_area.lef] spine_inv_unit
} -match approx -result 8.96

test area-no-size {a LEF without SIZE fails} -body {
    char::area [file join $cases char_area_no_size.lef] spine_inv_unit
} -returnCodes error -match glob -result {*char_area_no_size.lef gives no SIZE for spine_inv_unit}

test area-garbled {a SIZE with a word for its height fails} -body {
    char::area [file join $cases char_area_garbled.lef] spine_inv_unit
} -returnCodes error -match glob -result {*char_area_garbled.lef gives no SIZE for spine_inv_unit}

test area-zero-width {a SIZE of 0 um width fails} -body {
    char::area [file join $cases char_area_zero_width.lef] spine_inv_unit
} -returnCodes error -match glob -result {*char_area_zero_width.lef gives no SIZE for spine_inv_unit}

test area-zero-height {a SIZE of 0 um height fails} -body {
    char::area [file join $cases char_area_zero_height.lef] spine_inv_unit
} -returnCodes error -match glob -result {*char_area_zero_height.lef gives no SIZE for spine_inv_unit}

test area-other-cell {a LEF whose macro is another cell fails} -body {
    char::area [file join $cases char_area_other_cell.lef] spine_inv_unit
} -returnCodes error -match glob -result {*char_area_other_cell.lef*spine_inv_unit*}

test area-missing-file {a LEF that does not exist fails} -body {
    char::area [file join $cases char_no_such_view.lef] spine_inv_unit
} -returnCodes error -match glob -result {no LEF view at *char_no_such_view.lef}

# Measure the inverter waveform cases
# Point 0 (1 fF): the output falls from 0.12 ns to 0.32 ns and rises from
# 1.07 ns to 1.37 ns. Point 1 (3 fF): 0.13 ns to 0.43 ns and 1.08 ns to
# 1.48 ns. The input crosses half rail at 0.1 ns and 1.05 ns.
test arc-delays {delays from half rail to half rail, in ns} -body {
    set tables [dict get [inverter_arc negative_unate] tables]
    list [dict get $tables cell_fall] [dict get $tables cell_rise]
} -match approx_tree -result {{{0.12 0.18}} {{0.17 0.23}}}

test arc-transitions {transitions from 20 % to 80 % of the rail, in ns} -body {
    set tables [dict get [inverter_arc negative_unate] tables]
    list [dict get $tables fall_transition] [dict get $tables rise_transition]
} -match approx_tree -result {{{0.12 0.18}} {{0.18 0.24}}}

# The supply draws 100 and 150 uA over 0.09 ns while the output falls, and
# 200 and 300 uA over 0.29 ns while it rises, less C V^2 of 1 and 3 fF.
test arc-falling-energy {supply energy, window and state of the falling output} -body {
    dict get [inverter_arc negative_unate] tables fall_power
} -match approx_tree -result {{{1.62e-14 0.95e-9 {A 1}} {2.43e-14 0.95e-9 {A 1}}}}

test arc-rising-energy {supply energy less the load, window and state of the rising output} -body {
    dict get [inverter_arc negative_unate] tables rise_power
} -match approx_tree -result {{{1.0116e-13 1e-9 {A 0}} {1.4688e-13 1e-9 {A 0}}}}

# The input source delivers 36 and 54 uA over 0.09 ns on the rising ramp
# (1.8 and 2.7 fF) and takes back 27 and 45 uA on the falling one (1.35 and
# 2.25 fF).
test arc-capacitance {mean input capacitance of each edge, in pF} -body {
    dict get [inverter_arc negative_unate] capacitance
} -match approx -result {0.00225 0.0018}

test arc-table-kinds {six tables of one row and two columns} -body {
    set tables [dict get [inverter_arc negative_unate] tables]
    lmap kind [lsort [dict keys $tables]] {list $kind [llength [dict get $tables $kind]] [llength [lindex [dict get $tables $kind] 0]]}
} -result {{cell_fall 1 2} {cell_rise 1 2} {fall_power 1 2} {fall_transition 1 2} {rise_power 1 2} {rise_transition 1 2}}

test arc-wrong-sense {the inverter waveforms measured as positive unate fail} -body {
    inverter_arc positive_unate
} -returnCodes error -result {the output is already at 1.8, past 0.9, when the input crosses at 1e-10}

# Keep and read measured figures
test measured-session {a session's plan is measured and read back} -setup {
    set folder [makeDirectory char_session]
    makeFile [dict create points [inverter_points] related A output Y sense negative_unate side {} vdd 1.8] \
        plan.txt $folder
} -body {
    char::measure_session $folder
    char::measured $folder
} -cleanup {
    removeDirectory char_session
} -match approx_tree -result [inverter_arc negative_unate]

test measured-missing {a folder with no measured figures fails} -setup {
    set folder [makeDirectory char_measured]
} -body {
    char::measured $folder
} -cleanup {
    removeDirectory char_measured
} -returnCodes error -match glob -result {no measured figures at *char_measured/measured.txt}

test measured-not-dict {a file of three words fails} -setup {
    set folder [makeDirectory char_measured]
    makeFile "tables rise fall" measured.txt $folder
} -body {
    char::measured $folder
} -cleanup {
    removeDirectory char_measured
} -returnCodes error -match glob -result {*measured.txt does not hold measured tables and capacitances}

test measured-no-capacitance {a dict of tables without capacitances fails} -setup {
    set folder [makeDirectory char_measured]
    makeFile "tables {cell_rise {{0.1 0.2}}}" measured.txt $folder
} -body {
    char::measured $folder
} -cleanup {
    removeDirectory char_measured
} -returnCodes error -match glob -result {*measured.txt does not hold measured tables and capacitances}

test measured-no-tables {a dict of capacitances without tables fails} -setup {
    set folder [makeDirectory char_measured]
    makeFile "capacitance {0.002 0.0018}" measured.txt $folder
} -body {
    char::measured $folder
} -cleanup {
    removeDirectory char_measured
} -returnCodes error -match glob -result {*measured.txt does not hold measured tables and capacitances}

# Run the characteriser as the Makefile does
set project [file dirname $here]
set script [file join $project char char.tcl]
set limits [file join $project signoff spine.limits.toml]
set usage {usage: tclsh char/char.tcl LIMITS EXTRACTED_DIR LEF_DIR OUT_DIR CELL ...}

proc run_char {args} {
    run_script $::script {*}$args
}

# A full run starts many ngspice sessions, so the extracted folder is left
# empty and the run stops at the first cell's netlist. The run writes
# build/char under the current folder first, so it is made to run in a
# scratch folder.
proc char_scratch {} {
    set folder [makeDirectory char_run]
    file mkdir [file join $folder extracted]
    cd $folder
    return $folder
}

proc missing_netlist {folder cell} {
    return "char: no extracted netlist at [file normalize [file join $folder extracted $cell.spice]]"
}

test script-one-cell {one cell is accepted and stops at its missing netlist} -setup {
    set start [pwd]
    set folder [char_scratch]
} -body {
    lassign [run_char $limits extracted lef lib spine_inv_unit] status output
    list $status $output [file isfile [file join $folder build char tt header.spice]]
} -cleanup {
    cd $start
    removeDirectory char_run
} -result [list 1 [missing_netlist [file join [temporaryDirectory] char_run] spine_inv_unit] 1]

test script-four-cells {the Makefile's four cells are accepted} -setup {
    set start [pwd]
    set folder [char_scratch]
} -body {
    run_char $limits extracted lef lib spine_inv_unit spine_inv_slice spine_nand2_unit spine_nor2_unit
} -cleanup {
    cd $start
    removeDirectory char_run
} -result [list 1 [missing_netlist [file join [temporaryDirectory] char_run] spine_inv_unit]]

test script-gated {the clock-gated cell is accepted and stops at its missing netlist} -setup {
    set start [pwd]
    set folder [char_scratch]
} -body {
    run_char $limits extracted lef lib spine_gated_chain4
} -cleanup {
    cd $start
    removeDirectory char_run
} -result [list 1 [missing_netlist [file join [temporaryDirectory] char_run] spine_gated_chain4]]

test script-no-cell {a run with no cell gives the usage line} -setup {
    set start [pwd]
    set folder [char_scratch]
} -body {
    list {*}[run_char $limits extracted lef lib] [file exists [file join $folder build]]
} -cleanup {
    cd $start
    removeDirectory char_run
} -result [list 2 $usage 0]

cleanupTests
