# Test suite runner

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

source [file join $here scratch.tcl]

# A -tmpdir on the command line comes later in the configure call, so it wins.
tcltest::configure -testdir $here -tmpdir [scratch_folder] {*}$argv
puts "tests: scratch folders go in [tcltest::temporaryDirectory]"
exit [tcltest::runAllTests]
