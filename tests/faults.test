# Planted fault patches

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set patches [lsort [glob -directory [file join $here faults] *.patch]]

# Read the patch of every [[fault]] entry in the configuration
proc fault_patches {config} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    set found {}
    foreach entry [lrange [split [regsub -all {\[\[fault\]\]} $text \x00] \x00] 1 end] {
        if {![regexp -line {^patch = "([^"]+)"} $entry -> patch]} {
            error "a fault entry has no patch"
        }
        lappend found $patch
    }
    return $found
}

puts "faults: [llength $patches] patches in [file join $here faults]"

test faults-named {every patch is a fault entry of the configuration, and every entry's patch exists} -body {
    set entries [lsort [fault_patches [file join $project signoff spine.toml]]]
    set files [lmap path $patches {string range $path [string length $project/] end}]
    list [expr {$entries eq $files}] [llength $entries]
} -result {1 12}

foreach path $patches {
    set name [file rootname [file tail $path]]

    test faults-$name-says "$name says in its first line that it is a deliberate test bug" -body {
        set channel [open $path]
        set first [gets $channel]
        close $channel
        string match "Deliberate test bug*" $first
    } -result 1

    test faults-$name-applies "$name applies to a copy of the layout scripts and edits one driver" -setup {
        set copy [makeDirectory faults_copy]
        file copy [file join $project layout] $copy
    } -body {
        set output [exec patch -p1 -d $copy -i $path]
        regexp {^patching file layout/(spine_\w+)\.tcl$} [string trim $output] -> cell
        string match *_$cell $name
    } -cleanup {
        removeDirectory faults_copy
    } -result 1
}

cleanupTests
