# Figure reader tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] study figure.tcl]

# Build a fake run folder with one bench at tt
proc fake_run {} {
    set run [makeDirectory figure_run]
    file mkdir [file join $run spec column tt]
    file copy [file join $::here cases figure_command.out] [file join $run spec column tt command.log]
    return $run
}

puts "figure: reading fake runs in [temporaryDirectory]"

# Read figures
test read-figure {a printed figure is read} -setup {
    set run [fake_run]
} -body {
    figure::read $run column.H tt
} -cleanup {
    removeDirectory figure_run
} -result 6.400021e+01

test read-meas {a meas figure with from/to is read} -setup {
    set run [fake_run]
} -body {
    figure::read $run column.c_load tt
} -cleanup {
    removeDirectory figure_run
} -result 1.481293e-13

# Refuse what is not there
test missing-run {a run folder that does not exist fails} -setup {
    set run [fake_run]
} -body {
    figure::read [file join $run nothing] column.H tt
} -cleanup {
    removeDirectory figure_run
} -returnCodes error -match glob -result {the run in * has no output of bench column at tt}

test missing-corner {a corner the bench did not run fails} -setup {
    set run [fake_run]
} -body {
    figure::read $run column.H ss
} -cleanup {
    removeDirectory figure_run
} -returnCodes error -match glob -result {the run in * has no output of bench column at ss}

test missing-bench {a bench that did not run fails} -setup {
    set run [fake_run]
} -body {
    figure::read $run fanout.H tt
} -cleanup {
    removeDirectory figure_run
} -returnCodes error -match glob -result {the run in * has no output of bench fanout at tt}

test missing-name {a figure the bench did not print fails} -setup {
    set run [fake_run]
} -body {
    figure::read $run column.c_in tt
} -cleanup {
    removeDirectory figure_run
} -returnCodes error -match glob -result {*command.log has no figure c_in}

test nan-figure {a figure printed as nan fails} -setup {
    set run [fake_run]
} -body {
    figure::read $run column.duty tt
} -cleanup {
    removeDirectory figure_run
} -returnCodes error -match glob -result {duty in *command.log is 'nan', which is not a finite number}

# Refuse bad figure names
test name-no-bench {a name without a bench fails} -setup {
    set run [fake_run]
} -body {
    figure::read $run H tt
} -cleanup {
    removeDirectory figure_run
} -returnCodes error -result {figure 'H' is not BENCH.NAME}

test name-three-parts {a name with three parts fails} -setup {
    set run [fake_run]
} -body {
    figure::read $run column.H.tt tt
} -cleanup {
    removeDirectory figure_run
} -returnCodes error -result {figure 'column.H.tt' is not BENCH.NAME}

test name-empty-figure {a name that ends in a dot fails} -setup {
    set run [fake_run]
} -body {
    figure::read $run column. tt
} -cleanup {
    removeDirectory figure_run
} -returnCodes error -result {figure 'column.' is not BENCH.NAME}

test name-path {a name that climbs out of the run fails} -setup {
    set run [fake_run]
} -body {
    figure::read $run ../column.H tt
} -cleanup {
    removeDirectory figure_run
} -returnCodes error -result {figure '../column.H' is not BENCH.NAME}

cleanupTests
