# Liberty writer tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
source [file join $project char liberty.tcl]
source [file join $project char reader.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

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

set corner {name tt process tt vdd 1.80 temp 25}
set inverter {
    area 8.96 function "!A" output Y sense negative_unate inputs A
    slews {0.01 0.06} loads {0.001 0.003 0.026}
    capacitance {A {0.0021 0.0019}}
    leakage {{{A 0} 1.5e-12} {{A 1} 2.5e-12}}
    arcs {A {
        cell_rise {{0.021 0.034 0.15} {0.042 0.055 0.17}}
        rise_transition {{0.018 0.041 0.25} {0.036 0.052 0.26}}
        cell_fall {{0.015 0.026 0.11} {0.031 0.044 0.133}}
        fall_transition {{0.012 0.029 0.19} {0.027 0.038 0.2}}
        rise_power {{0.0012 0.0013 0.0015} {0.0016 0.0017 0.0019}}
        fall_power {{0.0008 0.0009 0.0011} {0.0012 0.0013 0.0014}}
    }}
}

# Write the one-cell library and read it back
set folder [makeDirectory liberty_out]
set path [file join $folder spine_tt.lib]
set channel [open $path w]
puts -nonewline $channel [liberty::text spine_tt $corner [dict create spine_inv_unit $inverter]]
close $channel
set tree [reader::read $path]
set library [dict create body [dict get $tree body]]

proc library_attribute {name} {
    reader::simple $::tree $::library $name "the library"
}

puts "char liberty: reading back $path"

test read-back {the reader finds the library, its cell and the pins} -body {
    list [dict get $tree name] [reader::cells $tree] [reader::pins $tree spine_inv_unit] [reader::arcs $tree spine_inv_unit Y]
} -result {spine_tt spine_inv_unit {A Y} A}

test capacitance {pin capacitance is the mean of the rising and falling figures} -body {
    lmap name {capacitance rise_capacitance fall_capacitance} {reader::attribute $tree spine_inv_unit A $name}
} -match approx -result {0.002 0.0021 0.0019}

test area {the area comes back} -body {
    reader::cell_attribute $tree spine_inv_unit area
} -match approx -result 8.96

test function {the output function comes back} -body {
    reader::attribute $tree spine_inv_unit Y function
} -result {!A}

test delay-table {cell_fall keeps its axes and the value at the second slew and third load} -body {
    set table [reader::table $tree spine_inv_unit Y A cell_fall]
    list {*}[dict get $table index_1] {*}[dict get $table index_2] [lindex [dict get $table values] 1 2]
} -match approx -result {0.01 0.06 0.001 0.003 0.026 0.133}

test power-table {rise_power keeps the value at the first slew and second load} -body {
    lindex [dict get [reader::table $tree spine_inv_unit Y A rise_power] values] 0 1
} -match approx -result 0.0013

test leakage {cell leakage is the mean over the states, in nW} -body {
    reader::cell_attribute $tree spine_inv_unit cell_leakage_power
} -match approx -result 0.002

test thresholds {delay thresholds at 50 %, slew thresholds at 20 % and 80 %} -body {
    lmap name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        library_attribute $name
    }
} -match approx -result {50 50 50 50 20 20 80 80 1.0}

test operating-conditions {the corner's supply and temperature} -body {
    list [library_attribute nom_voltage] [library_attribute nom_temperature] [library_attribute default_operating_conditions]
} -result {1.80 25.0 tt}

# Name static states
test when-low-high {A low and B high} -body {
    liberty::when {A 0 B 1}
} -result {!A&B}

test when-high-low {A high and B low} -body {
    liberty::when {A 1 B 0}
} -result {A&!B}

# Keep the other cells' text
test existing-cells {an inverter, a NAND2 and a driver come out as they did before the clock-gated cell} -body {
    set cells {}
    foreach line [split [string trim [read_text [file join $here cases char_liberty_cells.txt]]] \n] {
        dict set cells {*}$line
    }
    expr {[liberty::text spine_tt {name tt process tt vdd 1.80 temp 25} $cells] eq [read_text [file join $here cases char_liberty_cells.lib]]}
} -result 1

# Write a clock-gated cell and read it back
set gated {
    area 27.6 function "CLK&M0" output GCLK sense positive_unate inputs {CLK GATE}
    slews {0.01 0.06} loads {0.02 1.1}
    capacitance {CLK {0.005 0.0049} GATE {0.0047 0.0046}}
    leakage {{{CLK 0 GATE 0} 3.2e-8} {{CLK 0 GATE 1} 3.3e-8}}
    gate {clock CLK enable GATE node M0}
    constraints {
        slews {0.01 0.12 0.5}
        rise {
            setup {{-0.0104 0.0291 0.0936} {-0.0407 -0.0015 0.0598} {-0.0804 -0.0422 0.0303}}
            hold {{0.0105 -0.029 -0.0935} {0.0409 0.0016 -0.0596} {0.0805 0.0424 -0.0301}}
        }
        fall {
            setup {{0.0064 0.0412 0.0978} {-0.0097 0.0275 0.0747} {-0.0273 0.0218 0.0891}}
            hold {{-0.0063 -0.0411 -0.0977} {0.0099 -0.0273 -0.0746} {0.0275 -0.0216 -0.089}}
        }
    }
    arcs {CLK {
        cell_rise {{0.193 0.3} {0.207 0.314}}
        rise_transition {{0.0164 0.151} {0.0168 0.151}}
        cell_fall {{0.218 0.312} {0.237 0.331}}
        fall_transition {{0.0146 0.111} {0.0146 0.111}}
        rise_power {{0.386 0.415} {0.385 0.414}}
        fall_power {{0.348 0.394} {0.347 0.393}}
    }}
}
set gated_path [file join $folder spine_gated.lib]
set channel [open $gated_path w]
puts -nonewline $channel [liberty::text spine_tt $corner [dict create spine_inv_unit $inverter spine_gated_chain4 $gated]]
close $channel
set gated_tree [reader::read $gated_path]

puts "char liberty: reading back $gated_path"

test gated-cells {the clock-gated cell sits beside the inverter} -body {
    reader::cells $gated_tree
} -result {spine_inv_unit spine_gated_chain4}

test gated-style {the cell is an integrated clock gate that latches on the rising clock} -body {
    reader::cell_attribute $gated_tree spine_gated_chain4 clock_gating_integrated_cell
} -result latch_posedge

test gated-pins {the clock, enable and output pins, then the internal one} -body {
    lmap pin [reader::pins $gated_tree spine_gated_chain4] {
        list $pin [reader::attribute $gated_tree spine_gated_chain4 $pin direction]
    }
} -result {{CLK input} {GATE input} {GCLK output} {M0 internal}}

test gated-roles {each pin's clock-gating attribute} -body {
    list [reader::attribute $gated_tree spine_gated_chain4 CLK clock] \
        [reader::attribute $gated_tree spine_gated_chain4 CLK clock_gate_clock_pin] \
        [reader::attribute $gated_tree spine_gated_chain4 GATE clock_gate_enable_pin] \
        [reader::attribute $gated_tree spine_gated_chain4 GCLK clock_gate_out_pin] \
        [reader::attribute $gated_tree spine_gated_chain4 GCLK state_function] \
        [reader::attribute $gated_tree spine_gated_chain4 M0 internal_node]
} -result {true true true true CLK&M0 M0}

test gated-no-function {GCLK has a state function and no plain function} -body {
    reader::attribute $gated_tree spine_gated_chain4 GCLK function
} -returnCodes error -match glob -result {no function on pin GCLK of cell spine_gated_chain4 in *}

test gated-statetable {the latch is open while CLK is low} -body {
    set table [lindex [reader::groups [dict get [reader::cell_group $gated_tree spine_gated_chain4] body] statetable] 0]
    list [dict get $table args] [reader::simple $gated_tree $table table "the statetable"]
} -result {{{CLK GATE} M0} {L L : - : L, L H : - : H, H - : - : N}}

test gated-capacitance {GATE's capacitance is the mean of its rising and falling figures} -body {
    lmap name {capacitance rise_capacitance fall_capacitance} {reader::attribute $gated_tree spine_gated_chain4 GATE $name}
} -match approx -result {0.00465 0.0047 0.0046}

test gated-arcs {GCLK is timed from CLK alone, and GATE has no arc to it} -body {
    reader::arcs $gated_tree spine_gated_chain4 GCLK
} -result CLK

test gated-template {the constraint template puts CLK's transition on rows and GATE's on columns} -body {
    set template [lindex [reader::groups [dict get $gated_tree body] lu_table_template spine_gated_chain4_constraint] 0]
    list [reader::simple $gated_tree $template variable_1 template] [reader::simple $gated_tree $template variable_2 template]
} -result {related_pin_transition constrained_pin_transition}

test gated-setup-rise {the rising setup keeps its signs and its axes} -body {
    set table [reader::constraint $gated_tree spine_gated_chain4 GATE CLK setup_rising rise_constraint]
    concat [dict get $table index_1] [dict get $table index_2] [lindex [dict get $table values] 0] [lindex [dict get $table values] 2 1]
} -match approx -result {0.01 0.12 0.5 0.01 0.12 0.5 -0.0104 0.0291 0.0936 -0.0422}

test gated-hold-fall {the falling hold comes from the hold group, not the setup one} -body {
    lindex [dict get [reader::constraint $gated_tree spine_gated_chain4 GATE CLK hold_rising fall_constraint] values] 1
} -match approx -result {0.0099 -0.0273 -0.0746}

test gated-leakage {leakage is stated with CLK low only} -body {
    lmap group [reader::groups [dict get [reader::cell_group $gated_tree spine_gated_chain4] body] leakage_power] {
        reader::simple $gated_tree $group when "a leakage group"
    }
} -result {!CLK&!GATE !CLK&GATE}

test gated-inverter-unchanged {the inverter beside it keeps its own pins} -body {
    list [reader::pins $gated_tree spine_inv_unit] [reader::attribute $gated_tree spine_inv_unit Y function]
} -result {{A Y} !A}

# Read constraint tables
test constraint-delay-template {a constraint table on a delay template fails} -body {
    set text [string map {{rise_constraint (spine_gated_chain4_constraint)} {rise_constraint (spine_gated_chain4_delay)}} [read_text $gated_path]]
    reader::constraint [reader::parse swapped.lib $text] spine_gated_chain4 GATE CLK setup_rising rise_constraint
} -returnCodes error -match glob -result {swapped.lib:*: the template spine_gated_chain4_delay has variables input_net_transition and total_output_net_capacitance, not the related and the constrained pin's transitions}

test constraint-no-hold {a pin without a hold group fails} -body {
    set text [string map {hold_rising setup_falling} [read_text $gated_path]]
    reader::constraint [reader::parse nohold.lib $text] spine_gated_chain4 GATE CLK hold_rising fall_constraint
} -returnCodes error -result {no hold_rising group related to CLK on pin GATE of cell spine_gated_chain4 in nohold.lib}

test constraint-kind {a table kind that is no constraint fails} -body {
    reader::constraint $gated_tree spine_gated_chain4 GATE CLK setup_rising cell_rise
} -returnCodes error -result {unknown constraint table kind cell_rise}

removeDirectory liberty_out
cleanupTests
