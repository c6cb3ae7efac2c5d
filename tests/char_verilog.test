# Verilog writer tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join [file dirname $here] char verilog.tcl]
source $script


proc read_case {name} {
    reader::read [file join $::cases $name]
}

# Copy corner cases into a fresh folder under the names that the command line reads
proc lib_folder {corners} {
    set folder [makeDirectory verilog_libs]
    foreach {corner name} $corners {
        file copy -force [file join $::cases $name] [file join $folder spine_$corner.lib]
    }
    return $folder
}

# Run the command line and return its exit code, output and error output
proc run_verilog {libdir outdir} {
    set errors [file join [temporaryDirectory] verilog_stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script $libdir $outdir 2> $errors} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    file delete $errors
    list $code $output $message
}

puts "char verilog: reading cases in $cases"

# Write modules from the cases
test module-inverter {the inverter case gives the expected text} -body {
    verilog::module [read_case char_inv_tt.lib] [read_case char_inv_ss.lib] [read_case char_inv_ff.lib] spine_inv_unit
} -result {// spine_inv_unit: written by char/verilog.tcl from tests/cases/char_inv_tt.lib, tests/cases/char_inv_ss.lib and tests/cases/char_inv_ff.lib
`timescale 1ns / 1ps
module spine_inv_unit (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.06390, 0.04927);
  endspecify
endmodule
}

test module-nand2 {the NAND2 case has its function and an arc from each input} -body {
    set tree [read_case char_nand2.lib]
    regexp -all -inline -line {^  assign .*$|^    \(.*$} [verilog::module $tree $tree $tree spine_nand2_unit]
} -result {{  assign Y = ~(A & B);} {    (A => Y) = (0.07148, 0.05496);} {    (B => Y) = (0.07935, 0.06094);}}

test module-pin-order {ports and arcs follow the Liberty order B, A} -body {
    set tree [read_case char_nor2_order.lib]
    set text [verilog::module $tree $tree $tree spine_nor2_unit]
    list [regexp -inline -line {^module .*$} $text] [regexp -all -inline -line {^  input \w+;$} $text] \
        [regexp -all -inline -line {^    \(\w+ => Y\)} $text]
} -result {{{module spine_nor2_unit (B, A, Y);}} {{  input B;} {  input A;}} {{    (B => Y)} {    (A => Y)}}}

test module-outside-ss {a tt delay outside the ss table's range fails} -body {
    verilog::module [read_case char_inv_tt.lib] [read_case char_inv_ss_slow.lib] [read_case char_inv_ff.lib] spine_inv_unit
} -returnCodes error -result {spine_inv_unit: the rise delay of A -> Y, 0.0639025 ns, lies outside the range 0.101 to 1.356 ns of the ss cell_rise table}

test module-load-outside {an FO4 load past the table's last load fails} -body {
    set tree [read_case char_inv_tt.lib]
    verilog::module $tree $tree $tree spine_inv_unit 0.06 8
} -returnCodes error -match glob -result {spine_inv_unit: the rise delay of A -> Y at tt: the load 0.0212 lies outside *}

# Write a driver's delays at its design load
proc lookup_ns {case kind load} {
    reader::lookup [reader::table [read_case $case] spine_inv_unit Y A $kind] 0.06 $load
}

test module-design-triple {a design load gives min:typ:max from the ff, tt and ss tables, each its own lookup} -body {
    set text [verilog::module [read_case char_inv_tt.lib] [read_case char_inv_ss.lib] [read_case char_inv_ff.lib] \
        spine_inv_unit 0.06 4 0.01]
    regexp -line {^    \(A => Y\) = \((\S+), (\S+)\);$} $text -> rise fall
    set wrong {}
    foreach kind {cell_rise cell_fall} triple [list $rise $fall] {
        foreach corner {ff tt ss} value [split $triple :] {
            set want [lookup_ns char_inv_$corner.lib $kind 0.01]
            if {abs($value - $want) > 5e-4 * $want} {
                lappend wrong $kind $corner $value $want
            }
        }
    }
    list [llength [split $rise :]] [llength [split $fall :]] $wrong
} -result {3 3 {}}

test module-design-order {the triple runs ff, tt, ss, so a slow ss table lands last} -body {
    set text [verilog::module [read_case char_inv_tt.lib] [read_case char_inv_ss_slow.lib] [read_case char_inv_ff.lib] \
        spine_inv_unit 0.06 4 0.01]
    regexp -line {^    \(A => Y\) = \(([^:]+):([^:]+):([^,]+),} $text -> low typical high
    expr {$low < $typical && $typical < $high && abs($high - [lookup_ns char_inv_ss_slow.lib cell_rise 0.01]) < 1e-4}
} -result 1

test module-design-outside {a design load past the tables' last load fails} -body {
    verilog::module [read_case char_inv_tt.lib] [read_case char_inv_ss.lib] [read_case char_inv_ff.lib] \
        spine_inv_unit 0.06 4 0.03
} -returnCodes error -match glob -result {spine_inv_unit: the rise delay of A -> Y at ff: the load 0.03 lies outside *}

test module-design-zero {a design load of zero fails} -body {
    set tree [read_case char_inv_tt.lib]
    verilog::module $tree $tree $tree spine_inv_unit 0.06 4 0
} -returnCodes error -result {spine_inv_unit: the design load (0) must be a positive number}

test module-design-word {a design load that is a word fails} -body {
    set tree [read_case char_inv_tt.lib]
    verilog::module $tree $tree $tree spine_inv_unit 0.06 4 nokit
} -returnCodes error -result {spine_inv_unit: the design load (nokit) must be a positive number}

test compile-design {iverilog compiles a model with min:typ:max delays} -setup {
    set folder [makeDirectory verilog_compile]
} -body {
    set path [file join $folder spine_inv_unit.v]
    set channel [open $path w]
    puts -nonewline $channel [verilog::module [read_case char_inv_tt.lib] [read_case char_inv_ss.lib] \
        [read_case char_inv_ff.lib] spine_inv_unit 0.06 4 0.01]
    close $channel
    exec iverilog -g2005 -o [file join $folder spine_inv_unit.vvp] $path 2>@1
} -cleanup {
    removeDirectory verilog_compile
} -match glob -result {*Choosing typ expression*}

# Convert functions
test function-xor {Liberty ranks ^ above &, so the writer brackets it} -body {
    verilog::expression {A^B&C} {A B C}
} -result {(A ^ B) & C}

test function-star {the Liberty * operator is refused} -body {
    verilog::expression {A*B} {A B}
} -returnCodes error -match glob -result {the Liberty operator '\*' is not supported*}

test function-unknown-pin {a name that is no input is refused} -body {
    verilog::expression {!(A&C)} {A B}
} -returnCodes error -result {C is not an input of the cell}

# Print delays
test number-edge {a delay on a table's smallest entry keeps the digits that hold it in range} -body {
    verilog::number 0.0101234 {0.0101234 0.2}
} -result 0.0101234

# Compile the output
test compile-inverter {iverilog compiles the inverter model} -setup {
    set folder [makeDirectory verilog_compile]
} -body {
    set path [file join $folder spine_inv_unit.v]
    set channel [open $path w]
    puts -nonewline $channel [verilog::module [read_case char_inv_tt.lib] [read_case char_inv_ss.lib] [read_case char_inv_ff.lib] spine_inv_unit]
    close $channel
    exec iverilog -g2005 -o [file join $folder spine_inv_unit.vvp] $path 2>@1
} -cleanup {
    removeDirectory verilog_compile
} -result {}

# Run the command line
test script-writes {the command line writes each cell and reports it} -setup {
    set libdir [lib_folder {tt char_inv_tt.lib ss char_inv_ss.lib ff char_inv_ff.lib}]
    set outdir [file join [temporaryDirectory] verilog_out]
} -body {
    lassign [run_verilog $libdir $outdir] code output message
    set channel [open [file join $outdir spine_inv_unit.v]]
    set text [read $channel]
    close $channel
    list $code [regexp -all -line {^verilog: spine_inv_unit, 1 arc, written to } $output] $message \
        [regexp -line -inline {^    \(.*$} $text]
} -cleanup {
    removeDirectory verilog_libs
    removeDirectory verilog_out
} -result {0 1 {} {{    (A => Y) = (0.06390, 0.04927);}}}

test script-missing-corner {a missing ff file exits 1 with a message} -setup {
    set libdir [lib_folder {tt char_inv_tt.lib ss char_inv_ss.lib}]
    set outdir [file join [temporaryDirectory] verilog_out]
} -body {
    lassign [run_verilog $libdir $outdir] code output message
    list $code $output [string match {verilog: no Liberty file at *spine_ff.lib} $message] [file exists $outdir]
} -cleanup {
    removeDirectory verilog_libs
} -result {1 {} 1 0}

cleanupTests
