# Gate feed comparison tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] study gatefeed.tcl]

proc read_case {name} {
    bench::slurp [file join $::cases $name]
}

puts "gatefeed: shorting a net and reading the delays"

# Short one net of one cell
test short-net {the gate net's resistors are shorted and nothing else changes} -body {
    bench::short_net [read_case short_net.spice] cell_rc cell_ideal A
} -result [join {
    {.subckt cell_ideal A Y VDD VSS}
    {X0 Y__1 A__1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15}
    {X1 Y__1 A__2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15}
    {R1 A A__1 1m}
    {R2 A__1 A__2 1m}
    {R3 Y Y__1 12}
    {R4 AB AB__1 5}
    {R5 A__2 AB 7}
    {C1 A__1 VSS 1f}
    {.ends cell_ideal}
} \n]

test short-net-other-net {another net can be shorted in the same cell} -body {
    lsearch -all -inline [split [bench::short_net [read_case short_net.spice] cell_rc cell_ideal Y] \n] R*
} -result {{R1 A A__1 327.5} {R2 A__1 A__2 64} {R3 Y Y__1 1m} {R4 AB AB__1 5} {R5 A__2 AB 7}}

test short-net-missing-cell {a cell that the netlist does not hold fails} -body {
    bench::short_net [read_case short_net.spice] cell_none cell_ideal A
} -returnCodes error -result {found no whole subcircuit cell_none}

test short-net-no-ends {a subcircuit that never ends fails} -body {
    bench::short_net [read_case short_net_open.spice] cell_rc cell_ideal A
} -returnCodes error -result {found no whole subcircuit cell_rc}

test short-net-no-resistor {a net with no resistor fails} -body {
    bench::short_net [read_case short_net.spice] cell_rc cell_ideal VDD
} -returnCodes error -result {subcircuit cell_rc has no resistor on its net VDD}

test short-net-garbled-name {a net name that is not a plain word fails} -body {
    bench::short_net [read_case short_net.spice] cell_rc cell_ideal A.*
} -returnCodes error -result {'A.*' is not a plain cell or net name}

test short-net-empty {an empty netlist fails} -body {
    bench::short_net "" cell_rc cell_ideal A
} -returnCodes error -result {found no whole subcircuit cell_rc}

# Read the delays from a run folder
proc fake_run {text} {
    set run [makeDirectory gatefeed_run]
    file mkdir [file join $run spec gatefeed tt]
    set channel [open [file join $run spec gatefeed tt command.log] w]
    puts -nonewline $channel $text
    close $channel
    return $run
}

test delays-read {all six delays are read} -body {
    gatefeed::delays [fake_run [read_case gatefeed_command.out]]
} -cleanup {
    removeDirectory gatefeed_run
} -result {old_out_rise_ps 130.61 old_out_fall_ps 117.78 new_out_rise_ps 80.65 new_out_fall_ps 69.18 ideal_out_rise_ps 78.92 ideal_out_fall_ps 67.24}

test delays-missing {a delay that was not printed fails} -body {
    gatefeed::delays [fake_run [string map {"ideal_out_fall_ps = 67.24" ""} [read_case gatefeed_command.out]]]
} -cleanup {
    removeDirectory gatefeed_run
} -returnCodes error -match glob -result {*command.log has no figure ideal_out_fall_ps}

test delays-garbled {a delay that is not a number fails} -body {
    gatefeed::delays [fake_run [string map {"new_out_rise_ps = 80.65" "new_out_rise_ps = nan"} [read_case gatefeed_command.out]]]
} -cleanup {
    removeDirectory gatefeed_run
} -returnCodes error -match glob -result {new_out_rise_ps in *command.log is 'nan', which is not a finite number}

test delays-no-run {a run folder with no output at tt fails} -setup {
    set run [makeDirectory gatefeed_run]
} -body {
    gatefeed::delays $run
} -cleanup {
    removeDirectory gatefeed_run
} -returnCodes error -match glob -result {the run in * has no output of bench gatefeed at tt}

cleanupTests
