# Verilog writer tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join [file dirname $here] char verilog.tcl]
source $script
source [file join [file dirname $here] layout sizes.tcl]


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

# Write a clock-gated cell's model
proc gated_module {{tt char_gated_tt.lib}} {
    verilog::gated [read_case $tt] [read_case char_gated_ss.lib] [read_case char_gated_ff.lib] spine_gated_chain4 0.06 0.5
}

# Give a case lib's text with some words replaced, read as a tree
proc changed_case {name map} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    reader::parse $name [string map $map $text]
}

test gated-body {the latch, the AND gate and the ports in Liberty order} -body {
    set lines [split [gated_module] \n]
    lrange $lines [lsearch -glob $lines module*] [lsearch -glob $lines {  assign*}]
} -result {{module spine_gated_chain4 (CLK, GATE, GCLK);} {  input CLK;} {  input GATE;} {  output GCLK;} {  reg M0;} {  always @(CLK or GATE)} {    if (!CLK)} {      M0 = GATE;} {  assign GCLK = CLK & M0;}}

# Compare each min:typ:max with its own lookup in the ff, tt and ss tables
proc triples_wrong {text load} {
    set wrong {}
    regexp -line {^    \(CLK => GCLK\) = \((\S+), (\S+)\);$} $text -> rise fall
    foreach kind {cell_rise cell_fall} triple [list $rise $fall] {
        foreach corner {ff tt ss} value [split $triple :] {
            set want [reader::lookup [reader::table [read_case char_gated_$corner.lib] spine_gated_chain4 GCLK CLK $kind] 0.06 $load]
            if {abs($value - $want) > 5e-4 * $want} {
                lappend wrong $kind $corner $value $want
            }
        }
    }
    foreach {event type kind} {posedge setup_rising rise_constraint posedge hold_rising rise_constraint
                                negedge setup_rising fall_constraint negedge hold_rising fall_constraint} {
        regexp -line "^    \\\$setuphold\\(posedge CLK, $event GATE, (\\S+), (\\S+)\\);\$" $text -> setup hold
        set triple [expr {$type eq "setup_rising" ? $setup : $hold}]
        foreach corner {ff tt ss} value [split $triple :] {
            set want [reader::lookup [reader::constraint [read_case char_gated_$corner.lib] spine_gated_chain4 GATE CLK $type $kind] 0.06 0.06]
            if {abs($value - $want) > 5e-4 * abs($want) + 1e-9} {
                lappend wrong $kind $type $corner $value $want
            }
        }
    }
    return $wrong
}

test gated-triples {the delays at the design load and the limits at 60 ps on both pins, ff:tt:ss} -body {
    triples_wrong [gated_module] 0.5
} -result {}

test gated-signed {a rising GATE's setup is negative at every corner and its hold positive} -body {
    regexp -line {^    \$setuphold\(posedge CLK, posedge GATE, (\S+), (\S+)\);$} [gated_module] -> setup hold
    list [lmap value [split $setup :] {expr {$value < 0}}] [lmap value [split $hold :] {expr {$value > 0}}]
} -result {{1 1 1} {1 1 1}}

test gated-specify-lines {one path and a setuphold for each GATE edge} -body {
    set lines [split [gated_module] \n]
    lmap line [lrange $lines [lsearch -exact $lines {  specify}]+1 [lsearch -exact $lines {  endspecify}]-1] {
        regsub -all {[-0-9.]+(:[-0-9.]+)+} $line N
    }
} -result {{    (CLK => GCLK) = (N, N);} {    $setuphold(posedge CLK, posedge GATE, N, N);} {    $setuphold(posedge CLK, negedge GATE, N, N);}}

test gated-design-outside {a design load past the tables' last load fails} -body {
    verilog::gated [read_case char_gated_tt.lib] [read_case char_gated_ss.lib] [read_case char_gated_ff.lib] spine_gated_chain4 0.06 1.2
} -returnCodes error -match glob -result {spine_gated_chain4: the rise delay of CLK -> GCLK at ff: the load 1.2 lies outside *}

test gated-slew-outside {a slew past the constraint tables' last slew fails} -body {
    set ff [changed_case char_gated_ff.lib {{"0.01, 0.12, 0.5"} {"0.01, 0.03, 0.05"}}]
    verilog::gated [read_case char_gated_tt.lib] [read_case char_gated_ss.lib] $ff spine_gated_chain4 0.06 0.5
} -returnCodes error -result {spine_gated_chain4: the setup_rising rise_constraint of GATE at ff: the input transition 0.06 lies outside the table's range 0.01 to 0.05}

test gated-negedge-style {a latch that gates on the falling clock fails} -body {
    set tt [changed_case char_gated_tt.lib {latch_posedge latch_negedge}]
    verilog::gated $tt [read_case char_gated_ss.lib] [read_case char_gated_ff.lib] spine_gated_chain4 0.06 0.5
} -returnCodes error -result {spine_gated_chain4: clock_gating_integrated_cell is latch_negedge, and only latch_posedge has a model here}

test gated-open-high {a statetable open while CLK is high fails} -body {
    set tt [changed_case char_gated_tt.lib {{"L L : - : L, L H : - : H, H - : - : N"} {"H L : - : L, H H : - : H, L - : - : N"}}]
    verilog::gated $tt [read_case char_gated_ss.lib] [read_case char_gated_ff.lib] spine_gated_chain4 0.06 0.5
} -returnCodes error -result {spine_gated_chain4: the statetable is not a latch of GATE into M0 that is open while CLK is low}

test gated-no-enable {a cell without an enable pin fails} -body {
    set tt [changed_case char_gated_tt.lib {{clock_gate_enable_pin : true;} {}}]
    verilog::gated $tt [read_case char_gated_ss.lib] [read_case char_gated_ff.lib] spine_gated_chain4 0.06 0.5
} -returnCodes error -result {spine_gated_chain4: 0 pins have clock_gate_enable_pin true, a clock-gated cell needs one}

test gated-no-hold {a library without the hold group fails} -body {
    set ss [changed_case char_gated_ss.lib {hold_rising setup_falling}]
    verilog::gated [read_case char_gated_tt.lib] $ss [read_case char_gated_ff.lib] spine_gated_chain4 0.06 0.5
} -returnCodes error -result {no hold_rising group related to CLK on pin GATE of cell spine_gated_chain4 in char_gated_ss.lib}

test gated-simulates {iverilog runs the model: GCLK follows CLK only while the latch holds 1} -setup {
    set folder [makeDirectory verilog_gated]
} -body {
    set path [file join $folder spine_gated_chain4.v]
    set channel [open $path w]
    puts -nonewline $channel [gated_module]
    puts $channel [join {
        "module bench;"
        "  reg CLK = 1, GATE = 0;"
        "  wire GCLK;"
        "  spine_gated_chain4 dut (CLK, GATE, GCLK);"
        "  initial begin"
        "    #10 CLK = 0; #10 $write(\"%b\", GCLK);"
        "    GATE = 1; #10 $write(\"%b\", GCLK);"
        "    CLK = 1; #10 $write(\"%b\", GCLK);"
        "    GATE = 0; #10 $write(\"%b\", GCLK);"
        "    CLK = 0; #10 $write(\"%b\", GCLK);"
        "    CLK = 1; #10 $display(\"%b\", GCLK);"
        "  end"
        "endmodule"} \n]
    close $channel
    exec iverilog -g2012 -o [file join $folder bench.vvp] $path 2>@1
    string trim [exec vvp -n [file join $folder bench.vvp]]
} -cleanup {
    removeDirectory verilog_gated
} -result 001100

test script-gated {the command line writes the clock-gated model at the design load} -setup {
    set libdir [lib_folder {tt char_gated_tt.lib ss char_gated_ss.lib ff char_gated_ff.lib}]
    set outdir [file join [temporaryDirectory] verilog_out]
} -body {
    lassign [run_verilog $libdir $outdir] code output message
    set channel [open [file join $outdir spine_gated_chain4.v]]
    set text [read $channel]
    close $channel
    list $code [regexp -all -line {^verilog: spine_gated_chain4, 1 arc, written to } $output] $message \
        [triples_wrong $text [expr {$::sizes::load_fF / 1000.0}]]
} -cleanup {
    removeDirectory verilog_libs
    removeDirectory verilog_out
} -result {0 1 {} {}}

cleanupTests
