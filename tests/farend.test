# Far-end node finder tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] benches bench.tcl]
source [file join [file dirname $here] benches farend.tcl]

proc gates_of {name cell net} {
    farend::gates [bench::slurp [file join $::cases $name.spice]] $cell $net
}

puts "farend: finding receiver gates in cases under $cases"

# Find gates in a good netlist
test far-row {row1_out's two devices give their two gate pieces of A} -body {
    gates_of farend_column farend_column row1_out
} -result {A__t4 A__t5}

test near-row {row0_out, a whole net with a continued device line, gives its gates} -body {
    gates_of farend_column farend_column row0_out
} -result {A__t1 A__t2}

test prefix-rows {row10_out and row1_outer are not pieces of row1_out} -body {
    lmap node {row1_out row1_out__t2 row10_out row1_outer} {farend::piece $node row1_out}
} -result {1 1 0 0}

test piece-net {a piece names its net before the double underscore} -body {
    lmap node {A A__t4 row63_out__label63xt3} {farend::net $node}
} -result {A A row63_out}

# Refuse what cannot be trusted
test missing-node {a net that no device drains fails} -body {
    gates_of farend_column farend_column row2_out
} -returnCodes error -result {no device in farend_column has its drain on row2_out}

test two-gate-nets {devices on row1_out gated from two nets fail} -body {
    gates_of farend_two_gates farend_two_gates row1_out
} -returnCodes error -result {the devices on row1_out in farend_two_gates have their gates on 2 nets: A, B}

test garbled-line {an element of an unknown kind fails} -body {
    gates_of farend_garbled farend_garbled row1_out
} -returnCodes error -result {line 12 of farend_garbled cannot be read: 'Q2 A__t4 A__t5 20.0'}

test short-device {a device line cut short fails} -body {
    gates_of farend_short_device farend_short_device row1_out
} -returnCodes error -result {line 9 of farend_short_device cannot be read: 'X5 row1_outer A__t7 VSS'}

test unended {a subcircuit without .ends fails} -body {
    gates_of farend_unended farend_unended row1_out
} -returnCodes error -result {subcircuit farend_unended has no .ends}

test other-cell {a netlist without the named subcircuit fails} -body {
    gates_of farend_column spine_column64 row63_out
} -returnCodes error -result {the netlist holds no subcircuit spine_column64}

test empty-file {an empty netlist fails} -body {
    farend::gates "" farend_column row1_out
} -returnCodes error -result {the netlist holds no subcircuit farend_column}

test bad-name {a net name that is no plain name fails} -body {
    gates_of farend_column farend_column {row1_out.*}
} -returnCodes error -result {'farend_column' and 'row1_out.*' must be plain cell and net names}

cleanupTests
