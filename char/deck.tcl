# Characterisation decks

namespace eval deck {
    # first input edge, ns
    variable start 0.05
    # share of the swing between the slew thresholds
    variable slew_share 0.6
}

# Read the port order of a cell from its extracted netlist
proc deck::ports {netlist cell} {
    if {![file exists $netlist]} {
        error "no extracted netlist at $netlist"
    }
    set text [bench::slurp $netlist]
    # Join continuation lines first, so a long port list is read whole
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$netlist holds no subcircuit $cell"
    }
    return [string toupper [join [regexp -all -inline {\S+} $ports]]]
}

# Name the deck node of a port
proc deck::node {port} {
    switch -- $port {
        VDD {return vdd}
        VSS {return 0}
        default {return [string tolower $port]}
    }
}

# Give the times of one grid point, in ns
# The input rises at start and falls at edge, each as a straight ramp whose
# whole swing takes the 20 % to 80 % transition over 0.6. The time step is
# held to a twentieth of the ramp and to 1 ps unless a fixed step is given.
# A driver's output is far slower than its input ramp, and its extracted
# netlist holds thousands of resistors, so it takes a fixed step instead.
proc deck::timing {slew settle {fixed ""}} {
    variable start
    variable slew_share
    set full [expr {$slew / $slew_share}]
    set edge [expr {$start + $full + $settle}]
    set stop [expr {$edge + $full + $settle}]
    if {$fixed eq ""} {
        set step [expr {min(0.001, $full / 20.0)}]
    } else {
        set step $fixed
    }
    return [dict create start $start full $full edge $edge stop $stop step $step]
}

# Close a deck's control block and write it into its run folder
proc deck::write {folder lines} {
    lappend lines ".endc" ".end"
    set channel [open [file join $folder deck.spice] w]
    puts $channel [join $lines \n]
    close $channel
}

# Write the deck of one arc over the whole grid, and give its points
proc deck::arc {folder cell corner ports related side output slews loads settle header netlist {fixed ""}} {
    set first [deck::timing [lindex $slews 0] $settle $fixed]
    set in [deck::node $related]
    set lines [list "* $cell from $related to $output at $corner" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".param full = [dict get $first full]n" \
        ".param edge = [dict get $first edge]n" \
        ".param load = [lindex $loads 0]p" \
        "Vdd vdd 0 {vdd}" \
        "Vin $in 0 pwl(0 0 [dict get $first start]n 0 {[dict get $first start]n + full} {vdd} {edge} {vdd} {edge + full} 0)"]
    foreach {pin level} $side {
        lappend lines "Vside_[string tolower $pin] [deck::node $pin] 0 [expr {$level ? "{vdd}" : 0}]"
    }
    lappend lines "Xdut [join [lmap port $ports {deck::node $port}]] $cell" \
        "Cload [deck::node $output] 0 {load}" \
        ".options klu" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v($in) v([deck::node $output]) i(vdd) i(vin)"

    # one transient a grid point
    set points {}
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            set times [deck::timing $slew $settle $fixed]
            set file [file join $folder point_${i}_$j.txt]
            lappend lines "alterparam full = [dict get $times full]n" \
                "alterparam edge = [dict get $times edge]n" \
                "alterparam load = ${load}p" \
                "reset" \
                "tran 1p [dict get $times stop]n 0 [dict get $times step]n" \
                "wrdata $file v($in) v([deck::node $output]) i(vdd) i(vin)"
            lappend points [dict merge $times [dict create i $i j $j slew $slew load $load file $file]]
            incr j
        }
        incr i
    }
    deck::write $folder $lines
    return $points
}

# Write the deck of the static states, and give the states in order
# Each state is a dict of input levels, every combination unless chosen is
# given, and the deck prints leak_N, the current that the supply delivers
# in state N.
proc deck::leakage {folder cell corner vdd ports inputs header netlist {chosen {}}} {
    set lines [list "* $cell leakage at $corner" \
        ".include \"$header\"" \
        ".include \"$netlist\""]
    foreach pin $inputs {
        lappend lines ".param level_[string tolower $pin] = 0"
    }
    lappend lines "Vdd vdd 0 {vdd}"
    foreach pin $inputs {
        lappend lines "Vlevel_[string tolower $pin] [deck::node $pin] 0 {level_[string tolower $pin]}"
    }
    lappend lines "Xdut [join [lmap port $ports {deck::node $port}]] $cell" ".control" "set num_threads=1"

    set states $chosen
    if {![llength $states]} {
        set count [llength $inputs]
        for {set n 0} {$n < (1 << $count)} {incr n} {
            set state {}
            set k 0
            foreach pin $inputs {
                dict set state $pin [expr {($n >> ($count - 1 - $k)) & 1}]
                incr k
            }
            lappend states $state
        }
    }
    set n 0
    foreach state $states {
        if {[lsort [dict keys $state]] ne [lsort $inputs]} {
            error "the static state {$state} does not set exactly the inputs $inputs"
        }
        foreach pin $inputs {
            set level [dict get $state $pin]
            if {$level ni {0 1}} {
                error "the static state {$state} sets $pin to '$level', not 0 or 1"
            }
            lappend lines "alterparam level_[string tolower $pin] = [expr {$level ? $vdd : 0}]"
        }
        lappend lines "reset" "op" "let leak_$n = -i(vdd)" "print leak_$n"
        incr n
    }
    deck::write $folder $lines
    return $states
}
