# Cells and grids for characterisation

namespace eval cells {
    # input transitions, 20 % to 80 %, in ns
    variable slews {0.01 0.03 0.06 0.12 0.25 0.5}

    # Each arc names its related pin and the level of every other input.
    # loads are in pF and must reach `reach` times the largest input
    # capacitance, or for a driver `design` times the design load of
    # layout/sizes.tcl; settle is the time in ns allowed after each input
    # ramp for the output to reach its rail, and step a fixed time step in
    # ns in place of the templates' twentieth of the input ramp.
    variable table {
        spine_inv_unit {
            function "!A" output Y sense negative_unate
            arcs {A {}}
            loads {0.001 0.003 0.006 0.012 0.018 0.026}
            reach 8 settle 1.5
        }
        spine_inv_slice {
            function "!A" output Y sense negative_unate
            arcs {A {}}
            loads {0.008 0.024 0.048 0.096 0.144 0.2}
            reach 8 settle 1.5
        }
        spine_nand2_unit {
            function "!(A&B)" output Y sense negative_unate
            arcs {A {B 1} B {A 1}}
            loads {0.0015 0.004 0.008 0.016 0.024 0.036}
            reach 8 settle 1.5
        }
        spine_nor2_unit {
            function "!(A|B)" output Y sense negative_unate
            arcs {A {B 0} B {A 0}}
            loads {0.002 0.005 0.01 0.02 0.03 0.044}
            reach 8 settle 1.5
        }
    }
}

# Add the drivers, each with its output and settling time in ns
# An odd stage count inverts (Y) and an even one does not (X). Each settling
# time is about 1.3 times the longest that the driver took to come within
# 2 % of its rail at ss (9.6 ns for spine_inv1, 0.79 ns for chain4), since
# a driver's sessions are the longest of the characterisation. spine_skew4
# took about 1.0 ns at ss, because it pulls its output up with fewer pfet
# fingers than chain4 has pairs, and is given 1.5 ns.
namespace eval cells {
    foreach {cell output settle} {
        spine_inv1 Y 13
        spine_chain2 X 2.0
        spine_chain3 Y 1.2
        spine_chain4 X 1.0
        spine_inv_large Y 1.6
        spine_skew4 X 1.5
    } {
        dict set table $cell [dict create \
            function [expr {$output eq "Y" ? "!A" : "A"}] output $output \
            sense [expr {$output eq "Y" ? "negative_unate" : "positive_unate"}] \
            arcs {A {}} loads {0.02 0.1 0.25 0.5 0.8 1.1} design 2 settle $settle step 0.005]
    }
}

# Add the clock-gated driver
# Its settling time is about 1.3 times the 1.04 ns that GCLK took on the
# extracted netlist at ss to come within 2 % of its rail at 1.1 pF. Leakage
# is taken with CLK low only, because with CLK high the latch can hold
# either level.
namespace eval cells {
    dict set table spine_gated_chain4 [dict create \
        function "CLK&M0" output GCLK sense positive_unate \
        arcs {CLK {GATE 1}} inputs {CLK GATE} \
        loads {0.02 0.1 0.25 0.5 0.8 1.1} design 2 settle 1.4 step 0.005 \
        states {{CLK 0 GATE 0} {CLK 0 GATE 1}} \
        gate {clock CLK enable GATE node M0 slews {0.01 0.12 0.5}}]
}

# Give one cell's entry, with its input pins in arc order unless it lists them
proc cells::get {cell} {
    variable table
    if {![dict exists $table $cell]} {
        error "no characterisation entry for cell '$cell'"
    }
    set entry [dict get $table $cell]
    if {![dict exists $entry inputs]} {
        dict set entry inputs [dict keys [dict get $entry arcs]]
    }
    return $entry
}

# List the cells in table order
proc cells::names {} {
    variable table
    return [dict keys $table]
}
