# Liberty figures against hand figures

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] checks charcheck.tcl]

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

proc case_netlist {name} {
    charcheck::netlist [file join $::cases $name] spine_inv_unit
}

# Work out the case netlist from the formula
# Cox is 3.9 eps0 over toxe in fF/um2. The overlaps are cgso plus twice cgdo
# in fF/um, since the drain swings the other way.
set cox_n [expr {3.9 * 8.8541878128e-12 / 4.148e-9 * 1e3}]
set cox_p [expr {3.9 * 8.8541878128e-12 / 4.23e-9 * 1e3}]
set gate_n [expr {$cox_n * 0.5 * 0.15 + 3 * 2.449068e-10 * 1e9 * 0.5}]
set gate_p [expr {$cox_p * 1.0 * 0.15 + 3 * 5.248925e-11 * 1e9 * 1.0}]
set case_gates [expr {$gate_n + $gate_p}]
set case_wiring [expr {0.2 + 0.3}]

puts "charcheck: reading cases in $cases, hand figure [format %.4f [expr {$case_gates + $case_wiring}]] fF"

# Sum the input capacitance
test input-total {two gates and two wiring capacitors on A make the total} -body {
    dict get [charcheck::input_fF [case_netlist charcheck_inverter.spice] A] total_fF
} -match approx -result [expr {$case_gates + $case_wiring}]

test input-parts {the capacitor off A and the one inside A are left out} -body {
    dict get [charcheck::input_fF [case_netlist charcheck_inverter.spice] A] wiring_fF
} -match approx -result 0.5

test input-gates {the gate sum is the two devices} -body {
    set found [charcheck::input_fF [case_netlist charcheck_inverter.spice] A]
    list [dict get $found gate_fF] [dict get $found wiring_fF]
} -match approx -result [list $case_gates $case_wiring]

# Refuse bad netlists
test netlist-missing {a netlist that does not exist fails} -body {
    case_netlist charcheck_no_such_cell.spice
} -returnCodes error -match glob -result {no extracted netlist at *charcheck_no_such_cell.spice}

test netlist-other-cell {a netlist of another cell fails} -body {
    charcheck::netlist [file join $cases charcheck_inverter.spice] spine_nand2_unit
} -returnCodes error -match glob -result {*holds spine_inv_unit, not spine_nand2_unit}

test netlist-no-gate {a netlist with no device on A fails} -body {
    charcheck::input_fF [case_netlist charcheck_no_gate.spice] A
} -returnCodes error -match glob -result {no gate on net A in *}

test netlist-garbled-capacitor {a capacitor value that is not a number fails} -body {
    case_netlist charcheck_garbled_cap.spice
} -returnCodes error -match glob -result {*capacitor value is not a number*}

# Judge capacitance ratios
test capacitance-high-inside {a ratio just under 1.3 passes} -body {
    charcheck::compare 1.2999 1.0 $charcheck::capacitance_band
} -match approx -result 1.2999

test capacitance-high-past {a ratio just over 1.3 fails} -body {
    charcheck::compare 1.3001 1.0 $charcheck::capacitance_band
} -returnCodes error -result {ratio 1.3001 lies outside 0.7 to 1.3}

test capacitance-low-inside {a ratio just over 0.7 passes} -body {
    charcheck::compare 0.7001 1.0 $charcheck::capacitance_band
} -match approx -result 0.7001

test capacitance-low-past {a ratio just under 0.7 fails} -body {
    charcheck::compare 0.6999 1.0 $charcheck::capacitance_band
} -returnCodes error -result {ratio 0.6999 lies outside 0.7 to 1.3}

test capacitance-double {a factor of 2 either way fails} -body {
    list [catch {charcheck::compare 6.4 3.2 $charcheck::capacitance_band}] \
        [catch {charcheck::compare 1.6 3.2 $charcheck::capacitance_band}]
} -result {1 1}

test capacitance-band-code {a ratio outside the band fails with its own error code} -body {
    catch {charcheck::compare 2.0 1.0 $charcheck::capacitance_band} message options
    dict get $options -errorcode
} -result {CHARCHECK BAND}

test compare-not-number {a figure that is not a number fails apart from the band} -body {
    catch {charcheck::compare nan 1.0 $charcheck::capacitance_band} message options
    list $message [dict get $options -errorcode]
} -result {{the measured figure must be a positive number, not 'nan'} NONE}

test compare-zero-hand {a hand figure of zero fails} -body {
    charcheck::compare 1.0 0 $charcheck::capacitance_band
} -returnCodes error -result {the reference figure must be a positive number, not '0'}

# Judge slope ratios
test slope-high-inside {a ratio just under 1.33 passes} -body {
    charcheck::compare 1.3299 1.0 $charcheck::slope_band
} -match approx -result 1.3299

test slope-high-past {a ratio just over 1.33 fails} -body {
    charcheck::compare 1.3301 1.0 $charcheck::slope_band
} -returnCodes error -result {ratio 1.3301 lies outside 0.75 to 1.33}

test slope-low-inside {a ratio just over 0.75 passes} -body {
    charcheck::compare 0.7501 1.0 $charcheck::slope_band
} -match approx -result 0.7501

test slope-low-past {a ratio just under 0.75 fails} -body {
    charcheck::compare 0.7499 1.0 $charcheck::slope_band
} -returnCodes error -result {ratio 0.7499 lies outside 0.75 to 1.33}

test slope-double {a factor of 2 either way fails} -body {
    list [catch {charcheck::compare 8.6 4.3 $charcheck::slope_band}] \
        [catch {charcheck::compare 2.15 4.3 $charcheck::slope_band}]
} -result {1 1}

# Check the edges
test edges-right {each slope next to its own device's prediction passes} -body {
    set distances [charcheck::edges 4.3 5.5 4.4 5.4]
    list {*}[dict get $distances fall] {*}[dict get $distances rise]
} -match approx -result [list [expr {abs(log(4.3 / 4.4))}] [expr {abs(log(4.3 / 5.4))}] \
    [expr {abs(log(5.5 / 5.4))}] [expr {abs(log(5.5 / 4.4))}]]

test edges-swapped {predictions given in the swapped order fail} -body {
    charcheck::edges 4.3 5.5 5.4 4.4
} -returnCodes error -match glob -result {the fall slope 4.300 ps/fF lies * from the pull-down prediction 5.400 and * from the pull-up prediction 4.400}

test edges-rise-wrong {a rise slope nearer the pull-down prediction fails} -body {
    charcheck::edges 4.3 4.5 4.4 5.4
} -returnCodes error -match glob -result {the rise slope 4.500 ps/fF lies *}

test edges-code {a swapped pair fails with its own error code} -body {
    catch {charcheck::edges 4.3 5.5 5.4 4.4} message options
    dict get $options -errorcode
} -result {CHARCHECK EDGE}

test edges-equal {predictions equally near a slope fail} -body {
    charcheck::edges 5.0 5.0 5.0 5.0
} -returnCodes error -match glob -result {the fall slope *}

# Predict a slope
test hand-slope {0.9 V over an average of 180 uA is 5 ps/fF} -body {
    charcheck::hand_slope 1.8 2.0e-4 1.6e-4
} -match approx -result 5.0

test hand-slope-zero {a current of zero fails} -body {
    charcheck::hand_slope 1.8 2.0e-4 0
} -returnCodes error -result {the current at half the supply must be a positive number, not '0'}

# Read the Liberty file
test library-tt {the case library has ns, pF and the tt corner} -body {
    charcheck::library [reader::read [file join $cases charcheck_inv.lib]] tt
} -result {}

test library-other-corner {a library of another corner fails} -body {
    charcheck::library [reader::read [file join $cases charcheck_inv.lib]] ss
} -returnCodes error -match glob -result {*has default_operating_conditions 'tt', not 'ss'}

test library-femtofarad {a library in fF fails} -body {
    set text [string map {"(1, pf)" "(1, ff)"} [bench::slurp [file join $cases charcheck_inv.lib]]]
    charcheck::library [reader::read [makeFile $text charcheck_inv_ff.lib]] tt
} -cleanup {
    removeFile charcheck_inv_ff.lib
} -returnCodes error -match glob -result {*has capacitive_load_unit '1 ff', not '1 pf'}

test pin-capacitance {the pin capacitance is read in fF} -body {
    charcheck::pin_fF [reader::read [file join $cases charcheck_inv.lib]] spine_inv_unit A
} -match approx -result 3.2

# Refuse bad pin capacitances
proc case_pin {name} {
    charcheck::pin_fF [reader::read [file join $::cases $name]] spine_inv_unit A
}

test pin-capacitance-zero {a pin capacitance of zero fails} -body {
    case_pin charcheck_zero_cap.lib
} -returnCodes error -result {the capacitance of spine_inv_unit pin A is '0.0', not a positive number}

test pin-capacitance-negative {a negative pin capacitance fails} -body {
    case_pin charcheck_negative_cap.lib
} -returnCodes error -result {the capacitance of spine_inv_unit pin A is '-0.0032', not a positive number}

test pin-capacitance-word-read {the reader passes a word for the capacitance through} -body {
    reader::attribute [reader::read [file join $cases charcheck_word_cap.lib]] spine_inv_unit A capacitance
} -result unknown

test pin-capacitance-word {a word for the pin capacitance fails} -body {
    case_pin charcheck_word_cap.lib
} -returnCodes error -result {the capacitance of spine_inv_unit pin A is 'unknown', not a positive number}

test table-slopes {the slopes between the two largest loads at 0.01 ns} -body {
    set tree [reader::read [file join $cases charcheck_inv.lib]]
    lmap kind {cell_fall cell_rise} {
        dict get [charcheck::table_slope [reader::table $tree spine_inv_unit Y A $kind]] slope
    }
} -match approx -result {4.4 5.5}

test table-one-load {a table with one load fails} -body {
    charcheck::table_slope {index_1 {0.01} index_2 {0.026} values {{0.13}}}
} -returnCodes error -result {the table has fewer than two loads}

# Write the deck and read its currents
test deck-instances {every copy maps the ports in the netlist's order} -body {
    set folder [makeDirectory charcheck_deck]
    set path [charcheck::deck $folder /kit/header.spice /cells/inv.spice spine_inv_unit {VDD VSS A Y}]
    lsearch -all -inline [split [bench::slurp $path] \n] X*
} -cleanup {
    removeDirectory charcheck_deck
} -result {{Xdown_full vdd 0 a_high y_down_full spine_inv_unit} {Xdown_half vdd 0 a_high y_down_half spine_inv_unit} {Xup_full vdd 0 a_low y_up_full spine_inv_unit} {Xup_half vdd 0 a_low y_up_half spine_inv_unit}}

test deck-sources {each output is held at its own level} -body {
    set folder [makeDirectory charcheck_deck]
    set path [charcheck::deck $folder /kit/header.spice /cells/inv.spice spine_inv_unit {A Y VDD VSS}]
    lsearch -all -inline [split [bench::slurp $path] \n] V*
} -cleanup {
    removeDirectory charcheck_deck
} -result {{Vdd vdd 0 {vdd}} {Va_high a_high 0 {vdd}} {Va_low a_low 0 0} {Vy_down_full y_down_full 0 {vdd}} {Vy_down_half y_down_half 0 {vdd/2}} {Vy_up_full y_up_full 0 0} {Vy_up_half y_up_half 0 {vdd/2}}}

test deck-unknown-port {a cell with a port the deck does not know fails} -body {
    charcheck::deck [file join [temporaryDirectory] charcheck_unused] header.spice inv.spice spine_inv_unit {A Y Z VDD VSS}
} -returnCodes error -result {spine_inv_unit has the port Z, but the deck knows only A, Y, VDD and VSS}

test deck-missing-port {a cell without a Y port fails} -body {
    charcheck::deck [file join [temporaryDirectory] charcheck_unused] header.spice inv.spice spine_inv_unit {A VDD VSS}
} -returnCodes error -result {spine_inv_unit has no port Y}

test currents-read {the four printed currents are read} -body {
    charcheck::currents "down_full = 2.212949e-04\ndown_half = 1.948012e-04\nup_full = 1.838804e-04\nup_half = 1.438320e-04\n"
} -result {down_full 2.212949e-04 down_half 1.948012e-04 up_full 1.838804e-04 up_half 1.438320e-04}

test currents-negative {a current against the expected direction fails} -body {
    charcheck::currents "down_full = 2.2e-04\ndown_half = 1.9e-04\nup_full = -1.8e-04\nup_half = 1.4e-04\n"
} -returnCodes error -match glob -result {the drain current up_full is -1.8e-04 A*}

test currents-missing {a current that ngspice did not print fails} -body {
    charcheck::currents "down_full = 2.2e-04\ndown_half = 1.9e-04\nup_full = 1.8e-04\n"
} -returnCodes error -result {ngspice printed no value for up_half}

cleanupTests
