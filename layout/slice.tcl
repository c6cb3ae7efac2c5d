# Spine slice primitives

namespace eval slice {
    variable pitch 2.72

    # No diffusion may lie 15 um or more from a tap of its well (LU.2,
    # LU.3), and the taps sit at the slice's left end.
    variable pairs_max 30

    # vertical stack of one slice, VSS edge at 0
    variable rail_half 0.24
    variable ndiff {0.235 0.785}
    # The p-diffusion sits 0.045 um above the n-tap so that a poly contact
    # fits between the diffusions (0.19 um to ndiff, 0.235 um to pdiff).
    variable pdiff {1.38 2.48}
    variable gate {0.105 2.61}
    variable bar {0.895 1.225}
    variable ptap {0.20 0.74}
    variable ntap {1.335 2.435}
    variable ptap_cut {0.32 0.62}
    variable ntap_cut {1.475 2.315}
    variable nwell_bottom 1.14
    variable nwell_top 2.91
    variable track {0.975 1.145}
    variable strap {0.93 1.19}
    variable out_track {1.645 1.815}
    variable out_strap {1.60 1.86}
    variable inner_track {0.425 0.595}
    variable inner_strap {0.38 0.64}
    variable top_track {2.10 2.27}
    variable top_strap {2.03 2.34}

    # horizontal plan, input stripe at the left edge
    variable stripe_width 0.60
    variable tap_x 0.30
    # Keep the diffusion 0.65 um clear of the tap column. At the 0.27 um
    # minimum, the implants that Magic generates leave nsdm and psdm slivers
    # under 0.38 um that KLayout's deck rejects (nsdm.2, psdm.2).
    variable diff_x 1.035
    variable finger_pitch 0.44
    variable gate_length 0.15

    # port names that Magic marks as inputs
    variable inputs {A B CLK GATE}

    # current slice
    variable x0 0
    variable y0 0
    variable mirror 0
}

# Spread F finger pairs over a stack of slices as evenly as they go
# A skewed stage spreads its nfet and its pfet fingers apart, naming them
# in what.
proc slice::split {pairs slices {what "finger pairs"}} {
    variable pairs_max
    foreach {name value} [list $what $pairs slices $slices] {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "$name must be a whole number of at least 1, not '$value'"
        }
    }
    if {$pairs < $slices} {
        error "$pairs $what cannot fill $slices slices"
    }
    set base [expr {$pairs / $slices}]
    set extra [expr {$pairs % $slices}]
    if {$base + ($extra > 0) > $pairs_max} {
        error "$pairs $what over $slices slices put more than $pairs_max in one slice"
    }
    set result {}
    for {set i 0} {$i < $slices} {incr i} {
        lappend result [expr {$base + ($i < $extra ? 1 : 0)}]
    }
    return $result
}

# Read a stage's fingers as nfet and pfet counts
# One count means balanced pairs, two are the nfet and the pfet fingers.
proc slice::counts {counts} {
    if {[llength $counts] == 1} {
        set counts [list $counts $counts]
    } elseif {[llength $counts] != 2} {
        error "a stage takes one finger count or an nfet and a pfet count, not '$counts'"
    }
    foreach value $counts {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "finger counts must be whole numbers of at least 1, not '$value'"
        }
    }
    return $counts
}

# Width of a slice that holds F finger pairs, or n nfet and p pfet fingers
proc slice::width {pairs} {
    variable diff_x
    variable finger_pitch
    set fingers [tcl::mathfunc::max {*}[slice::counts $pairs]]
    return [format %.3f [expr {2 * $diff_x + 0.29 + $finger_pitch * $fingers}]]
}

# Choose the slice that later calls draw in
# A mirrored slice is flipped about its own middle, so it shares its
# VDD rail and n-well with the slice below it.
proc slice::at {x y {mirrored 0}} {
    variable x0 $x
    variable y0 $y
    variable mirror $mirrored
}

# Place the box in microns, quietly
proc slice::box {x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [format %.3f $value]
    }
    ::magic::box values {*}$values
}

# Paint one rectangle in slice coordinates
proc slice::paint {layer x1 y1 x2 y2} {
    variable x0
    variable y0
    variable mirror
    variable pitch
    if {$mirror} {
        lassign [list [expr {$pitch - $y2}] [expr {$pitch - $y1}]] y1 y2
    }
    slice::box [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
    ::magic::paint $layer
}

# Paint one rectangle in cell coordinates
proc slice::rect {layer x1 y1 x2 y2} {
    slice::box $x1 $y1 $x2 $y2
    ::magic::paint $layer
}

# Label a rectangle in cell coordinates, as a port when use is given
proc slice::label {text layer x1 y1 x2 y2 {use ""}} {
    variable inputs
    slice::box $x1 $y1 $x2 $y2
    ::magic::label $text c $layer
    if {$use ne ""} {
        ::magic::port make
        ::magic::port use $use
        ::magic::port class [expr {$use in {power ground} ? "bidirectional" : ($text in $inputs ? "input" : "output")}]
    }
}

# Rails, well and tap column of one slice
proc slice::frame {width} {
    variable rail_half
    variable pitch
    variable nwell_bottom
    variable nwell_top
    variable tap_x
    variable ptap
    variable ntap
    variable ptap_cut
    variable ntap_cut

    # rails
    slice::paint metal1 0 -$rail_half $width $rail_half
    slice::paint metal1 0 [expr {$pitch - $rail_half}] $width [expr {$pitch + $rail_half}]

    # well
    slice::paint nwell 0 $nwell_bottom $width $nwell_top

    # taps, strapped to their rails
    set left [expr {$tap_x - 0.085}]
    set right [expr {$tap_x + 0.085}]
    slice::paint psubdiff $left [lindex $ptap 0] $right [lindex $ptap 1]
    slice::paint psubdiffcont $left [lindex $ptap_cut 0] $right [lindex $ptap_cut 1]
    slice::paint locali $left -0.085 $right [expr {[lindex $ptap_cut 1] + 0.08}]
    slice::paint viali $left -0.085 $right 0.085
    slice::paint nsubdiff $left [lindex $ntap 0] $right [lindex $ntap 1]
    slice::paint nsubdiffcont $left [lindex $ntap_cut 0] $right [lindex $ntap_cut 1]
    slice::paint locali $left [expr {[lindex $ntap_cut 0] - 0.08}] $right [expr {$pitch + 0.085}]
    slice::paint viali $left [expr {$pitch - 0.085}] $right [expr {$pitch + 0.085}]
}

# Fingers of one inverter slice, gate fed along its length
# A slice drawn wider than its fingers need carries its output strap on to
# the stripe at its right edge. When the diffusions hold different counts,
# the shorter one ends at its own last stripe, and the gates beyond it are
# cut back to the poly bar so that they keep their spacing to its end.
proc slice::fingers {pairs {width ""}} {
    variable pitch
    variable ndiff
    variable pdiff
    variable gate
    variable bar
    variable track
    variable strap
    variable out_track
    variable out_strap
    variable tap_x
    variable diff_x
    variable finger_pitch
    variable gate_length
    variable stripe_width

    lassign [slice::counts $pairs] nfets pfets
    set fingers [expr {max($nfets, $pfets)}]
    if {$width eq ""} {
        set width [slice::width $pairs]
    } elseif {$width < [slice::width $pairs]} {
        set what [expr {$nfets == $pfets ? "$nfets pairs" : "$nfets nfet and $pfets pfet fingers"}]
        error "a slice of $what needs [slice::width $pairs] um, not $width um"
    }

    # diffusion, each as long as its own fingers
    slice::paint ndiff $diff_x [lindex $ndiff 0] [expr {$diff_x + 0.29 + $finger_pitch * $nfets}] [lindex $ndiff 1]
    slice::paint pdiff $diff_x [lindex $pdiff 0] [expr {$diff_x + 0.29 + $finger_pitch * $pfets}] [lindex $pdiff 1]

    # gates and the poly bar between the diffusions
    for {set i 0} {$i < $fingers} {incr i} {
        set left [expr {$diff_x + 0.29 + $finger_pitch * $i}]
        lassign $gate low high
        if {$i >= $nfets} {
            set low [lindex $bar 0]
        }
        if {$i >= $pfets} {
            set high [lindex $bar 1]
        }
        slice::paint poly $left $low [expr {$left + $gate_length}] $high
    }
    slice::paint poly [expr {$tap_x - 0.165}] [lindex $bar 0] [expr {$diff_x + 0.29 + $finger_pitch * ($fingers - 1) + $gate_length}] [lindex $bar 1]

    # input stack under the left stripe
    set left [expr {$tap_x - 0.085}]
    set right [expr {$tap_x + 0.085}]
    slice::paint polycont $left [lindex $track 0] $right [lindex $track 1]
    slice::paint locali $left [lindex $bar 0] $right [lindex $bar 1]
    slice::paint viali $left [lindex $track 0] $right [lindex $track 1]
    slice::paint metal1 [expr {$tap_x - 0.16}] 0.90 [expr {$tap_x + 0.16}] 1.22
    slice::paint via1 [expr {$tap_x - 0.13}] 0.93 [expr {$tap_x + 0.13}] 1.19

    # source and drain stripes, contacted along their width on every
    # diffusion that they cross
    set first_drain {}
    set last_feed $tap_x
    for {set j 0} {$j <= $fingers} {incr j} {
        set left [expr {$diff_x + 0.06 + $finger_pitch * $j}]
        set right [expr {$left + 0.17}]
        set nfet [expr {$j <= $nfets}]
        set pfet [expr {$j <= $pfets}]
        if {$nfet} {
            slice::paint ndiffc $left [expr {[lindex $ndiff 0] + 0.06}] $right [expr {[lindex $ndiff 1] - 0.06}]
        }
        if {$pfet} {
            slice::paint pdiffc $left [expr {[lindex $pdiff 0] + 0.06}] $right [expr {[lindex $pdiff 1] - 0.06}]
        }
        if {$j % 2} {
            # drain joins its halves and the output strap
            set bottom [expr {($nfet ? [lindex $ndiff 0] : [lindex $pdiff 0]) - 0.02}]
            slice::paint locali $left $bottom $right [expr {[lindex $pdiff 1] + 0.02}]
            slice::paint viali $left [lindex $out_track 0] $right [lindex $out_track 1]
            if {$first_drain eq ""} {
                set first_drain $left
            }
        } else {
            # source runs to its rail
            if {$nfet} {
                slice::paint locali $left -0.085 $right [expr {[lindex $ndiff 1] + 0.02}]
                slice::paint viali $left -0.085 $right 0.085
            }
            if {$pfet} {
                slice::paint locali $left [expr {[lindex $pdiff 0] - 0.02}] $right [expr {$pitch + 0.085}]
                slice::paint viali $left [expr {$pitch - 0.085}] $right [expr {$pitch + 0.085}]
            }

            # Feed the bar from the gate strap in the gap that the source
            # leaves between its halves. The li pad is as tall as the contact,
            # so it keeps 0.17 um from the source li above and below.
            if {$j < $fingers} {
                slice::paint polycont $left [lindex $track 0] $right [lindex $track 1]
                slice::paint locali [expr {$left - 0.085}] [lindex $track 0] [expr {$right + 0.085}] [lindex $track 1]
                slice::paint viali $left [lindex $track 0] $right [lindex $track 1]
                set last_feed [expr {$left + 0.085}]
            }
        }
    }

    # gate strap from the input stack over the slice
    slice::paint metal1 [expr {$tap_x - 0.16}] [lindex $strap 0] [expr {$last_feed + 0.145}] [lindex $strap 1]

    # output strap over the p-diffusion to the right stripe
    set out_x [expr {$width - $stripe_width / 2.0}]
    slice::paint metal1 [expr {$first_drain - 0.06}] [lindex $out_strap 0] [expr {$out_x + 0.16}] [lindex $out_strap 1]
    slice::paint via1 [expr {$out_x - 0.13}] [lindex $out_strap 0] [expr {$out_x + 0.13}] [lindex $out_strap 1]
}

# Two-input gate of unit drive on one slice
# The series devices take four fingers (two a transistor) on one diffusion
# and the parallel devices one finger each on the other. The series row's
# inner stripes join on a met1 track over that row, and the output crosses
# between the rows on an li jog from stripe 2 to stripe 3. Each input is fed
# by one poly contact on the middle track, A at stripe 1 and B at stripe 4.
# A slice drawn wider carries the output strap on to its right edge.
proc slice::gate2 {kind {width ""}} {
    variable pitch
    variable ndiff
    variable pdiff
    variable gate
    variable bar
    variable track
    variable strap
    variable out_track
    variable out_strap
    variable diff_x
    variable finger_pitch
    variable gate_length
    variable stripe_width
    variable inner_track
    variable inner_strap

    switch -- $kind {
        nand {
            set series n
            set roles {n {inner VSS inner Y inner} p {- VDD Y VDD -}}
        }
        nor {
            set series p
            set roles {p {inner VDD inner Y inner} n {- VSS Y VSS -}}
        }
        default {
            error "gate kind must be nand or nor, not '$kind'"
        }
    }
    if {$width eq ""} {
        set width [slice::width 4]
    } elseif {$width < [slice::width 4]} {
        error "a two-input gate needs [slice::width 4] um, not $width um"
    }
    set rows [dict create n $ndiff p $pdiff]

    # diffusion, four fingers in the series row and two in the other
    foreach row {n p} {
        lassign [dict get $rows $row] bottom top
        if {$row eq $series} {
            set left $diff_x
            set right [expr {$diff_x + 0.29 + 4 * $finger_pitch}]
        } else {
            set left [expr {$diff_x + $finger_pitch}]
            set right [expr {$diff_x + 0.29 + 3 * $finger_pitch}]
        }
        slice::paint ${row}diff $left $bottom $right $top
    }

    # gates: the middle two cross both rows, the outer two only the series row
    for {set i 0} {$i < 4} {incr i} {
        set left [expr {$diff_x + 0.29 + $finger_pitch * $i}]
        lassign $gate low high
        if {$i == 0 || $i == 3} {
            if {$series eq "n"} {
                set high [lindex $bar 1]
            } else {
                set low [lindex $bar 0]
            }
        }
        slice::paint poly $left $low [expr {$left + $gate_length}] $high
    }

    # poly bars, A over gates 0 and 1, B from gate 2 to its contact
    set center [lmap j {0 1 2 3 4} {expr {$diff_x + 0.145 + $finger_pitch * $j}}]
    lassign $bar low high
    slice::paint poly [expr {$diff_x + 0.29}] $low [expr {$diff_x + 0.44 + $finger_pitch}] $high
    slice::paint poly [expr {$diff_x + 0.29 + 2 * $finger_pitch}] $low [expr {[lindex $center 4] + 0.135}] $high

    # input contacts, each up to its met2 stripe
    foreach j {1 4} {
        set x [lindex $center $j]
        slice::paint polycont [expr {$x - 0.085}] [lindex $track 0] [expr {$x + 0.085}] [lindex $track 1]
        slice::paint locali [expr {$x - 0.17}] [lindex $track 0] [expr {$x + 0.17}] [lindex $track 1]
        slice::paint viali [expr {$x - 0.085}] [lindex $track 0] [expr {$x + 0.085}] [lindex $track 1]
        slice::paint metal1 [expr {$x - 0.16}] 0.90 [expr {$x + 0.16}] 1.22
        slice::paint via1 [expr {$x - 0.13}] [lindex $strap 0] [expr {$x + 0.13}] [lindex $strap 1]
    }

    # source, drain and inner stripes
    foreach row {n p} {
        lassign [dict get $rows $row] bottom top
        set j 0
        foreach role [dict get $roles $row] {
            set x [lindex $center $j]
            incr j
            if {$role eq "-"} {
                continue
            }
            set left [expr {$x - 0.085}]
            set right [expr {$x + 0.085}]
            slice::paint ${row}diffc $left [expr {$bottom + 0.06}] $right [expr {$top - 0.06}]
            switch -- $role {
                VSS {
                    slice::paint locali $left -0.085 $right [expr {$top + 0.02}]
                    slice::paint viali $left -0.085 $right 0.085
                }
                VDD {
                    slice::paint locali $left [expr {$bottom - 0.02}] $right [expr {$pitch + 0.085}]
                    slice::paint viali $left [expr {$pitch - 0.085}] $right [expr {$pitch + 0.085}]
                }
                Y {
                    # reach the jog on the middle track
                    if {$row eq "n"} {
                        slice::paint locali $left [expr {$bottom - 0.02}] $right [lindex $track 1]
                    } else {
                        slice::paint locali $left [lindex $track 0] $right [expr {$top + 0.02}]
                    }
                }
                inner {
                    slice::paint locali $left [expr {$bottom - 0.02}] $right [expr {$top + 0.02}]
                }
            }
        }
    }

    # output jog between the rows
    slice::paint locali [expr {[lindex $center 2] - 0.085}] [lindex $track 0] [expr {[lindex $center 3] + 0.085}] [lindex $track 1]

    # met1 tracks: inner nodes over the series row, output over the other
    set out_x [expr {$width - $stripe_width / 2.0}]
    set tracks [dict create n [list $inner_track $inner_strap] p [list $out_track $out_strap]]
    foreach row {n p} {
        lassign [dict get $tracks $row] contact metal
        if {$row eq $series} {
            foreach j {0 2 4} {
                set x [lindex $center $j]
                slice::paint viali [expr {$x - 0.085}] [lindex $contact 0] [expr {$x + 0.085}] [lindex $contact 1]
            }
            slice::paint metal1 [expr {[lindex $center 0] - 0.145}] [lindex $metal 0] [expr {[lindex $center 4] + 0.145}] [lindex $metal 1]
        } else {
            set x [lindex $center 2]
            slice::paint viali [expr {$x - 0.085}] [lindex $contact 0] [expr {$x + 0.085}] [lindex $contact 1]
            slice::paint metal1 [expr {$x - 0.145}] [lindex $metal 0] [expr {$out_x + 0.16}] [lindex $metal 1]
            slice::paint via1 [expr {$out_x - 0.13}] [lindex $metal 0] [expr {$out_x + 0.13}] [lindex $metal 1]
        }
    }
}

# A whole inverter slice of F finger pairs, or of n nfet and p pfet fingers
proc slice::inverter {pairs {width ""}} {
    if {$width eq ""} {
        set width [slice::width $pairs]
    }
    slice::frame $width
    slice::fingers $pairs $width
}

# A filler slice: rails, well and taps only
proc slice::filler {width} {
    slice::frame $width
}

# Vertical met2 stripe in cell coordinates
proc slice::stripe {x1 x2 y1 y2} {
    slice::rect metal2 $x1 $y1 $x2 $y2
}

# Met3 strap joining the rails at the given edges
proc slice::strap {x edges} {
    variable pitch
    set low [expr {[tcl::mathfunc::min {*}$edges] * $pitch}]
    set high [expr {[tcl::mathfunc::max {*}$edges] * $pitch}]
    slice::rect metal3 [expr {$x - 0.20}] [expr {$low - 0.20}] [expr {$x + 0.20}] [expr {$high + 0.20}]
    foreach edge $edges {
        set y [expr {$edge * $pitch}]
        slice::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        slice::rect metal2 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
        slice::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# Centre of source and drain stripe j, stripe 0 being the first after the taps
proc slice::center {j} {
    variable diff_x
    variable finger_pitch
    return [expr {$diff_x + 0.145 + $finger_pitch * $j}]
}

# Both diffusions from the stripe centred on x1 to the one on x2
proc slice::diffusions {x1 x2} {
    variable ndiff
    variable pdiff
    slice::paint ndiff [expr {$x1 - 0.145}] [lindex $ndiff 0] [expr {$x2 + 0.145}] [lindex $ndiff 1]
    slice::paint pdiff [expr {$x1 - 0.145}] [lindex $pdiff 0] [expr {$x2 + 0.145}] [lindex $pdiff 1]
}

# Contacts of one stripe centred on x
# A rail stripe takes each half to its own rail, a drain joins its halves
# across the middle of the slice, and a split stripe keeps them apart so
# that each half can carry its own net and the middle stays free. An inner
# rail stripe keeps its rail contacts on this slice's side of each rail, so
# that its li keeps 0.17 um from a stripe of another net across the rail.
proc slice::terminal {x kind} {
    variable pitch
    variable ndiff
    variable pdiff
    set left [expr {$x - 0.085}]
    set right [expr {$x + 0.085}]
    slice::paint ndiffc $left [expr {[lindex $ndiff 0] + 0.06}] $right [expr {[lindex $ndiff 1] - 0.06}]
    slice::paint pdiffc $left [expr {[lindex $pdiff 0] + 0.06}] $right [expr {[lindex $pdiff 1] - 0.06}]
    switch -- $kind {
        rail {
            slice::paint locali $left -0.085 $right [expr {[lindex $ndiff 1] + 0.02}]
            slice::paint viali $left -0.085 $right 0.085
            slice::paint locali $left [expr {[lindex $pdiff 0] - 0.02}] $right [expr {$pitch + 0.085}]
            slice::paint viali $left [expr {$pitch - 0.085}] $right [expr {$pitch + 0.085}]
        }
        inner_rail {
            slice::paint locali $left 0 $right [expr {[lindex $ndiff 1] + 0.02}]
            slice::paint viali $left 0 $right 0.17
            slice::paint locali $left [expr {[lindex $pdiff 0] - 0.02}] $right $pitch
            slice::paint viali $left [expr {$pitch - 0.17}] $right $pitch
        }
        drain {
            slice::paint locali $left [expr {[lindex $ndiff 0] - 0.02}] $right [expr {[lindex $pdiff 1] + 0.02}]
        }
        split {
            slice::paint locali $left [expr {[lindex $ndiff 0] - 0.02}] $right [expr {[lindex $ndiff 1] + 0.02}]
            slice::paint locali $left [expr {[lindex $pdiff 0] - 0.02}] $right [expr {[lindex $pdiff 1] + 0.02}]
        }
        default {
            error "a stripe is rail, inner_rail, drain or split, not '$kind'"
        }
    }
}

# One gate finger across both diffusions, its left edge at x
proc slice::gate {x} {
    variable gate
    variable gate_length
    slice::paint poly $x [lindex $gate 0] [expr {$x + $gate_length}] [lindex $gate 1]
}

# Poly contact centred on x on the middle track, up to met1
# The li pad is as wide as a feed contact's, so it keeps 0.17 um from the
# stripes on either side. A poly bar from x1 to x2 joins it to its gates.
proc slice::input {x x1 x2} {
    variable track
    variable bar
    slice::paint poly $x1 [lindex $bar 0] $x2 [lindex $bar 1]
    slice::paint poly [expr {$x - 0.135}] [lindex $bar 0] [expr {$x + 0.135}] [lindex $bar 1]
    slice::paint polycont [expr {$x - 0.085}] [lindex $track 0] [expr {$x + 0.085}] [lindex $track 1]
    slice::paint locali [expr {$x - 0.17}] [lindex $track 0] [expr {$x + 0.17}] [lindex $track 1]
    slice::paint viali [expr {$x - 0.085}] [lindex $track 0] [expr {$x + 0.085}] [lindex $track 1]
}

# Li to met1 contact centred on x, within the band of a track
proc slice::mcon {x band} {
    slice::paint viali [expr {$x - 0.085}] [lindex $band 0] [expr {$x + 0.085}] [lindex $band 1]
}

# Met1 to met2 via centred on x, within the band of a strap
proc slice::via {x band} {
    set middle [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
    slice::paint via1 [expr {$x - 0.13}] [expr {$middle - 0.13}] [expr {$x + 0.13}] [expr {$middle + 0.13}]
}

# Met1 run from x1 to x2 over a strap band
proc slice::run {x1 x2 band} {
    slice::paint metal1 $x1 [lindex $band 0] $x2 [lindex $band 1]
}

# Two unit inverters of one slice that share their source stripe
# The first inverter's gate, between stripes 1 and 2, has no contact here:
# it is fed through its own poly from the slice that shares this slice's
# VDD rail. Its drain on stripe 2 feeds the second gate through a contact
# left of stripe 0 and the middle track. The second drain, on stripe 0,
# leaves on the inner track for a via at stripe 2.
proc slice::clock_pair {} {
    variable gate_length
    variable strap
    variable track
    variable inner_track
    variable inner_strap
    lassign [lmap j {-1 0 1 2} {slice::center $j}] contact first middle last

    # draw the fingers
    slice::diffusions $first $last
    slice::terminal $first drain
    slice::terminal $middle inner_rail
    slice::terminal $last drain
    slice::gate [expr {$first + 0.145}]
    slice::gate [expr {$middle + 0.145}]

    # feed the second gate
    slice::input $contact [expr {$contact - 0.135}] [expr {$first + 0.145 + $gate_length}]
    slice::mcon $last $track
    slice::run [expr {$contact - 0.145}] [expr {$last + 0.145}] $strap

    # take clkd to its via
    slice::mcon $first $inner_track
    slice::run [expr {$first - 0.145}] [expr {$last + 0.16}] $inner_strap
    slice::via $last $inner_strap
}

# Where the latch's parts lie along its slice
# The pass gates take stripes 0 to 2. Each input contact after the clkd
# contact on stripe 2 lies 0.51 um (an li pad and its spacing) or more
# right of the one before, and the slice ends where the next stage's poly
# bar keeps 0.21 um from the last contact.
proc slice::latch_plan {} {
    variable tap_x
    variable stripe_width
    set clkd [slice::center 2]
    set latch [expr {$clkd + 0.51}]
    set inverter [expr {$latch + 0.44}]
    set latchb [expr {$inverter + 1.32}]
    set width [expr {$latchb + 0.135 + 0.21 + $stripe_width - ($tap_x - 0.165)}]
    return [dict create clkd $clkd latch $latch inverter $inverter latchb $latchb \
        e [slice::center 4] width [format %.3f $width]]
}

# Latch of one slice: two pass gates and two inverters
# The pass gates share one diffusion and both gates, with the p-diffusion's
# nets in the opposite order to the n-diffusion's: stripe 0 is GATE below
# and e above, stripe 1 latch, stripe 2 e below and GATE above. The clkb
# gate has no contact here and is fed from the slice below through its own
# poly. GATE arrives at the tap column on the inner and top tracks, clkd on
# a via at stripe 2, and e leaves on vias at stripe 0 and at the NAND2's B
# column.
proc slice::latch {} {
    variable gate_length
    variable tap_x
    variable track
    variable strap
    variable inner_track
    variable inner_strap
    variable out_track
    variable out_strap
    variable top_track
    variable top_strap
    set plan [slice::latch_plan]
    lassign [lmap j {0 1 2} {slice::center $j}] first middle last
    set inverter [dict get $plan inverter]
    lassign [lmap j {0 1 2} {expr {$inverter + 0.44 * $j}}] drain rail output
    set latch [dict get $plan latch]
    set latchb [dict get $plan latchb]

    # draw the pass gates
    slice::diffusions $first $last
    slice::terminal $first split
    slice::terminal $middle drain
    slice::terminal $last split
    slice::gate [expr {$first + 0.145}]
    slice::gate [expr {$middle + 0.145}]
    slice::input $last [expr {$middle + 0.145}] [expr {$last + 0.135}]
    slice::paint metal1 [expr {$last - 0.13}] [expr {[lindex $strap 0] - 0.03}] [expr {$last + 0.13}] [expr {[lindex $strap 1] + 0.03}]
    slice::via $last $strap

    # draw the inverters
    slice::diffusions $drain $output
    slice::terminal $drain drain
    slice::terminal $rail rail
    slice::terminal $output drain
    slice::gate [expr {$drain + 0.145}]
    slice::gate [expr {$rail + 0.145}]
    slice::input $latch [expr {$latch - 0.135}] [expr {$drain + 0.145 + $gate_length}]
    slice::input $latchb [expr {$rail + 0.145}] [expr {$latchb + 0.135}]
    slice::mcon $drain $track
    slice::run [expr {$drain - 0.145}] [expr {$latchb + 0.145}] $strap

    # route latch
    slice::mcon $middle $out_track
    slice::run [expr {$middle - 0.145}] [expr {$latch + 0.145}] $out_strap
    slice::paint metal1 [expr {$latch - 0.145}] [lindex $strap 0] [expr {$latch + 0.145}] [lindex $out_strap 1]

    # route GATE
    slice::mcon $first $inner_track
    slice::run [expr {$tap_x - 0.16}] [expr {$first + 0.145}] $inner_strap
    slice::via $tap_x $inner_strap
    slice::mcon $last $top_track
    slice::run [expr {$tap_x - 0.16}] [expr {$last + 0.145}] $top_strap
    slice::via $tap_x $top_strap

    # route e below
    slice::mcon $last $inner_track
    slice::mcon $output $inner_track
    slice::run [expr {$last - 0.145}] [expr {$output + 0.145}] $inner_strap
    slice::via [dict get $plan e] $inner_strap

    # route e above
    slice::mcon $first $out_track
    slice::paint metal1 [expr {$first - 0.13}] [expr {[lindex $out_strap 0] - 0.03}] [expr {$first + 0.13}] [expr {[lindex $out_strap 1] + 0.03}]
    slice::via $first $out_strap
}
