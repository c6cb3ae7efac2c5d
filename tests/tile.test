# Tile placement without Magic

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout slice.tcl]
source [file join [file dirname $here] layout cell.tcl]

# Record placements, paint and labels in place of Magic
# Each cell's bounding box is given by the test, as Magic would read it
# from the cell's .mag file.
namespace eval ::magic {
    variable box {0 0 0 0}
    variable shapes {}
    variable labels {}
    variable uses {}
    variable bounds {}
    variable last ""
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
proc ::box {args} {
    if {$args eq "values"} {
        return $::magic::box
    }
    ::magic::box {*}$args
}
proc ::addpath {folder} {}
proc ::getcell {name child cx cy parent px py} {
    lassign [dict get $::magic::bounds $name] left bottom right top
    set ::magic::last [llength $::magic::uses]
    lappend ::magic::uses [dict create cell $name id "" x $px y $py \
        box [list [expr {$left + $px}] [expr {$bottom + $py}] [expr {$right + $px}] [expr {$top + $py}]]]
}
proc ::identify {id} {
    lset ::magic::uses $::magic::last [dict replace [lindex $::magic::uses $::magic::last] id $id]
}
proc ::select {args} {
    if {$args eq "top cell"} {
        set boxes [lmap use $::magic::uses {dict get $use box}]
        set ::magic::box [list \
            [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]] \
            [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]] \
            [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]] \
            [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]]
        return
    }
    lassign $args - id
    foreach use $::magic::uses {
        if {[dict get $use id] eq $id} {
            set ::magic::box [dict get $use box]
            return
        }
    }
    error "no use $id"
}

# Place one driver of a given bounding box beside the column
proc place {driver bounds} {
    set ::magic::shapes {}
    set ::magic::labels {}
    set ::magic::uses {}
    set ::magic::bounds [dict create $driver $bounds spine_column64 {0 -0.24 3.68 174.32}]
    cell::tile $driver spine_column64
}

# Give a shape or label with its numbers to two places
proc rounded {items} {
    lmap value $items {
        if {[string is double -strict $value]} {
            format %.2f $value
        } else {
            set value
        }
    }
}

proc labels_of {text} {
    lmap label $::magic::labels {
        if {[lindex $label 0] ne $text} continue
        rounded [lrange $label 1 end]
    }
}

puts "tile: placements of chain4, spine_skew4 and spine_inv1 beside the column, in a stand-in for Magic"

test tile-chain4-column {the column's spine lands on chain4's output stripe} -body {
    place spine_chain4 {0 -0.24 25.24 8.40}
    lmap use $::magic::uses {list [dict get $use cell] [dict get $use id] [format %.2f [dict get $use x]]}
} -result {{spine_chain4 driver 0.00} {spine_column64 column 24.64}}

test tile-inv1-column {the column follows spine_inv1's narrower width} -body {
    place spine_inv1 {0 -0.24 3.68 8.40}
    format %.2f [dict get [lindex $::magic::uses 1] x]
} -result 3.08

test tile-skew4-column {the column's spine lands on spine_skew4's output stripe} -body {
    place spine_skew4 {0 -0.24 27.00 8.40}
    lmap use $::magic::uses {list [dict get $use cell] [dict get $use id] [format %.2f [dict get $use x]]}
} -result {{spine_skew4 driver 0.00} {spine_column64 column 26.40}}

test tile-rows {row0_out and row63_out name the column's near and far output stripes} -body {
    place spine_chain4 {0 -0.24 25.24 8.40}
    list [labels_of row0_out] [labels_of row63_out] [llength [lsearch -all -glob $::magic::labels row*]]
} -result {{{metal2 27.72 0.30 28.32 2.42}} {{metal2 27.72 171.66 28.32 173.78}} 2}

test tile-ports {A, VSS and VDD are labelled on paint of their own} -body {
    place spine_chain4 {0 -0.24 25.24 8.40}
    set painted [lmap shape $::magic::shapes {rounded $shape}]
    lmap text {A VSS VDD} {
        set label [lindex [labels_of $text] 0]
        list $text [expr {$label in $painted}] $label
    }
} -result {{A 1 {metal2 0.00 0.30 0.60 1.50}} {VSS 1 {metal1 0.00 -0.24 25.24 0.24}} {VDD 1 {metal1 0.00 2.48 25.24 2.96}}}

test tile-short-column {a column of 32 rows names its far row row31_out} -body {
    set ::magic::shapes {}
    set ::magic::labels {}
    set ::magic::uses {}
    set ::magic::bounds [dict create spine_chain4 {0 -0.24 25.24 8.40} spine_column64 {0 -0.24 3.68 87.28}]
    cell::tile spine_chain4 spine_column64
    lmap label $::magic::labels {
        if {![string match row* [lindex $label 0]]} continue
        lindex $label 0
    }
} -result {row0_out row31_out}

cleanupTests
