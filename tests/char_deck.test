# Model header and deck writer tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set fixtures [file join $here fixtures]
set project [file dirname $here]
source [file join $project benches bench.tcl]
foreach file {corners header deck measure} {
    source [file join $project char $file.tcl]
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

# Compare two dicts of numbers key by key
proc approx_dict {expected actual} {
    if {[catch {dict keys $actual} keys] || $keys ne [dict keys $expected]} {
        return 0
    }
    approx [dict values $expected] [dict values $actual]
}
customMatch approx_dict approx_dict

# Give the lines of a deck between .control and .endc
proc control_lines {path} {
    set lines [split [string trim [bench::slurp $path]] \n]
    lrange $lines [lsearch -exact $lines .control]+1 [lsearch -exact $lines .endc]-1
}

# Give the first word of every control line but the set commands
proc control_words {path} {
    set words {}
    foreach line [control_lines $path] {
        if {[lindex $line 0] ne "set"} {
            lappend words [lindex $line 0]
        }
    }
    return $words
}

# Write the arc deck of a NAND2 from A over a 2 x 3 grid
proc nand2_arc {folder level} {
    deck::arc $folder spine_nand2_unit tt {A B Y VDD VSS} A [list B $level] Y {0.01 0.03} {0.001 0.003 0.006} 1.5 \
        [file join $folder header.spice] [file join $folder netlist.spice]
}

set corners [corners::read [file join $project signoff spine.limits.toml]]

puts "char deck: reading cases in $cases"

# Write the model header
foreach corner $corners {
    set name [dict get $corner name]
    test header-$name "the $name header matches the one that signoff wrote" -body {
        header::text $corner /opt/pdk
    } -result [bench::slurp [file join $fixtures signoff_header_$name.spice]]
}

# Find the kit
set saved_root [array get env PDK_ROOT]

test root-set {a root that holds sky130A is given back} -setup {
    set root [makeDirectory deck_root]
    file mkdir [file join $root sky130A]
    set env(PDK_ROOT) $root
} -body {
    expr {[header::pdk_root] eq $root}
} -cleanup {
    array unset env PDK_ROOT
    array set env $saved_root
    removeDirectory deck_root
} -result 1

test root-no-kit {a root without sky130A fails} -setup {
    set env(PDK_ROOT) [makeDirectory deck_root]
} -body {
    header::pdk_root
} -cleanup {
    array unset env PDK_ROOT
    array set env $saved_root
    removeDirectory deck_root
} -returnCodes error -result {PDK_ROOT does not name a folder that holds sky130A}

test root-unset {an unset PDK_ROOT fails} -setup {
    array unset env PDK_ROOT
} -body {
    header::pdk_root
} -cleanup {
    array set env $saved_root
} -returnCodes error -result {PDK_ROOT does not name a folder that holds sky130A}

# Read ports
test ports-order {ports in netlist order, in upper case} -body {
    deck::ports [file join $cases char_ports.spice] spine_nand2_unit
} -result {A B Y VDD VSS}

test ports-prefix {a cell whose name starts another's is found by its own name} -body {
    deck::ports [file join $cases char_ports.spice] spine_nand2_unit_wide
} -result {A B Y VDD VSS}

test ports-continued {a port list continued on a + line is read whole} -body {
    deck::ports [file join $cases char_ports_continued.spice] spine_nand2_unit
} -result {A B Y VDD VSS}

test ports-missing-cell {a cell that the netlist lacks fails} -body {
    deck::ports [file join $cases char_ports.spice] spine_nor2_unit
} -returnCodes error -match glob -result {*char_ports.spice holds no subcircuit spine_nor2_unit}

test ports-missing-file {a netlist that does not exist fails} -body {
    deck::ports [file join $cases char_no_such_netlist.spice] spine_nand2_unit
} -returnCodes error -match glob -result {no extracted netlist at *char_no_such_netlist.spice}

test node-names {the supplies map to vdd and ground, pins to lower case} -body {
    lmap port {VDD VSS A Y} {deck::node $port}
} -result {vdd 0 a y}

# Time one grid point
test timing-fast {10 ps: full 16.67 ps, step full / 20 below 1 ps} -body {
    deck::timing 0.01 1.5
} -match approx_dict -result {start 0.05 full 0.016666666666666667 edge 1.5666666666666667 stop 3.0833333333333335 step 0.0008333333333333333}

test timing-slow {30 ps: full 50 ps, step held at 1 ps} -body {
    deck::timing 0.03 1.5
} -match approx_dict -result {start 0.05 full 0.05 edge 1.6 stop 3.15 step 0.001}

test timing-step-below {11.9 ps is just under the 12 ps where the step reaches 1 ps} -body {
    dict get [deck::timing 0.0119 1.5] step
} -match approx -result 0.0009916666666666667

test timing-step-above {12.1 ps is just over it} -body {
    dict get [deck::timing 0.0121 1.5] step
} -match approx -result 0.001

test timing-fixed {a fixed step of 5 ps holds for a 10 ps and a 500 ps input alike} -body {
    list [dict get [deck::timing 0.01 1.5 0.005] step] [dict get [deck::timing 0.5 1.5 0.005] step]
} -match approx -result {0.005 0.005}

test timing-fixed-window {a fixed step leaves the window as it was} -body {
    dict remove [deck::timing 0.5 2 0.005] step
} -match approx_dict -result [dict remove [deck::timing 0.5 2] step]

# Write an arc deck
test arc-save {the deck keeps only the vectors that it writes, and solves with KLU} -setup {
    set folder [makeDirectory deck_arc]
} -body {
    nand2_arc $folder 1
    set lines [split [bench::slurp [file join $folder deck.spice]] \n]
    list [lsearch -inline $lines save*] [expr {[lsearch -exact $lines ".options klu"] < [lsearch -exact $lines .control]}]
} -cleanup {
    removeDirectory deck_arc
} -result {{save v(a) v(y) i(vdd) i(vin)} 1}

test arc-groups {a 2 x 3 grid gives six alterparam, reset, tran and wrdata groups} -setup {
    set folder [makeDirectory deck_arc]
} -body {
    nand2_arc $folder 1
    control_words [file join $folder deck.spice]
} -cleanup {
    removeDirectory deck_arc
} -result [list save {*}[lrepeat 6 alterparam alterparam alterparam reset tran wrdata]]

test arc-points {the points come back in row order, one file each} -setup {
    set folder [makeDirectory deck_arc]
} -body {
    lmap point [nand2_arc $folder 1] {
        list {*}[dict values [dict filter $point key i j slew load]] [file tail [dict get $point file]]
    }
} -cleanup {
    removeDirectory deck_arc
} -result {{0 0 0.01 0.001 point_0_0.txt} {0 1 0.01 0.003 point_0_1.txt} {0 2 0.01 0.006 point_0_2.txt} {1 0 0.03 0.001 point_1_0.txt} {1 1 0.03 0.003 point_1_1.txt} {1 2 0.03 0.006 point_1_2.txt}}

test arc-point-lines {each group sets its own point's times and load and writes its own file} -setup {
    set folder [makeDirectory deck_arc]
} -body {
    set points [nand2_arc $folder 1]
    set groups [lrange [control_lines [file join $folder deck.spice]] 5 end]
    set wrong {}
    foreach point $points {
        set group [lrange $groups 0 5]
        set groups [lrange $groups 6 end]
        dict with point {}
        set expected [list "alterparam full = ${full}n" "alterparam edge = ${edge}n" "alterparam load = ${load}p" \
            reset "tran 1p ${stop}n 0 ${step}n" "wrdata $file v(a) v(y) i(vdd) i(vin)"]
        if {$group ne $expected} {
            lappend wrong $group
        }
    }
    list $wrong [llength $groups]
} -cleanup {
    removeDirectory deck_arc
} -result {{} 0}

test arc-side-high {a side input at 1 sits at vdd, the related input ramps, the cell gets deck nodes} -setup {
    set folder [makeDirectory deck_arc]
} -body {
    nand2_arc $folder 1
    set lines [split [bench::slurp [file join $folder deck.spice]] \n]
    list [lsearch -all -inline -regexp $lines {^V(side_b|in) }] [lsearch -inline $lines Xdut*]
} -cleanup {
    removeDirectory deck_arc
} -result {{{Vin a 0 pwl(0 0 0.05n 0 {0.05n + full} {vdd} {edge} {vdd} {edge + full} 0)} {Vside_b b 0 {vdd}}} {Xdut a b y vdd 0 spine_nand2_unit}}

test arc-side-low {a side input at 0 sits at ground} -setup {
    set folder [makeDirectory deck_arc]
} -body {
    nand2_arc $folder 0
    lsearch -all -inline [split [bench::slurp [file join $folder deck.spice]] \n] {Vside_b *}
} -cleanup {
    removeDirectory deck_arc
} -result {{Vside_b b 0 0}}

# Write a leakage deck
test leakage-states-two {two inputs give four states, the first input most significant} -setup {
    set folder [makeDirectory deck_leakage]
} -body {
    deck::leakage $folder spine_nand2_unit tt 1.8 {A B Y VDD VSS} {A B} header.spice netlist.spice
} -cleanup {
    removeDirectory deck_leakage
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test leakage-states-three {three inputs give eight states, state 6 is 110} -setup {
    set folder [makeDirectory deck_leakage]
} -body {
    set states [deck::leakage $folder cell tt 1.8 {A B C Y VDD VSS} {A B C} header.spice netlist.spice]
    list [llength $states] [lindex $states 6]
} -cleanup {
    removeDirectory deck_leakage
} -result {8 {A 1 B 1 C 0}}

test leakage-prints {each state sets its levels and prints leak_N in order} -setup {
    set folder [makeDirectory deck_leakage]
} -body {
    deck::leakage $folder spine_nand2_unit tt 1.8 {A B Y VDD VSS} {A B} header.spice netlist.spice
    lrange [control_lines [file join $folder deck.spice]] 1 end
} -cleanup {
    removeDirectory deck_leakage
} -result [list \
    {alterparam level_a = 0} {alterparam level_b = 0} reset op {let leak_0 = -i(vdd)} {print leak_0} \
    {alterparam level_a = 0} {alterparam level_b = 1.8} reset op {let leak_1 = -i(vdd)} {print leak_1} \
    {alterparam level_a = 1.8} {alterparam level_b = 0} reset op {let leak_2 = -i(vdd)} {print leak_2} \
    {alterparam level_a = 1.8} {alterparam level_b = 1.8} reset op {let leak_3 = -i(vdd)} {print leak_3}]

test leakage-chosen {chosen states are written in their own order, each pin set in input order} -setup {
    set folder [makeDirectory deck_leakage]
} -body {
    set states [deck::leakage $folder cell tt 1.8 {CLK GATE GCLK VDD VSS} {CLK GATE} header.spice netlist.spice \
        {{GATE 1 CLK 0} {CLK 0 GATE 0}}]
    list $states [lrange [control_lines [file join $folder deck.spice]] 1 end]
} -cleanup {
    removeDirectory deck_leakage
} -result [list {{GATE 1 CLK 0} {CLK 0 GATE 0}} [list \
    {alterparam level_clk = 0} {alterparam level_gate = 1.8} reset op {let leak_0 = -i(vdd)} {print leak_0} \
    {alterparam level_clk = 0} {alterparam level_gate = 0} reset op {let leak_1 = -i(vdd)} {print leak_1}]]

test leakage-chosen-missing-pin {a chosen state that leaves an input unset fails} -setup {
    set folder [makeDirectory deck_leakage]
} -body {
    deck::leakage $folder cell tt 1.8 {CLK GATE GCLK VDD VSS} {CLK GATE} header.spice netlist.spice {{CLK 0}}
} -cleanup {
    removeDirectory deck_leakage
} -returnCodes error -result {the static state {CLK 0} does not set exactly the inputs CLK GATE}

test leakage-chosen-level {a chosen level of 2 fails} -setup {
    set folder [makeDirectory deck_leakage]
} -body {
    deck::leakage $folder cell tt 1.8 {CLK GATE GCLK VDD VSS} {CLK GATE} header.spice netlist.spice {{CLK 0 GATE 2}}
} -cleanup {
    removeDirectory deck_leakage
} -returnCodes error -result {the static state {CLK 0 GATE 2} sets GATE to '2', not 0 or 1}

# Run the decks on a stand-in cell
set standin [file join $cases char_standin.spice]
set standin_header [file join $cases char_standin_header.spice]

# Run a deck in ngspice and refuse any line that fails a session
proc run_deck {folder} {
    set log [file join $folder deck.out]
    exec ngspice -b [file join $folder deck.spice] > $log 2>@1
    set text [bench::slurp $log]
    foreach line [split $text \n] {
        if {[bench::fails $line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }
    return $text
}

puts "char deck: running ngspice in [temporaryDirectory]"

test run-arc {each point's input falls half a ramp after its own edge} -setup {
    set folder [makeDirectory deck_run]
} -body {
    set points [deck::arc $folder standin tt {A B Y VDD VSS} A {B 1} Y {0.01 0.03} {0.001 0.003} 0.2 \
        $standin_header $standin]
    run_deck $folder
    lmap point $points {
        set data [measure::read [dict get $point file] v(a)]
        set crossing [measure::crossing [dict get $data time] [dict get $data v(a)] 0.9 fall 0]
        expr {abs($crossing * 1e9 - [dict get $point edge] - [dict get $point full] / 2) < 1e-6}
    }
} -cleanup {
    removeDirectory deck_run
} -result {1 1 1 1}

test run-leakage {each leak_N is the supply current of state N} -setup {
    set folder [makeDirectory deck_run]
} -body {
    deck::leakage $folder standin tt 1.8 {A B Y VDD VSS} {A B} $standin_header $standin
    dict values [bench::values [run_deck $folder] {leak_0 leak_1 leak_2 leak_3}]
} -cleanup {
    removeDirectory deck_run
} -match approx -result {4.5e-6 3.6e-6 2.7e-6 1.8e-6}

cleanupTests
