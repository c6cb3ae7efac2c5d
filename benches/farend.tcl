# Far-end node finder

namespace eval farend {}

# Give the lines of one subcircuit as number and text, continuations joined
proc farend::body {text cell} {
    set lines {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[string match +* $line]} {
            if {$inside && [llength $lines]} {
                lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            }
            continue
        }
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+${cell}(\\s|\$)" $line]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            return $lines
        }
        lappend lines [list $number $line]
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    error "the netlist holds no subcircuit $cell"
}

# Tell whether a node is a piece of a net
# Magic names the pieces of an extracted net NET__SUFFIX.
proc farend::piece {node net} {
    return [expr {$node eq $net || [string first ${net}__ $node] == 0}]
}

# Give the net that a node is a piece of
proc farend::net {node} {
    set split [string first __ $node]
    return [expr {$split > 0 ? [string range $node 0 $split-1] : $node}]
}

# Find the gate nodes of the devices that drive a net
# Magic does not tell drain from source, so either diffusion terminal on a
# piece of the net counts. Every gate must be a piece of one net. The gate
# strap of a receiver has resistance, so its fingers sit on several pieces
# of that net, and every piece is given for the caller to probe.
proc farend::gates {text cell net} {
    if {![regexp {^\w+$} $cell] || ![regexp {^\w+$} $net]} {
        error "'$cell' and '$net' must be plain cell and net names"
    }
    set gates {}
    foreach entry [farend::body $text $cell] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        switch -glob -nocase -- [lindex $words 0] {
            R* - C* {
                if {[llength $words] != 4} {
                    error "line $number of $cell cannot be read: '$line'"
                }
            }
            X* {
                if {[llength $words] < 6 || [string match *=* [lindex $words 5]]} {
                    error "line $number of $cell cannot be read: '$line'"
                }
                lassign $words name drain gate source body model
                if {![regexp {^sky130_fd_pr__[np]fet} $model]} {
                    continue
                }
                if {[farend::piece $drain $net] || [farend::piece $source $net]} {
                    dict lappend gates [farend::net $gate] $gate
                }
            }
            default {
                error "line $number of $cell cannot be read: '$line'"
            }
        }
    }

    if {![dict size $gates]} {
        error "no device in $cell has its drain on $net"
    }
    if {[dict size $gates] > 1} {
        error "the devices on $net in $cell have their gates on [dict size $gates] nets: [join [dict keys $gates] {, }]"
    }
    return [lsort -unique [lindex [dict values $gates] 0]]
}
