# Driver floorplan without Magic

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout slice.tcl]
source [file join [file dirname $here] layout cell.tcl]

# Record what the layout procs paint and label in place of Magic
namespace eval ::magic {
    variable box {}
    variable shapes {}
    variable labels {}
}
proc ::magic::box {values args} {
    set ::magic::box [lmap value $args {expr {$value}}]
}
proc ::magic::paint {layer} {
    lappend ::magic::shapes [list $layer {*}$::magic::box]
}
proc ::magic::label {text where layer} {
    lappend ::magic::labels [list $text $layer {*}$::magic::box]
}
proc ::magic::port {args} {}

# Draw one driver and give what was drawn
proc draw {pairs output {spread 0}} {
    set ::magic::shapes {}
    set ::magic::labels {}
    cell::driver $pairs $output $spread
}

# Give the labels of one text
proc labels_of {text} {
    lmap label $::magic::labels {
        if {[lindex $label 0] ne $text} continue
        lrange $label 1 end
    }
}

# Give every met2 rectangle that spans x1 to x2
proc stripes_at {x1 x2} {
    lmap shape $::magic::shapes {
        lassign $shape layer left bottom right top
        if {$layer ne "metal2" || abs($left - $x1) > 1e-6 || abs($right - $x2) > 1e-6} continue
        list $bottom $top
    }
}

puts "driver: floorplans of chain4, spine_inv1 and spine_inv_large, painted into a stand-in for Magic"

test driver-chain4-stages {chain4's stages take one slice, then three slices spread evenly} -body {
    draw {3 9 26 73} X
    lmap stage $cell::stages {dict get $stage rows}
} -result {3 {3 3 3} {9 9 8} {25 24 24}}

test driver-chain4-abut {each stage starts one stripe width before the last one ends} -body {
    draw {3 9 26 73} X
    set wrong {}
    set right 0.60
    foreach stage $cell::stages {
        if {abs([dict get $stage x] - ($right - 0.60)) > 1e-6} {
            lappend wrong $stage
        }
        set right [expr {[dict get $stage x] + [dict get $stage width]}]
    }
    list $wrong [format %.2f $right]
} -result {{} 25.24}

test driver-chain4-widths {each stage is as wide as its widest slice} -body {
    draw {3 9 26 73} X
    lmap stage $cell::stages {format %.2f [dict get $stage width]}
} -result {3.68 3.68 6.32 13.36}

test driver-input {stage 1's input stripe A stops at 1.50 um in the bottom slice} -body {
    draw {3 9 26 73} X
    labels_of A
} -result {{metal2 0.0 0.3 0.6 1.5}}

test driver-output {the output X spans all three slices at the right edge} -body {
    draw {3 9 26 73} X
    labels_of X
} -match glob -result {{metal2 24.64* 0.3 25.24* 7.86*}}

test driver-shared-stripes {every stage's output stripe runs over all three slices} -body {
    draw {3 9 26 73} X
    lmap stage $cell::stages {
        set right [expr {[dict get $stage x] + [dict get $stage width]}]
        stripes_at [expr {$right - 0.60}] $right
    }
} -match glob -result {{{0.3 7.86*}} {{0.3 7.86*}} {{0.3 7.86*}} {{0.3 7.86*}}}

test driver-rails {the rail pieces alternate VSS and VDD and cover the whole width} -body {
    draw {3 9 26 73} X
    list [lmap label [labels_of VSS] {format "%.2f %.2f" [lindex $label 2] [lindex $label 3]}] \
        [lmap label [labels_of VDD] {format "%.2f %.2f" [lindex $label 2] [lindex $label 3]}]
} -result {{{-0.24 25.24} {5.20 25.24}} {{2.48 25.24} {7.92 25.24}}}

test driver-straps {each stage gets one met3 strap of each supply} -body {
    draw {3 9 26 73} X
    llength [lsearch -all -index 0 $::magic::shapes metal3]
} -result 8

test driver-inv1 {spine_inv1 is one slice of three pairs under two fillers, output Y over all three} -body {
    draw {3} Y
    list [lmap stage $cell::stages {dict get $stage rows}] [labels_of A] [labels_of Y]
} -match glob -result {3 {{metal2 0.0 0.3 0.6 1.5}} {{metal2 3.08* 0.3 3.68* 7.86*}}}

test driver-spread {spine_inv_large spreads its one stage and its input over all three slices} -body {
    draw {26} Y 1
    list [lmap stage $cell::stages {dict get $stage rows}] [labels_of A]
} -match glob -result {{{9 9 8}} {{metal2 0.0 0.3 0.6 7.86*}}}

test driver-over-full {a stage of 91 pairs would put 31 in one slice and is refused} -body {
    draw {3 91} X
} -returnCodes error -result {91 finger pairs over 3 slices put more than 30 in one slice}

test driver-narrow-slice {a narrower slice of a stage is drawn to the stage's width} -body {
    set ::magic::shapes {}
    slice::at 0 0
    slice::fingers 24 [slice::width 25]
    set straps [lmap shape $::magic::shapes {
        lassign $shape layer left bottom right top
        if {$layer ne "metal1" || abs($bottom - 1.60) > 1e-6} continue
        format %.2f $right
    }]
    set straps
} -result 13.22

test driver-too-narrow {a slice narrower than its pairs need is refused} -body {
    slice::fingers 25 [slice::width 24]
} -returnCodes error -result {a slice of 25 pairs needs 13.360 um, not 12.920 um}

cleanupTests
