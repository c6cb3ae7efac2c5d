# Test scratch folder

namespace eval scratch {
    variable project [file dirname [file dirname [file normalize [info script]]]]
}

# Pick TMPDIR when it is set, else build/tests under the project's root
proc scratch_folder {} {
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set folder $::env(TMPDIR)
    } else {
        set folder [file join $scratch::project build tests]
    }
    file mkdir $folder
    return $folder
}
