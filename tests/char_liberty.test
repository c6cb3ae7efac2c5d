# Liberty writer tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
source [file join $project char liberty.tcl]
source [file join $project char reader.tcl]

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

removeDirectory liberty_out
cleanupTests
