# Test suite runner

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

# Pick the scratch folder
#
# A -tmpdir on the command line comes later in the configure call, so it wins.
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch $env(TMPDIR)
} else {
    set scratch [file join [file dirname $here] build tests]
}
file mkdir $scratch

tcltest::configure -testdir $here -tmpdir $scratch {*}$argv
puts "tests: scratch folders go in [tcltest::temporaryDirectory]"
exit [tcltest::runAllTests]
