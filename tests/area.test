# Area terms tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] study area.tcl]
source [file join [file dirname $here] char header.tcl]

proc approx {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-9 * abs($expected)}
}
customMatch approx approx

proc kit_case {lib lef cell} {
    area::kit_cell [file join $::cases $lib] [file join $::cases $lef] $cell
}

puts "area tests: reading cases in $cases"

# Count slices
test slices-one {a 3.20 um cell is one slice} -body {
    area::slices 3.200
} -result 1

test slices-three {a 8.64 um cell is three slices} -body {
    area::slices 8.640
} -result 3

test slices-column {the 174.56 um column is 64 slices} -body {
    area::slices 174.560
} -result 64

test slices-over {a height 0.01 um over one slice fails} -body {
    area::slices 3.21
} -returnCodes error -match glob -result {a height of 3.21 um is not a whole number*}

test slices-under {a height 0.01 um under one slice fails} -body {
    area::slices 3.19
} -returnCodes error -match glob -result {a height of 3.19 um is not a whole number*}

test slices-kit-row {a kit row without rails fails} -body {
    area::slices 2.72
} -returnCodes error -match glob -result {a height of 2.72 um*}

test slices-rails-only {the rails alone are no slice} -body {
    area::slices 0.48
} -returnCodes error -match glob -result {a height of 0.48 um*}

test slices-garbled {a height that is a word fails} -body {
    area::slices tall
} -returnCodes error -result {height 'tall' is not a number}

# Drawn cells on both terms
test cell-unit {2.80 um by one slice is 8.96 um2 with rails and 7.616 um2 on the kit's terms} -body {
    set found [area::cell [file join $cases char_area.lef] spine_inv_unit]
    list [dict get $found slices] [format %.4f [dict get $found signoff_um2]] [format %.4f [dict get $found kit_um2]]
} -result {1 8.9600 7.6160}

test cell-three {10 um by three slices is 86.4 um2 with rails and 81.6 um2 on the kit's terms} -body {
    set found [area::cell [file join $cases area_three_slices.lef] spine_chain_case]
    list [dict get $found slices] [format %.4f [dict get $found signoff_um2]] [format %.4f [dict get $found kit_um2]]
} -result {3 86.4000 81.6000}

test cell-missing {a LEF that does not exist fails} -body {
    area::cell [file join $cases area_no_such.lef] spine_inv_unit
} -returnCodes error -match glob -result {no LEF view at *area_no_such.lef}

test cell-garbled {a LEF whose SIZE is garbled fails} -body {
    area::cell [file join $cases char_area_garbled.lef] spine_inv_unit
} -returnCodes error -match glob -result {*gives no SIZE for spine_inv_unit}

test cell-kit-height {a kit cell's 2.72 um height is no drawn slice} -body {
    area::cell [file join $cases area_kit.lef] sky130_fd_sc_hd__clkbuf_16
} -returnCodes error -match glob -result {a height of 2.720 um*}

# signoff's figure against the LEF
test same-equal {signoff's figure equal to the LEF's passes} -body {
    area::same 8.96 8.96 spine_inv_unit
} -result 8.96

test same-inside {a figure 0.09 % over the LEF's passes} -body {
    area::same [expr {8.96 * 1.0009}] 8.96 spine_inv_unit
} -match approx -result [expr {8.96 * 1.0009}]

test same-over {a figure 0.11 % over the LEF's fails} -body {
    area::same [expr {8.96 * 1.0011}] 8.96 spine_inv_unit
} -returnCodes error -match glob -result {signoff's area of spine_inv_unit is * um2, but its LEF gives 8.9600 um2}

test same-under {a figure 0.11 % under the LEF's fails} -body {
    area::same [expr {8.96 / 1.0011}] 8.96 spine_inv_unit
} -returnCodes error -match glob -result {*but its LEF gives 8.9600 um2}

test same-kit-terms {the kit's terms in place of signoff's fail} -body {
    area::same 7.616 8.96 spine_inv_unit
} -returnCodes error -match glob -result {*but its LEF gives*}

test same-zero {a figure of zero fails} -body {
    area::same 0 8.96 spine_inv_unit
} -returnCodes error -result {signoff's area of spine_inv_unit is '0', not a positive number}

test same-garbled {a figure that is a word fails} -body {
    area::same null 8.96 spine_inv_unit
} -returnCodes error -result {signoff's area of spine_inv_unit is 'null', not a positive number}

# Kit cells from Liberty and LEF
test kit-clkbuf {the Liberty area and the LEF width with half rails} -body {
    set found [kit_case area_kit.lib area_kit.lef sky130_fd_sc_hd__clkbuf_16]
    list [dict get $found slices] [format %.3f [dict get $found kit_um2]] [format %.3f [dict get $found signoff_um2]]
} -result {1 25.024 29.440}

test kit-unquoted {a cell group named without quotes is found} -body {
    kit_case area_kit.lib area_kit.lef sky130_fd_sc_hd__clkbuf_16_tall
} -returnCodes error -match glob -result {*clkbuf_16_tall is 3.200 um tall*}

test kit-half-width {a Liberty area twice the LEF's fails} -body {
    kit_case area_kit.lib area_kit.lef sky130_fd_sc_hd__clkbuf_8
} -returnCodes error -match glob -result {the Liberty area of sky130_fd_sc_hd__clkbuf_8 is 25.024 um2, but its LEF gives 4.600 by 2.720 um}

# The LEF gives 9.20 x 2.72 = 25.024 um2, and the tolerance is 0.1 % of the Liberty area
test kit-under {a Liberty area 0.028 um2 under the LEF's fails} -body {
    kit_case area_kit.lib area_kit.lef sky130_fd_sc_hd__clkbuf_16_under
} -returnCodes error -result {the Liberty area of sky130_fd_sc_hd__clkbuf_16_under is 24.996 um2, but its LEF gives 9.200 by 2.720 um}

test kit-near {a Liberty area 0.023 um2 under the LEF's passes} -body {
    format %.3f [dict get [kit_case area_kit.lib area_kit.lef sky130_fd_sc_hd__clkbuf_16_near] kit_um2]
} -result 25.001

test kit-garbled {a Liberty area that is a word fails} -body {
    kit_case area_kit.lib area_kit.lef sky130_fd_sc_hd__clkbuf_16_garbled
} -returnCodes error -match glob -result {the Liberty area of *garbled is 'wide', not a positive number}

test kit-absent {a cell that the Liberty file lacks fails} -body {
    kit_case area_kit.lib area_kit.lef sky130_fd_sc_hd__clkbuf_4
} -returnCodes error -match glob -result {*holds 0 cell groups of sky130_fd_sc_hd__clkbuf_4, not one}

test kit-twice {a cell listed twice fails} -body {
    kit_case area_kit_twice.lib area_kit.lef sky130_fd_sc_hd__clkbuf_16
} -returnCodes error -match glob -result {*holds 2 cell groups of sky130_fd_sc_hd__clkbuf_16, not one}

test kit-open {a cell group that never closes fails} -body {
    kit_case area_kit_open.lib area_kit.lef sky130_fd_sc_hd__clkbuf_16
} -returnCodes error -match glob -result {*never closes the cell group of sky130_fd_sc_hd__clkbuf_16}

test kit-no-liberty {a Liberty file that does not exist fails} -body {
    kit_case area_no_such.lib area_kit.lef sky130_fd_sc_hd__clkbuf_16
} -returnCodes error -match glob -result {no Liberty file at *area_no_such.lib}

test kit-no-macro {a LEF without the cell fails} -body {
    kit_case area_kit.lib area_three_slices.lef sky130_fd_sc_hd__clkbuf_16
} -returnCodes error -match glob -result {*has no MACRO sky130_fd_sc_hd__clkbuf_16}

# The kit's own files, against 9.20 um by 2.72 um and by 3.20 um
test kit-installed {clkbuf_16 in the installed kit is 25.024 um2 and 29.44 um2 with half rails} -body {
    set library [file join [header::pdk_root] sky130A libs.ref sky130_fd_sc_hd]
    set found [area::kit_cell [file join $library lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
        [file join $library lef sky130_fd_sc_hd.lef] sky130_fd_sc_hd__clkbuf_16]
    list [format %.3f [dict get $found kit_um2]] [format %.3f [expr {9.20 * 2.72}]] \
        [format %.3f [dict get $found signoff_um2]] [format %.3f [expr {9.20 * 3.20}]]
} -result {25.024 25.024 29.440 29.440}

cleanupTests
