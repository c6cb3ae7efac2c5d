# Liberty reader tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] char reader.tcl]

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

proc read_case {name} {
    reader::read [file join $::cases $name]
}

puts "char reader: reading cases in $cases"

# Read a good file
test read-cells {the cells of the NAND2 case} -body {
    reader::cells [read_case char_nand2.lib]
} -result {spine_nand2_unit}

test read-pins {signal pins in file order, without the power pins} -body {
    reader::pins [read_case char_nand2.lib] spine_nand2_unit
} -result {A B Y}

test read-arcs {one arc from each input, in file order} -body {
    reader::arcs [read_case char_nand2.lib] spine_nand2_unit Y
} -result {A B}

test read-attributes {pin and cell attributes} -body {
    set tree [read_case char_nand2.lib]
    list [reader::attribute $tree spine_nand2_unit B capacitance] \
        [reader::attribute $tree spine_nand2_unit Y function] \
        [reader::cell_attribute $tree spine_nand2_unit area]
} -result {0.0033 !(A&B) 11.26}

test read-missing-attribute {an attribute that the pin lacks fails} -body {
    reader::attribute [read_case char_nand2.lib] spine_nand2_unit A function
} -returnCodes error -match glob -result {no function on pin A of cell spine_nand2_unit in *char_nand2.lib}

test read-table {the indices and a corner value of cell_fall from B} -body {
    set table [reader::table [read_case char_nand2.lib] spine_nand2_unit Y B cell_fall]
    list [dict get $table index_1] [dict get $table index_2] [llength [dict get $table values]] \
        [lindex [dict get $table values] 2 3]
} -result {{0.01 0.06 0.25} {0.0005 0.004 0.012 0.02} 3 0.1095}

test read-power-table {a power table comes from internal_power} -body {
    lindex [dict get [reader::table [read_case char_nand2.lib] spine_nand2_unit Y A rise_power] values] 1 2
} -result 0.0026

test read-missing-table {a table that the arc lacks fails} -body {
    reader::table [read_case char_nor2_order.lib] spine_nor2_unit Y A rise_transition
} -returnCodes error -match glob -result {no rise_transition in the timing group*}

# Refuse bad files
test read-missing-file {a file that does not exist fails} -body {
    read_case char_no_such.lib
} -returnCodes error -match glob -result {no Liberty file at *char_no_such.lib}

test read-two-libraries {a second library group fails} -body {
    read_case char_two_libraries.lib
} -returnCodes error -match glob -result {*char_two_libraries.lib: expected one library group and nothing else}

test read-cell-on-top {a cell group in place of the library group fails} -body {
    read_case char_cell_on_top.lib
} -returnCodes error -match glob -result {*char_cell_on_top.lib: expected one library group and nothing else}

test read-attribute-on-top {an attribute in place of the library group fails} -body {
    read_case char_attribute_on_top.lib
} -returnCodes error -match glob -result {*char_attribute_on_top.lib: expected one library group and nothing else}

test read-unbalanced {a group that is never closed fails} -body {
    read_case char_unbalanced.lib
} -returnCodes error -match glob -result {*char_unbalanced.lib:2: unbalanced brace*}

test read-open-comment {a comment that never ends fails} -body {
    read_case char_open_comment.lib
} -returnCodes error -match glob -result {*char_open_comment.lib:14: unterminated comment}

test read-open-string {a string that runs past its line fails} -body {
    read_case char_open_string.lib
} -returnCodes error -match glob -result {*char_open_string.lib:20: unterminated string}

test read-bad-statement {an attribute without a colon fails} -body {
    read_case char_bad_statement.lib
} -returnCodes error -match glob -result {*char_bad_statement.lib:13: cannot parse area*}

test read-short-row {a row with one value too few fails} -body {
    reader::table [read_case char_short_row.lib] spine_inv_unit Y A cell_rise
} -returnCodes error -match glob -result {*char_short_row.lib:28: a row of the cell_rise table * has 3 values, index_2 has 4}

test read-unsorted-index {an index that repeats a value fails} -body {
    reader::table [read_case char_unsorted_index.lib] spine_inv_unit Y A cell_rise
} -returnCodes error -match glob -result {*char_unsorted_index.lib:25: index_1 of * is not strictly increasing (0.06 then 0.06)}

test read-nan {nan in the values fails} -body {
    reader::table [read_case char_nan.lib] spine_inv_unit Y A cell_rise
} -returnCodes error -match glob -result {*char_nan.lib:28: 'nan' in the values of * is not a finite number}

# Interpolate a table, rows by input transition and columns by load
set table {
    index_1 {0.02 0.1 0.3}
    index_2 {0.001 0.005 0.02}
    values {{0.010 0.020 0.060} {0.030 0.050 0.100} {0.080 0.110 0.170}}
}

test lookup-grid {a grid point gives its entry} -body {
    reader::lookup $table 0.1 0.02
} -match approx -result 0.100

test lookup-between {a point between grid points is bilinear} -body {
    # Row 0.1 gives 0.03 + 0.25 * 0.02 = 0.035 and row 0.3 gives 0.08 + 0.25 * 0.03 = 0.0875
    # at load 0.002, and slew 0.15 lies a quarter of the way: 0.035 + 0.25 * 0.0525
    reader::lookup $table 0.15 0.002
} -match approx -result 0.048125

test lookup-low-slew {a slew just below index_1 is refused} -body {
    reader::lookup $table 0.0199999 0.002
} -returnCodes error -match glob -result {the input transition 0.0199999 lies outside *}

test lookup-high-slew {a slew just above index_1 is refused} -body {
    reader::lookup $table 0.3000001 0.002
} -returnCodes error -match glob -result {the input transition 0.3000001 lies outside *}

test lookup-low-load {a load just below index_2 is refused} -body {
    reader::lookup $table 0.15 0.0009999
} -returnCodes error -match glob -result {the load 0.0009999 lies outside *}

test lookup-high-load {a load just above index_2 is refused} -body {
    reader::lookup $table 0.15 0.0200001
} -returnCodes error -match glob -result {the load 0.0200001 lies outside *}

test lookup-nan {a nan slew is refused} -body {
    reader::lookup $table nan 0.002
} -returnCodes error -result {the slew 'nan' is not a finite number}

cleanupTests
