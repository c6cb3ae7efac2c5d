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

# Draw one slice of fingers and give what was drawn
proc fingers {counts {width ""}} {
    set ::magic::shapes {}
    slice::at 0 0
    slice::fingers $counts $width
    return $::magic::shapes
}

# Give every rectangle of one layer, rounded to 1 nm
proc shapes_of {layer} {
    lmap shape $::magic::shapes {
        if {[lindex $shape 0] ne $layer} continue
        lmap value [lrange $shape 1 end] {format %.3f $value}
    }
}

# Give the left edges of one layer's rectangles inside a band of y
proc lefts_in {layer bottom top} {
    lmap shape [shapes_of $layer] {
        lassign $shape left low - high
        if {$low < $bottom - 1e-6 || $high > $top + 1e-6} continue
        set left
    }
}

# Tell whether two rectangles overlap or come closer than a spacing
proc near {a b spacing} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 + $spacing - 1e-6 && $bx1 < $ax2 + $spacing - 1e-6 &&
          $ay1 < $by2 + $spacing - 1e-6 && $by1 < $ay2 + $spacing - 1e-6}
}

puts "driver: skewed stages with unequal nfet and pfet fingers"

test skew-stages {a skewed driver spreads each stage's nfet and pfet fingers apart, and keeps rows only for balanced stages} -body {
    draw {3 {11 7} {25 27} {83 50}} X
    lmap stage $cell::stages {
        list [dict get $stage nfet_rows] [dict get $stage pfet_rows] [dict exists $stage rows]
    }
} -result {{3 3 1} {{4 4 3} {3 2 2} 0} {{9 8 8} {9 9 9} 0} {{28 28 27} {17 17 16} 0}}

test skew-widths {each skewed stage is as wide as the larger count of its widest slice} -body {
    draw {3 {11 7} {25 27} {83 50}} X
    set last [lindex $cell::stages end]
    list [lmap stage $cell::stages {format %.2f [dict get $stage width]}] \
        [format %.2f [expr {[dict get $last x] + [dict get $last width]}]]
} -result {{3.68 4.12 6.32 14.68} 27.00}

test skew-balanced-rows {a balanced driver gives the same count in rows, nfet_rows and pfet_rows} -body {
    draw {3 9 26 73} X
    lmap stage $cell::stages {
        expr {[dict get $stage rows] eq [dict get $stage nfet_rows] && [dict get $stage rows] eq [dict get $stage pfet_rows]}
    }
} -result {1 1 1 1}

test skew-diffusions {each diffusion is as long as its own fingers} -body {
    lmap counts {{9 5} {5 9}} {
        fingers $counts
        list [shapes_of ndiff] [shapes_of pdiff]
    }
} -result {{{{1.035 0.235 5.285 0.785}} {{1.035 1.380 3.525 2.480}}} {{{1.035 0.235 3.525 0.785}} {{1.035 1.380 5.285 2.480}}}}

test skew-gates-n {gates beyond a shorter p-diffusion run from below the n-diffusion to the top of the poly bar} -body {
    fingers {9 5}
    lmap shape [shapes_of poly] {
        lassign $shape left bottom right top
        if {$right - $left > 0.2} continue
        list $bottom $top
    }
} -result {{0.105 2.610} {0.105 2.610} {0.105 2.610} {0.105 2.610} {0.105 2.610} {0.105 1.225} {0.105 1.225} {0.105 1.225} {0.105 1.225}}

test skew-gates-p {gates beyond a shorter n-diffusion run from the bottom of the poly bar to above the p-diffusion} -body {
    fingers {5 9}
    lmap shape [shapes_of poly] {
        lassign $shape left bottom right top
        if {$right - $left > 0.2} continue
        list $bottom $top
    }
} -result {{0.105 2.610} {0.105 2.610} {0.105 2.610} {0.105 2.610} {0.105 2.610} {0.895 2.610} {0.895 2.610} {0.895 2.610} {0.895 2.610}}

test skew-gate-spacing {no poly beyond the shorter diffusion comes within 0.075 um of it} -body {
    set found {}
    foreach counts {{9 5} {5 9} {28 17} {4 13}} {
        fingers $counts
        lassign $counts nfets pfets
        set short [expr {$nfets < $pfets ? "ndiff" : "pdiff"}]
        set end [expr {$slice::diff_x + 0.29 + $slice::finger_pitch * min($nfets, $pfets)}]
        set diffusion [lindex [shapes_of $short] 0]
        foreach shape [shapes_of poly] {
            if {[lindex $shape 0] >= $end - 1e-6 && [near $shape $diffusion 0.075]} {
                lappend found $counts $shape
            }
        }
    }
    set found
} -result {}

test skew-bar {the poly bar runs to the last gate of the longer diffusion} -body {
    lmap counts {{9 5} {5 9} 9} {
        fingers $counts
        lmap shape [shapes_of poly] {
            lassign $shape left bottom right top
            if {$right - $left < 0.2} continue
            set right
        }
    }
} -result {4.995 4.995 4.995}

test skew-contacts {stripes beyond the shorter diffusion are contacted on the longer one only} -body {
    lmap counts {{9 5} {5 9}} {
        fingers $counts
        list [llength [shapes_of ndiffc]] [llength [shapes_of pdiffc]] \
            [lindex [lsort -real [lmap shape [shapes_of ndiffc] {lindex $shape 2}]] end] \
            [lindex [lsort -real [lmap shape [shapes_of pdiffc] {lindex $shape 2}]] end]
    }
} -result {{10 6 5.225 3.465} {6 10 3.465 5.225}}

test skew-contacts-inside {every diffusion contact lies inside its own diffusion} -body {
    set found {}
    foreach counts {{9 5} {5 9} {30 1} {1 30}} {
        fingers $counts
        foreach kind {n p} {
            lassign [lindex [shapes_of ${kind}diff] 0] x1 y1 x2 y2
            foreach shape [shapes_of ${kind}diffc] {
                lassign $shape left bottom right top
                if {$left < $x1 + 0.06 - 1e-6 || $right > $x2 - 0.06 + 1e-6 || $bottom < $y1 || $top > $y2} {
                    lappend found $counts $kind $shape
                }
            }
        }
    }
    set found
} -result {}

test skew-drains {every drain stripe reaches the output track through its li and viali} -body {
    lmap counts {{9 5} {5 9}} {
        fingers $counts
        set drains [lefts_in viali {*}$slice::out_track]
        set bottoms [lmap left $drains {
            set found {}
            foreach shape [shapes_of locali] {
                lassign $shape x bottom - top
                if {$x == $left && $bottom < 1.645 && $top > 1.815} {
                    lappend found $bottom
                }
            }
            set found
        }]
        list $drains $bottoms
    }
} -result {{{1.535 2.415 3.295 4.175 5.055} {0.215 0.215 0.215 0.215 0.215}} {{1.535 2.415 3.295 4.175 5.055} {0.215 0.215 0.215 1.360 1.360}}}

test skew-sources {a source beyond the shorter diffusion runs to the longer diffusion's rail only} -body {
    lmap counts {{9 5} {5 9}} {
        fingers $counts
        list [lefts_in viali -0.085 0.085] [lefts_in viali 2.635 2.805]
    }
} -result {{{1.095 1.975 2.855 3.735 4.615} {1.095 1.975 2.855}} {{1.095 1.975 2.855} {1.095 1.975 2.855 3.735 4.615}}}

test skew-feeds {the poly bar is fed at every source stripe but the last, on either diffusion} -body {
    lmap counts {{9 5} {5 9} 9} {
        fingers $counts
        lefts_in polycont 0.975 1.145
    }
} -result {{0.215 1.095 1.975 2.855 3.735 4.615} {0.215 1.095 1.975 2.855 3.735 4.615} {0.215 1.095 1.975 2.855 3.735 4.615}}

test skew-equal-slice {equal counts paint exactly what one count paints} -body {
    set result {}
    foreach pairs {1 2 7 30} {
        lappend result [expr {[fingers [list $pairs $pairs]] eq [fingers $pairs]}]
        lappend result [expr {[fingers [list $pairs $pairs] 20.0] eq [fingers $pairs 20.0]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test skew-equal-driver {a driver of equal nfet and pfet counts draws exactly what the pair counts draw} -body {
    draw {3 9 26 73} X
    set pairs [list $::magic::shapes $::magic::labels $cell::stages]
    draw {{3 3} {9 9} {26 26} {73 73}} X
    expr {[list $::magic::shapes $::magic::labels $cell::stages] eq $pairs}
} -result 1

test skew-narrow-slice {a skewed slice narrower than its larger count needs is refused} -body {
    fingers {9 12} [slice::width 11]
} -returnCodes error -result {a slice of 9 nfet and 12 pfet fingers needs 7.640 um, not 7.200 um}

test skew-stage1 {a skewed stage 1 keeps one slice with its own counts} -body {
    draw {{2 5} {11 7}} X
    set first [lindex $cell::stages 0]
    list [dict get $first nfet_rows] [dict get $first pfet_rows] [format %.2f [dict get $first width]]
} -result {2 5 4.56}

# Refuse bad counts
test skew-zero {a stage of zero nfet fingers is refused} -body {
    draw {3 {0 7}} X
} -returnCodes error -result {finger counts must be whole numbers of at least 1, not '0'}

test skew-word {a stage whose pfet count is a word is refused} -body {
    draw {3 {11 many}} X
} -returnCodes error -result {finger counts must be whole numbers of at least 1, not 'many'}

test skew-three-counts {a stage of three counts is refused} -body {
    draw {3 {11 7 5}} X
} -returnCodes error -result {a stage takes one finger count or an nfet and a pfet count, not '11 7 5'}

test skew-over-full-nfet {91 nfet fingers would put 31 in one slice and are refused} -body {
    draw {3 {91 50}} X
} -returnCodes error -result {91 nfet fingers over 3 slices put more than 30 in one slice}

test skew-over-full-pfet {91 pfet fingers would put 31 in one slice and are refused} -body {
    draw {3 {50 91}} X
} -returnCodes error -result {91 pfet fingers over 3 slices put more than 30 in one slice}

test skew-too-few {two pfet fingers cannot fill three slices} -body {
    draw {3 {11 2}} X
} -returnCodes error -result {2 pfet fingers cannot fill 3 slices}

test skew-stage1-over-full {a one-slice stage 1 of 31 pfet fingers is refused} -body {
    draw {{3 31} 9} X
} -returnCodes error -result {31 pfet fingers over 1 slices put more than 30 in one slice}

test skew-full {a stage of 40 nfet and 80 pfet fingers is drawn} -body {
    draw {3 {11 7} {40 80} {83 50}} X
    set stage [lindex $cell::stages 2]
    list [dict get $stage nfet_rows] [dict get $stage pfet_rows] [format %.2f [dict get $stage width]]
} -result {{14 13 13} {27 27 26} 14.24}

cleanupTests
