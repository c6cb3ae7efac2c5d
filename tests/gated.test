# Gated driver floorplan without Magic

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout slice.tcl]
source [file join [file dirname $here] layout cell.tcl]

# Record what the layout procs paint, label and mark as ports in place of Magic
namespace eval ::magic {
    variable box {}
    variable shapes {}
    variable labels {}
    variable classes {}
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
proc ::magic::port {args} {
    if {[lindex $args 0] eq "class"} {
        dict set ::magic::classes [lindex $::magic::labels end 0] [lindex $args 1]
    }
}

# Forget what was drawn
proc clear {} {
    set ::magic::shapes {}
    set ::magic::labels {}
    set ::magic::classes {}
}

# Draw one gated driver
proc draw {{pairs {4 15 56}}} {
    clear
    cell::gated $pairs GCLK
}

# Give the labels of one text, rounded to 1 nm
proc labels_of {text} {
    lmap label $::magic::labels {
        if {[lindex $label 0] ne $text} continue
        list [lindex $label 1] {*}[lmap value [lrange $label 2 end] {format %.3f $value}]
    }
}

# Give every rectangle of one layer, rounded to 1 nm
proc shapes_of {layer} {
    lmap shape $::magic::shapes {
        if {[lindex $shape 0] ne $layer} continue
        lmap value [lrange $shape 1 end] {format %.3f $value}
    }
}

# Give the bottom and top of every rectangle of one layer from x1 to x2
proc spans_at {layer x1 x2} {
    lmap shape [shapes_of $layer] {
        lassign $shape left bottom right top
        if {abs($left - $x1) > 1e-6 || abs($right - $x2) > 1e-6} continue
        list $bottom $top
    }
}

# Join overlapping or touching spans and give the pieces
proc joined {spans} {
    set pieces {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span bottom top
        if {[llength $pieces] && $bottom <= [lindex $pieces end 1] + 1e-6} {
            lset pieces end 1 [expr {max([lindex $pieces end 1], $top)}]
        } else {
            lappend pieces [list $bottom $top]
        }
    }
    lmap piece $pieces {lmap value $piece {format %.3f $value}}
}

# Tell whether two rectangles overlap or come closer than a spacing
proc near {a b spacing} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 + $spacing - 1e-6 && $bx1 < $ax2 + $spacing - 1e-6 &&
          $ay1 < $by2 + $spacing - 1e-6 && $by1 < $ay2 + $spacing - 1e-6}
}

puts "gated: floorplan of spine_gated_chain4 and its slice primitives, painted into a stand-in for Magic"

test gated-stages {the first column is as wide as the latch needs, and later stages spread over three slices} -body {
    draw
    list [lmap stage $cell::stages {format %.2f [dict get $stage width]}] \
        [lmap stage [lrange $cell::stages 1 end] {dict get $stage rows}]
} -result {{5.14 3.24 4.56 10.72} {{2 1 1} {5 5 5} {19 19 18}}}

test gated-abut {each stage starts one stripe width before the last one ends} -body {
    draw
    set wrong {}
    set right [dict get [lindex $cell::stages 0] width]
    foreach stage [lrange $cell::stages 1 end] {
        if {abs([dict get $stage x] - ($right - 0.60)) > 1e-6} {
            lappend wrong $stage
        }
        set right [expr {[dict get $stage x] + [dict get $stage width]}]
    }
    list $wrong [format %.2f $right]
} -result {{} 21.86}

test gated-ports {CLK, GATE and GCLK are labelled on met2 and the rails on met1} -body {
    draw
    lmap text {CLK GATE GCLK VDD VSS} {
        lsort -unique [lmap label [labels_of $text] {lindex $label 0}]
    }
} -result {metal2 metal2 metal2 metal1 metal1}

test gated-classes {CLK and GATE are inputs and GCLK an output} -body {
    draw
    lmap text {CLK GATE GCLK VDD VSS} {dict get $::magic::classes $text}
} -result {input input output bidirectional bidirectional}

test gated-driver-classes {a driver's A is still an input and its X an output} -body {
    clear
    cell::driver {3 9 26 73} X
    lmap text {A X} {dict get $::magic::classes $text}
} -result {input output}

test gated-clk {CLK is a short stripe at the left edge of the bottom slice} -body {
    draw
    labels_of CLK
} -result {{metal2 0.000 0.300 0.600 1.500}}

test gated-clk-only-bottom {the left edge carries met2 in the bottom and top slices only, none in the clock inverters' slice} -body {
    draw
    spans_at metal2 0.0 0.6
} -result {{0.300 1.500} {5.740 7.860}}

test gated-clk-jog {CLK's jog ends over the NAND2's A contact on the middle track} -body {
    draw
    spans_at metal2 0.6 [expr {[slice::center 1] + 0.16}]
} -result {{0.900 1.220}}

test gated-gate {GATE is a stripe at the left edge of the latch's slice} -body {
    draw
    labels_of GATE
} -result {{metal2 0.000 5.740 0.600 7.860}}

test gated-gclk {GCLK runs over all three slices at the right edge} -body {
    draw
    labels_of GCLK
} -result {{metal2 21.260 0.300 21.860 7.860}}

test gated-shared-stripes {every stage's output stripe runs over all three slices} -body {
    draw
    lmap stage $cell::stages {
        set right [expr {[dict get $stage x] + [dict get $stage width]}]
        spans_at metal2 [expr {$right - 0.60}] $right
    }
} -result {{{0.300 7.860}} {{0.300 7.860}} {{0.300 7.860}} {{0.300 7.860}}}

test gated-crossing {clkd rises from the clock inverters to the latch, and e from the NAND2's B contact to the latch} -body {
    draw
    set clkd [dict get [slice::latch_plan] clkd]
    set e [dict get [slice::latch_plan] e]
    list [spans_at metal2 [expr {$clkd - 0.16}] [expr {$clkd + 0.16}]] \
        [spans_at metal2 [expr {$e - 0.16}] [expr {$e + 0.16}]]
} -result {{{4.770 6.660}} {{0.900 7.330}}}

test gated-poly-crossing {the A gate's poly runs on into the clock inverters, and the clkb gate's on into the latch} -body {
    draw
    list [joined [spans_at poly 1.765 1.915]] [joined [spans_at poly 1.325 1.475]]
} -result {{{0.105 5.335} {5.545 8.050}} {{0.105 1.225} {2.830 8.050}}}

test gated-rails {the rail pieces alternate VSS and VDD and cover the whole width} -body {
    draw
    list [lmap label [labels_of VSS] {lrange $label 2 3}] [lmap label [labels_of VDD] {lrange $label 2 3}]
} -result {{{-0.240 21.860} {5.200 21.860}} {{2.480 21.860} {7.920 21.860}}}

test gated-straps {each column gets one met3 strap of each supply} -body {
    draw
    llength [shapes_of metal3]
} -result 8

test gated-strap-pads {the straps' met2 pads keep 0.14 um from every other met2 shape} -body {
    draw
    set pads {}
    set others {}
    foreach shape [shapes_of metal2] {
        lassign $shape left bottom right top
        if {abs($right - $left - 0.40) < 1e-6 && abs($top - $bottom - 0.40) < 1e-6} {
            lappend pads $shape
        } else {
            lappend others $shape
        }
    }
    set found {}
    foreach pad $pads {
        foreach other $others {
            if {[near $pad $other 0.14]} {
                lappend found $pad $other
            }
        }
    }
    list [llength $pads] $found
} -result {16 {}}

test gated-over-full {a gated chain whose stage 4 would put 31 pairs in one slice is refused} -body {
    draw {4 15 91}
} -returnCodes error -result {91 finger pairs over 3 slices put more than 30 in one slice}

test gated-too-few {a gated chain whose stage 2 cannot fill three slices is refused} -body {
    draw {2 15 56}
} -returnCodes error -result {2 finger pairs cannot fill 3 slices}

puts "gated: slice primitives"

# Draw into one slice at the origin and give what was drawn
proc in_slice {script {mirrored 0}} {
    clear
    slice::at 0 0 $mirrored
    uplevel 1 $script
}

test primitive-plan {the latch's first column is 5.14 um wide, with e on the NAND2's B column} -body {
    set plan [slice::latch_plan]
    list [dict get $plan width] [format %.2f [dict get $plan e]] [format %.2f [dict get $plan latch]] [format %.2f [dict get $plan latchb]]
} -result {5.140 2.94 2.57 4.33}

test primitive-terminal-rail {a rail stripe reaches past the middle of both rails} -body {
    in_slice {slice::terminal 1.18 rail}
    list [shapes_of locali] [shapes_of viali]
} -result {{{1.095 -0.085 1.265 0.805} {1.095 1.360 1.265 2.805}} {{1.095 -0.085 1.265 0.085} {1.095 2.635 1.265 2.805}}}

test primitive-terminal-inner-rail {an inner rail stripe keeps its li and contacts on its own side of each rail} -body {
    in_slice {slice::terminal 1.18 inner_rail}
    list [shapes_of locali] [shapes_of viali]
} -result {{{1.095 0.000 1.265 0.805} {1.095 1.360 1.265 2.720}} {{1.095 0.000 1.265 0.170} {1.095 2.550 1.265 2.720}}}

test primitive-terminal-split {a split stripe leaves the middle track free} -body {
    in_slice {slice::terminal 1.18 split}
    set found {}
    foreach shape [shapes_of locali] {
        if {[near $shape [list 1.01 0.975 1.35 1.145] 0.17]} {
            lappend found $shape
        }
    }
    list [llength [shapes_of locali]] $found
} -result {2 {}}

test primitive-terminal-kind {a stripe of an unknown kind is refused} -body {
    in_slice {slice::terminal 1.18 source}
} -returnCodes error -result {a stripe is rail, inner_rail, drain or split, not 'source'}

test primitive-clock-pair {the clock pair has two gates, one input contact and its output via at stripe 2} -body {
    in_slice {slice::clock_pair}
    list [llength [shapes_of polycont]] [shapes_of via1] \
        [lmap shape [shapes_of poly] {if {[lindex $shape 3] - [lindex $shape 1] > 2} {lindex $shape 0} else continue}]
} -result {1 {{1.930 0.380 2.190 0.640}} {1.325 1.765}}

test primitive-latch-contacts {the latch feeds clkd, latch and latchb through poly contacts and leaves clkb to the slice below} -body {
    in_slice {slice::latch}
    lmap shape [shapes_of polycont] {format %.2f [expr {([lindex $shape 0] + [lindex $shape 2]) / 2.0}]}
} -result {2.06 2.57 4.33}

test primitive-latch-vias {GATE meets its stripe twice at the tap column, clkd lands at stripe 2 and e leaves at stripe 0 and the B column} -body {
    in_slice {slice::latch}
    lmap shape [shapes_of via1] {
        lassign $shape left bottom right top
        format "%.2f %.2f" [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}]
    }
} -result {{2.06 1.06} {0.30 0.51} {0.30 2.19} {2.94 0.51} {1.18 1.73}}

test primitive-latch-spacing {no two met1 shapes of the latch come within 0.14 um unless they touch} -body {
    in_slice {slice::latch}
    set metal [shapes_of metal1]
    set found {}
    for {set i 0} {$i < [llength $metal]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $metal]} {incr j} {
            set a [lindex $metal $i]
            set b [lindex $metal $j]
            if {[near $a $b 0.14] && ![near $a $b 0]} {
                lappend found $a $b
            }
        }
    }
    set found
} -result {}

test primitive-gate2-width {a NAND2 drawn wider carries its output strap and via to the right edge} -body {
    in_slice {slice::gate2 nand 5.14}
    lindex [shapes_of via1] end
} -result {4.710 1.600 4.970 1.860}

test primitive-gate2-narrow {a NAND2 narrower than its fingers need is refused} -body {
    in_slice {slice::gate2 nand 4.0}
} -returnCodes error -result {a two-input gate needs 4.120 um, not 4.0 um}

test primitive-gate2-default {a NAND2 at its own width paints what it painted before the width was given} -body {
    in_slice {slice::gate2 nand}
    set default $::magic::shapes
    in_slice {slice::gate2 nand [slice::width 4]}
    expr {$::magic::shapes eq $default}
} -result 1

cleanupTests
