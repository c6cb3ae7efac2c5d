# Verilog models from Liberty

source [file join [file dirname [file normalize [info script]]] reader.tcl]

namespace eval verilog {
    variable project [file dirname [file dirname [file normalize [info script]]]]
}

# Write the text of one cell's model with its FO4 specify delays
# A driver's delays are taken at its design load in pF instead, as
# min:typ:max from the ff, tt and ss tables. Its delay is mostly that of
# its own stages, so the corners lie further apart than a table spans, and
# no single tt figure falls within the ss and ff tables.
proc verilog::module {tt ss ff cell {slew 0.06} {fanout 4} {design ""}} {
    set corners [list tt $tt ss $ss ff $ff]
    if {![reader::finite $slew] || $slew <= 0 || ![reader::finite $fanout] || $fanout <= 0} {
        error "$cell: the slew ($slew) and the fanout ($fanout) must be positive numbers"
    }

    # Declare the ports in Liberty order
    set pins [reader::pins $tt $cell]
    set inputs {}
    set outputs {}
    set declarations {}
    foreach pin $pins {
        set direction [reader::attribute $tt $cell $pin direction]
        switch -- $direction {
            input {
                lappend inputs $pin
            }
            output {
                lappend outputs $pin
            }
            default {
                error "$cell: pin $pin has direction $direction, which has no Verilog model here"
            }
        }
        lappend declarations "  $direction $pin;"
    }
    if {[llength $outputs] == 0} {
        error "$cell: the cell has no output pin"
    }

    # Convert each output's function
    set assigns {}
    foreach pin $outputs {
        set function [reader::attribute $tt $cell $pin function]
        if {[catch {expression $function $inputs} converted]} {
            error "$cell: the function \"$function\" of pin $pin: $converted"
        }
        lappend assigns "  assign $pin = $converted;"
    }

    # Look up and check the delay of every arc at every corner
    set paths {}
    foreach pin $outputs {
        set related_pins [reader::arcs $tt $cell $pin]
        if {[llength $related_pins] == 0} {
            error "$cell: output $pin has no timing arc"
        }
        foreach related $related_pins {
            if {$related ni $inputs} {
                error "$cell: the arc $related -> $pin starts at a pin that is not an input"
            }
            set capacitance [reader::attribute $tt $cell $related capacitance]
            if {![reader::finite $capacitance] || $capacitance <= 0} {
                error "$cell: the capacitance '$capacitance' of pin $related is not a positive number"
            }
            if {$design eq ""} {
                set load [expr {$fanout * $capacitance}]
            } elseif {![reader::finite $design] || $design <= 0} {
                error "$cell: the design load ($design) must be a positive number"
            } else {
                set load $design
            }
            set delays {}
            foreach kind {cell_rise cell_fall} edge {rise fall} {
                if {$design ne ""} {
                    lappend delays [verilog::triple $corners $cell $pin $related $kind $edge $slew $load]
                    continue
                }
                set table [reader::table $tt $cell $pin $related $kind]
                if {[catch {reader::lookup $table $slew $load} delay]} {
                    error "$cell: the $edge delay of $related -> $pin at tt: $delay"
                }
                set ranges {}
                foreach {corner tree} $corners {
                    set values [concat {*}[dict get [reader::table $tree $cell $pin $related $kind] values]]
                    set low [tcl::mathfunc::min {*}$values]
                    set high [tcl::mathfunc::max {*}$values]
                    if {$delay < $low || $delay > $high} {
                        error [format "%s: the %s delay of %s -> %s, %.6g ns, lies outside the range %.6g to %.6g ns of the %s %s table" \
                            $cell $edge $related $pin $delay $low $high $corner $kind]
                    }
                    lappend ranges $low $high
                }
                lappend delays [number $delay $ranges]
            }
            lappend paths "    ($related => $pin) = ([join $delays {, }]);"
        }
    }

    # Assemble the module
    set sources [lmap {corner tree} $corners {shown [dict get $tree file]}]
    set lines [list \
        "// $cell: written by char/verilog.tcl from [lindex $sources 0], [lindex $sources 1] and [lindex $sources 2]" \
        "`timescale 1ns / 1ps" \
        "module $cell ([join $pins {, }]);"]
    lappend lines {*}$declarations {*}$assigns "  specify" {*}$paths "  endspecify" "endmodule"
    return "[join $lines \n]\n"
}

# Write the text of a clock-gated cell's model
# The latch is open while the clock is low. The delays, taken at the design
# load in pF, and the setup and hold limits, taken at the slew on both pins,
# are min:typ:max from the ff, tt and ss tables.
proc verilog::gated {tt ss ff cell slew design} {
    set corners [list tt $tt ss $ss ff $ff]
    set style [reader::cell_attribute $tt $cell clock_gating_integrated_cell]
    if {$style ne "latch_posedge"} {
        error "$cell: clock_gating_integrated_cell is $style, and only latch_posedge has a model here"
    }
    if {![reader::finite $slew] || $slew <= 0 || ![reader::finite $design] || $design <= 0} {
        error "$cell: the slew ($slew) and the design load ($design) must be positive numbers"
    }

    # Sort the pins
    set ports {}
    set inputs {}
    set outputs {}
    set nodes {}
    foreach pin [reader::pins $tt $cell] {
        set direction [reader::attribute $tt $cell $pin direction]
        switch -- $direction {
            input {
                lappend inputs $pin
                lappend ports $pin
            }
            output {
                lappend outputs $pin
                lappend ports $pin
            }
            internal {
                lappend nodes $pin
            }
            default {
                error "$cell: pin $pin has direction $direction, which has no Verilog model here"
            }
        }
    }
    set clock [verilog::role $tt $cell $inputs clock_gate_clock_pin]
    set enable [verilog::role $tt $cell $inputs clock_gate_enable_pin]
    set output [verilog::role $tt $cell $outputs clock_gate_out_pin]
    if {[llength $inputs] != 2 || [llength $outputs] != 1 || [llength $nodes] != 1} {
        error "$cell: a clock-gated cell needs two inputs, one output and one internal pin, not [join $inputs {, }], [join $outputs {, }] and [join $nodes {, }]"
    }
    set node [lindex $nodes 0]

    # Check that the statetable is a latch open while the clock is low
    set tables [reader::groups [dict get [reader::cell_group $tt $cell] body] statetable]
    if {[llength $tables] != 1} {
        error "$cell: a clock-gated cell needs exactly one statetable"
    }
    set table [lindex $tables 0]
    set rows [string map {" " ""} [reader::simple $tt $table table "the statetable of $cell"]]
    if {[dict get $table args] ne [list "$clock $enable" $node] || $rows ne "LL:-:L,LH:-:H,H-:-:N"} {
        error "$cell: the statetable is not a latch of $enable into $node that is open while $clock is low"
    }
    set function [reader::attribute $tt $cell $output state_function]
    if {[catch {expression $function [list $clock $enable $node]} converted]} {
        error "$cell: the state function \"$function\" of pin $output: $converted"
    }

    # Look up the delays and limits
    set delays [lmap kind {cell_rise cell_fall} edge {rise fall} {
        verilog::triple $corners $cell $output $clock $kind $edge $slew $design
    }]
    set checks {}
    foreach edge {rise fall} event {posedge negedge} {
        set limits [lmap type {setup_rising hold_rising} {
            verilog::limit $corners $cell $enable $clock $type ${edge}_constraint $slew
        }]
        lappend checks "    \$setuphold(posedge $clock, $event $enable, [join $limits {, }]);"
    }

    # Assemble the module
    set sources [lmap {corner tree} $corners {shown [dict get $tree file]}]
    set lines [list \
        "// $cell: written by char/verilog.tcl from [lindex $sources 0], [lindex $sources 1] and [lindex $sources 2]" \
        "`timescale 1ns / 1ps" \
        "module $cell ([join $ports {, }]);"]
    foreach pin $ports {
        lappend lines "  [expr {$pin in $inputs ? "input" : "output"}] $pin;"
    }
    lappend lines \
        "  reg $node;" \
        "  always @($clock or $enable)" \
        "    if (!$clock)" \
        "      $node = $enable;" \
        "  assign $output = $converted;" \
        "  specify" \
        "    ($clock => $output) = ([join $delays {, }]);" \
        {*}$checks \
        "  endspecify" \
        "endmodule"
    return "[join $lines \n]\n"
}

# Find the one pin of a list that has a true clock-gating attribute
proc verilog::role {tree cell pins attribute} {
    set found {}
    foreach pin $pins {
        if {![catch {reader::attribute $tree $cell $pin $attribute} value] && $value eq "true"} {
            lappend found $pin
        }
    }
    if {[llength $found] != 1} {
        error "$cell: [llength $found] pins have $attribute true, a clock-gated cell needs one"
    }
    return [lindex $found 0]
}

# Give one setup or hold limit's min:typ:max from the ff, tt and ss tables
proc verilog::limit {corners cell pin related type kind slew} {
    set values {}
    foreach corner {ff tt ss} {
        set table [reader::constraint [dict get $corners $corner] $cell $pin $related $type $kind]
        if {[catch {reader::lookup $table $slew $slew} limit]} {
            error "$cell: the $type $kind of $pin at $corner: $limit"
        }
        set entries [concat {*}[dict get $table values]]
        lappend values [number $limit [list [tcl::mathfunc::min {*}$entries] [tcl::mathfunc::max {*}$entries]]]
    }
    return [join $values :]
}

# Give one edge's min:typ:max delay from the ff, tt and ss tables
proc verilog::triple {corners cell pin related kind edge slew load} {
    set values {}
    foreach corner {ff tt ss} {
        set table [reader::table [dict get $corners $corner] $cell $pin $related $kind]
        if {[catch {reader::lookup $table $slew $load} delay]} {
            error "$cell: the $edge delay of $related -> $pin at $corner: $delay"
        }
        set entries [concat {*}[dict get $table values]]
        lappend values [number $delay [list [tcl::mathfunc::min {*}$entries] [tcl::mathfunc::max {*}$entries]]]
    }
    return [join $values :]
}

# Print a delay with four significant digits or more
proc verilog::number {value ranges} {
    # Rounding a delay that sits on a table's smallest or largest entry can push
    # it out of the range that sign-off checks, so add digits until it is inside.
    for {set digits 4} {$digits <= 17} {incr digits} {
        set text [format %#.*g $digits $value]
        if {[string index $text end] eq "."} {
            append text 0
        }
        set inside 1
        foreach {low high} $ranges {
            if {$text < $low || $text > $high} {
                set inside 0
            }
        }
        if {$inside} {
            return $text
        }
    }
    error "the delay $value cannot be printed inside its tables' range"
}

# Name a file relative to the project when it lies inside it
proc verilog::shown {path} {
    variable project
    set path [file normalize $path]
    if {[string first $project/ $path] == 0} {
        return [string range $path [string length $project/] end]
    }
    return $path
}

# Turn a Liberty function into a Verilog expression
proc verilog::expression {function inputs} {
    set tokens {}
    foreach token [regexp -all -inline {\s+|[A-Za-z_][A-Za-z0-9_]*|.} $function] {
        if {[string is space $token]} {
            continue
        }
        if {$token in {* + '}} {
            error "the Liberty operator '$token' is not supported, write it with & | !"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[!&|^()])$} $token]} {
            error "unexpected '$token'"
        }
        if {[regexp {^[A-Za-z_]} $token] && $token ni $inputs} {
            error "$token is not an input of the cell"
        }
        lappend tokens $token
    }
    if {[llength $tokens] == 0} {
        error "the function is empty"
    }
    set position 0
    set tree [parse_or $tokens position]
    if {$position < [llength $tokens]} {
        error "unexpected '[lindex $tokens $position]'"
    }
    write_node $tree
}

# Parse by Liberty precedence: ! then ^ then & then |
proc verilog::parse_or {tokens positionVar} {
    upvar 1 $positionVar position
    parse_binary $tokens position | parse_and
}

proc verilog::parse_and {tokens positionVar} {
    upvar 1 $positionVar position
    parse_binary $tokens position & parse_xor
}

proc verilog::parse_xor {tokens positionVar} {
    upvar 1 $positionVar position
    parse_binary $tokens position ^ parse_unary
}

proc verilog::parse_binary {tokens positionVar operator operand} {
    upvar 1 $positionVar position
    set terms [list [$operand $tokens position]]
    while {[lindex $tokens $position] eq $operator} {
        incr position
        lappend terms [$operand $tokens position]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    list operator $operator {*}$terms
}

proc verilog::parse_unary {tokens positionVar} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list not [parse_unary $tokens position]]
    }
    if {$token eq "("} {
        set inner [parse_or $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "a parenthesis is not closed"
        }
        incr position
        return [list parenthesis $inner]
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        return [list name $token]
    }
    if {$token eq ""} {
        error "the function ends where an operand is expected"
    }
    error "unexpected '$token' where an operand is expected"
}

# Print a parsed function, bracketing mixed operators because Verilog ranks & above ^
proc verilog::write_node {node} {
    switch -- [lindex $node 0] {
        name {
            return [lindex $node 1]
        }
        not {
            return "~[write_node [lindex $node 1]]"
        }
        parenthesis {
            return "([write_node [lindex $node 1]])"
        }
        operator {
            set terms {}
            foreach term [lrange $node 2 end] {
                set text [write_node $term]
                if {[lindex $term 0] eq "operator"} {
                    set text "($text)"
                }
                lappend terms $text
            }
            return [join $terms " [lindex $node 1] "]
        }
    }
}

# Write a model for every cell of the tt library
proc verilog::write_all {libdir outdir} {
    variable project
    uplevel #0 [list source [file join $project layout sizes.tcl]]
    set trees {}
    foreach corner {tt ss ff} {
        lappend trees [reader::read [file join $libdir spine_$corner.lib]]
    }
    lassign $trees tt ss ff

    # Make every text before writing any, so a failure leaves no partial set
    set texts {}
    foreach cell [reader::cells $tt] {
        if {![catch {reader::cell_attribute $tt $cell clock_gating_integrated_cell}]} {
            dict set texts $cell [gated $tt $ss $ff $cell 0.06 [expr {$::sizes::load_fF / 1000.0}]]
        } elseif {[dict exists $::sizes::drivers $cell] || ([info exists ::sizes::skewed] && [dict exists $::sizes::skewed $cell])} {
            dict set texts $cell [module $tt $ss $ff $cell 0.06 4 [expr {$::sizes::load_fF / 1000.0}]]
        } else {
            dict set texts $cell [module $tt $ss $ff $cell]
        }
    }
    if {[dict size $texts] == 0} {
        error "no cell in [file join $libdir spine_tt.lib]"
    }

    file mkdir $outdir
    dict for {cell text} $texts {
        set path [file join $outdir $cell.v]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        set count [regexp -all -line {^    \(} $text]
        puts "verilog: $cell, $count [expr {$count == 1 ? "arc" : "arcs"}], written to $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIBDIR OUTDIR"
        exit 1
    }
    if {[catch {verilog::write_all {*}$argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
