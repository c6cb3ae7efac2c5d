# Cell assembly around the slice primitives

namespace eval cell {
    variable out build

    # every driver is this many slices tall
    variable slices 3

    # Stop a one-slice stage 1's input stripe just above its input via.
    # The full stripe's extra 0.9 um of met2 put a driver's input 0.5 %
    # over clkbuf_16's.
    variable input_top 1.50
}

# Start an empty cell
proc cell::begin {name} {
    drc off
    units microns
    cellname rename (UNNAMED) $name
    load $name
}

# One slice inverter with its stripes and ports
proc cell::inverter {pairs input output} {
    set width [slice::width $pairs]
    set stripe $slice::stripe_width
    set top [expr {$slice::pitch - 0.30}]
    slice::at 0 0
    slice::inverter $pairs
    slice::stripe 0 $stripe 0.30 $top
    slice::stripe [expr {$width - $stripe}] $width 0.30 $top
    slice::label $input metal2 0 0.30 $stripe $top signal
    slice::label $output metal2 [expr {$width - $stripe}] 0.30 $width $top signal
    slice::label VSS metal1 0 -0.24 $width 0.24 ground
    slice::label VDD metal1 0 [expr {$slice::pitch - 0.24}] $width [expr {$slice::pitch + 0.24}] power
}

# One two-input gate with its stripes and ports
proc cell::gate2 {kind} {
    set width [slice::width 4]
    set half [expr {$slice::stripe_width / 2.0}]
    set top [expr {$slice::pitch - 0.30}]
    slice::at 0 0
    slice::frame $width
    slice::gate2 $kind
    foreach {name stripe} {A 1 B 4} {
        set x [expr {$slice::diff_x + 0.145 + $slice::finger_pitch * $stripe}]
        slice::stripe [expr {$x - $half}] [expr {$x + $half}] 0.30 $top
        slice::label $name metal2 [expr {$x - $half}] 0.30 [expr {$x + $half}] $top signal
    }
    slice::stripe [expr {$width - 2 * $half}] $width 0.30 $top
    slice::label Y metal2 [expr {$width - 2 * $half}] 0.30 $width $top signal
    slice::label VSS metal1 0 -0.24 $width 0.24 ground
    slice::label VDD metal1 0 [expr {$slice::pitch - 0.24}] $width [expr {$slice::pitch + 0.24}] power
}

# A column of receivers on one met2 spine
proc cell::column {rows pairs spine_width} {
    set pitch $slice::pitch
    set width [slice::width $pairs]
    set stripe $slice::stripe_width
    set top [expr {$rows * $pitch}]

    # receivers, every second one mirrored
    for {set row 0} {$row < $rows} {incr row} {
        slice::at 0 [expr {$row * $pitch}] [expr {$row % 2}]
        slice::inverter $pairs
    }

    # spine and the receivers' own outputs
    slice::stripe [expr {$stripe - $spine_width}] $stripe 0.30 [expr {$top - 0.30}]
    slice::label A metal2 [expr {$stripe - $spine_width}] 0.30 $stripe [expr {$pitch - 0.30}] signal
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch}]
        slice::stripe [expr {$width - $stripe}] $width [expr {$y + 0.30}] [expr {$y + $pitch - 0.30}]
        slice::label row${row}_out metal2 [expr {$width - $stripe}] [expr {$y + 0.30}] $width [expr {$y + $pitch - 0.30}]
    }

    # rails, labelled piece by piece and strapped on met3
    cell::rails $rows $width [expr {$width / 2.0}]
}

# Label every rail piece and join each net's pieces on met3
# Each middle gets a VSS strap 0.5 um to its left and a VDD strap 0.5 um
# to its right, clear of the met2 stripes.
proc cell::rails {slices width middles} {
    set pitch $slice::pitch
    set ground {}
    set power {}
    for {set edge 0} {$edge <= $slices} {incr edge} {
        set y [expr {$edge * $pitch}]
        set net [expr {$edge % 2 ? "VDD" : "VSS"}]
        slice::label $net metal1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}] [expr {$edge % 2 ? "power" : "ground"}]
        lappend [expr {$edge % 2 ? "power" : "ground"}] $edge
    }
    foreach middle $middles {
        slice::strap [expr {$middle - 0.50}] $ground
        slice::strap [expr {$middle + 0.50}] $power
    }
}

# A driver of tapered inverter stages, S slices tall
# Each stage is one count of finger pairs, or a list of its nfet and pfet
# finger counts, which spread over the slices apart. Stage 1 takes one
# slice with fillers above it unless spread is set, and every later stage
# spreads its fingers over all S slices. Each stage's output stripe is the
# next stage's input stripe, so the stages overlap by one stripe width.
# cell::stages keeps each stage's left edge, width, nfet_rows and
# pfet_rows for the scripts that place the driver, and rows as well when
# the stage is balanced.
proc cell::driver {pairs output {spread 0}} {
    variable slices
    variable input_top
    variable stages {}
    set pitch $slice::pitch
    set stripe $slice::stripe_width
    set top [expr {$slices * $pitch}]

    # stages, every second slice mirrored
    set x 0
    set index 0
    foreach count $pairs {
        set stack [expr {$index == 0 && !$spread ? 1 : $slices}]
        set stage [cell::stage $x $count $stack]
        if {$index == 0} {
            set height [expr {[llength [dict get $stage nfet_rows]] == 1 ? $input_top : $slices * $pitch - 0.30}]
            slice::stripe $x [expr {$x + $stripe}] 0.30 $height
            slice::label A metal2 $x 0.30 [expr {$x + $stripe}] $height signal
        }
        set right [expr {$x + [dict get $stage width]}]
        slice::stripe [expr {$right - $stripe}] $right 0.30 [expr {$top - 0.30}]
        lappend stages $stage
        set x [expr {$right - $stripe}]
        incr index
    }
    slice::label $output metal2 [expr {$right - $stripe}] 0.30 $right [expr {$top - 0.30}] signal

    # rails, strapped in the middle of every stage
    cell::rails $slices $right [lmap stage $stages {expr {[dict get $stage x] + [dict get $stage width] / 2.0}}]
}

# One inverter stage at x, its fingers spread over the lowest slices of
# the stack and fillers above them, as wide as its widest slice
# It gives the stage's x, width, nfet_rows and pfet_rows, and rows as well
# when the stage is balanced.
proc cell::stage {x count stack} {
    variable slices
    set pitch $slice::pitch
    lassign [slice::counts $count] nfets pfets
    if {$nfets == $pfets} {
        set nfet_rows [slice::split $nfets $stack]
        set pfet_rows $nfet_rows
    } else {
        set nfet_rows [slice::split $nfets $stack "nfet fingers"]
        set pfet_rows [slice::split $pfets $stack "pfet fingers"]
    }
    set rows [lmap nfet $nfet_rows pfet $pfet_rows {
        expr {$nfet == $pfet ? $nfet : [list $nfet $pfet]}
    }]
    set width [tcl::mathfunc::max {*}[lmap row $rows {slice::width $row}]]
    for {set row 0} {$row < $slices} {incr row} {
        slice::at $x [expr {$row * $pitch}] [expr {$row % 2}]
        if {$row < [llength $rows]} {
            slice::inverter [lindex $rows $row] $width
        } else {
            slice::filler $width
        }
    }
    set stage [dict create x $x width $width nfet_rows $nfet_rows pfet_rows $pfet_rows]
    if {$nfets == $pfets} {
        dict set stage rows $nfet_rows
    }
    return $stage
}

# A clock-gated driver: a latch, a NAND2 stage 1 and inverter stages
# The first column holds the NAND2 in the bottom slice, the two clock
# inverters in the slice above it and the latch in the top slice. CLK
# reaches the first clock inverter through the poly of the NAND2's A gate,
# and clkb reaches the latch through the poly of the second clock
# inverter's gate, each crossing the rail between its slices, so the CLK
# stripe stays in the bottom slice. Every later stage spreads over all
# three slices as in cell::driver. cell::stages keeps each stage's left
# edge and width, and the rows of the later stages.
proc cell::gated {pairs output} {
    variable slices
    variable input_top
    variable stages {}
    set pitch $slice::pitch
    set stripe $slice::stripe_width
    set top [expr {$slices * $pitch}]
    set plan [slice::latch_plan]
    set width [dict get $plan width]
    set length $slice::gate_length
    lassign $slice::gate gate_bottom gate_top
    lassign $slice::strap strap_bottom strap_top
    lassign $slice::out_strap out_bottom out_top

    # draw the NAND2, clock inverters and latch
    slice::at 0 0
    slice::frame $width
    slice::gate2 nand $width
    slice::at 0 $pitch 1
    slice::frame $width
    slice::clock_pair
    slice::at 0 [expr {2 * $pitch}]
    slice::frame $width
    slice::latch

    # join the gates across the rails
    set x [expr {[slice::center 1] + 0.145}]
    slice::rect poly $x $gate_top [expr {$x + $length}] [expr {2 * $pitch - $gate_top}]
    set x [expr {[slice::center 0] + 0.145}]
    slice::rect poly $x [expr {2 * $pitch - $gate_bottom}] [expr {$x + $length}] [expr {2 * $pitch + $gate_bottom}]

    # label CLK and jog it over the A contact
    set x [slice::center 1]
    slice::stripe 0 $stripe 0.30 $input_top
    slice::rect metal2 $stripe [expr {$strap_bottom - 0.03}] [expr {$x + 0.16}] [expr {$strap_top + 0.03}]
    slice::label CLK metal2 0 0.30 $stripe $input_top signal

    # label GATE at the latch's edge
    set y [expr {2 * $pitch}]
    slice::stripe 0 $stripe [expr {$y + 0.30}] [expr {$top - 0.30}]
    slice::label GATE metal2 0 [expr {$y + 0.30}] $stripe [expr {$top - 0.30}] signal

    # raise clkd to the latch
    set x [dict get $plan clkd]
    set from [expr {2 * $pitch - [lindex $slice::inner_strap 1] - 0.03}]
    set to [expr {2 * $pitch + $strap_top + 0.03}]
    slice::stripe [expr {$x - 0.16}] [expr {$x + 0.16}] $from $to

    # bring e down to the B contact
    set x [dict get $plan e]
    set to [expr {2 * $pitch + $out_top + 0.03}]
    slice::stripe [expr {$x - 0.16}] [expr {$x + 0.16}] [expr {$strap_bottom - 0.03}] $to
    slice::rect metal2 [expr {[slice::center 0] - 0.16}] [expr {2 * $pitch + $out_bottom - 0.03}] [expr {$x + 0.16}] $to

    # share stage 1's output stripe
    slice::stripe [expr {$width - $stripe}] $width 0.30 [expr {$top - 0.30}]
    lappend stages [dict create x 0 width $width]

    # spread the later stages
    set x [expr {$width - $stripe}]
    foreach count $pairs {
        set stage [cell::stage $x $count $slices]
        set right [expr {$x + [dict get $stage width]}]
        slice::stripe [expr {$right - $stripe}] $right 0.30 [expr {$top - 0.30}]
        lappend stages $stage
        set x [expr {$right - $stripe}]
    }
    slice::label $output metal2 [expr {$right - $stripe}] 0.30 $right [expr {$top - 0.30}] signal

    # Strap the first column's rails at stripe 1, where the straps' met2
    # pads keep clear of the CLK, clkd and e stripes that cross the rails.
    set middles [list [slice::center 1]]
    foreach stage [lrange $stages 1 end] {
        lappend middles [expr {[dict get $stage x] + [dict get $stage width] / 2.0}]
    }
    cell::rails $slices $right $middles
}

# A driver and the column placed as drawn, the spine on the output stripe
# The tile paints its ports over the driver's own metal, because Magic
# reads a port only from the top cell: A on the lowest part of the input
# stripe and the two rails of the bottom slice.
proc cell::tile {driver column} {
    variable out
    variable input_top
    set pitch $slice::pitch
    set stripe $slice::stripe_width
    set half $slice::rail_half
    addpath $out/mag

    # place the driver at the origin
    box values 0 0 0 0
    getcell $driver child 0 0 parent 0 0
    identify driver
    select top cell
    set width [lindex [box values] 2]

    # place the column with its spine over the output stripe
    set left [expr {$width - $stripe}]
    box values 0 0 0 0
    getcell $column child 0 0 parent $left 0
    identify column
    select cell column
    lassign [box values] - - right top
    set rows [expr {round(($top - $half) / $pitch)}]

    # Name the near and far rows' outputs in the top cell, because the
    # receivers are alike and LVS cannot tell their outputs apart.
    foreach row [list 0 [expr {$rows - 1}]] {
        set y [expr {$row * $pitch}]
        slice::rect metal2 [expr {$right - $stripe}] [expr {$y + 0.30}] $right [expr {$y + $pitch - 0.30}]
        slice::label row${row}_out metal2 [expr {$right - $stripe}] [expr {$y + 0.30}] $right [expr {$y + $pitch - 0.30}]
    }

    # ports of the tile
    slice::rect metal2 0 0.30 $stripe $input_top
    slice::label A metal2 0 0.30 $stripe $input_top signal
    slice::rect metal1 0 -$half $width $half
    slice::label VSS metal1 0 -$half $width $half ground
    slice::rect metal1 0 [expr {$pitch - $half}] $width [expr {$pitch + $half}]
    slice::label VDD metal1 0 [expr {$pitch - $half}] $width [expr {$pitch + $half}] power
}

# Write the views of the finished cell
proc cell::finish {name} {
    variable out
    property LEFclass BLOCK
    select top cell
    file mkdir $out/mag $out/gds $out/lef
    puts "writing $name"
    gds write $out/gds/$name.gds
    lef write $out/lef/$name.lef
    set here [pwd]
    cd $out/mag
    save $name
    cd $here
    quit -noprompt
}
