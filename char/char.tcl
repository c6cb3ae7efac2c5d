# Characteriser
namespace eval char {
    variable here [file dirname [file normalize [info script]]]
}
source [file join [file dirname $char::here] benches bench.tcl]
foreach file {corners header cells deck pool measure constraint liberty lef} {
    source [file join $char::here $file.tcl]
}
source [file join [file dirname $char::here] layout sizes.tcl]

namespace eval char {
    # output must be this close to its rail, as a share of the supply,
    # before the next edge and at the end of each point
    variable settled 0.02
}

# Read a cell's area from its LEF size
proc char::area {lef cell} {
    lassign [lef::size $lef $cell] width height
    return [expr {$width * $height}]
}

# Give the output edge that follows an input edge
proc char::follows {sense edge} {
    switch -- $sense {
        positive_unate {return $edge}
        negative_unate {return [expr {$edge eq "rise" ? "fall" : "rise"}]}
        default {error "timing sense '$sense' is neither positive_unate nor negative_unate"}
    }
}

# Give the supply power of a static state from the leakage results
proc char::static {leakage state} {
    foreach item $leakage {
        lassign $item known watts
        if {[lsort -stride 2 $known] eq [lsort -stride 2 $state]} {
            return $watts
        }
    }
    error "no leakage figure for the state $state"
}

# Measure every point of one arc
# The input rises at start and falls at edge. Each edge's window runs from
# its own ramp to the next, and the load's C V^2 is taken out of the window
# in which the supply charges the load. Leakage is taken out later, by
# char::energy, because the leakage session runs beside this one.
proc char::arc {points related output sense side vdd} {
    variable settled
    set in v([deck::node $related])
    set out v([deck::node $output])
    set tables {}
    set charges {rise {} fall {}}
    foreach point $points {
        dict with point {}
        set data [measure::read $file [list $in $out i(vdd) i(vin)]]
        set time [dict get $data time]
        set input [dict get $data $in]
        set output_wave [dict get $data $out]
        set supply [dict get $data i(vdd)]
        set source [dict get $data i(vin)]
        set t0 [expr {$start * 1e-9}]
        set t1 [expr {$edge * 1e-9}]
        set t2 [expr {$stop * 1e-9}]
        set tolerance [expr {$settled * $vdd}]

        foreach {in_edge from to level} [list rise $t0 $t1 1 fall $t1 $t2 0] {
            set out_edge [char::follows $sense $in_edge]
            set delay [measure::delay $time $input $output_wave $vdd $in_edge $out_edge $from]
            set slew [measure::slew $time $output_wave $vdd $out_edge $from]
            measure::settled $time $output_wave [expr {$out_edge eq "rise" ? $vdd : 0.0}] $tolerance $to

            # charge into the pin over the swing
            set charge [measure::integral $time $source $from $to]
            set capacitance [expr {($in_edge eq "rise" ? -$charge : $charge) / $vdd}]
            dict lappend charges $in_edge $capacitance

            # supply energy less the load's share
            set energy [expr {-$vdd * [measure::integral $time $supply $from $to]}]
            if {$out_edge eq "rise"} {
                set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            }
            set state [dict merge $side [dict create $related $level]]

            dict set tables cell_$out_edge $i $j [expr {$delay * 1e9}]
            dict set tables ${out_edge}_transition $i $j [expr {$slew * 1e9}]
            dict set tables ${out_edge}_power $i $j [list $energy [expr {$to - $from}] $state]
        }
    }

    # rows of index_1 by columns of index_2
    set result {}
    dict for {kind cells} $tables {
        set rows {}
        foreach i [lsort -integer [dict keys $cells]] {
            set row {}
            foreach j [lsort -integer [dict keys [dict get $cells $i]]] {
                lappend row [dict get $cells $i $j]
            }
            lappend rows $row
        }
        dict set result $kind $rows
    }
    set mean {}
    foreach edge {rise fall} {
        set values [dict get $charges $edge]
        lappend mean [expr {[tcl::mathop::+ {*}$values] / [llength $values] * 1e12}]
    }
    return [dict create tables $result capacitance $mean]
}

# Take each window's leakage out of the supply energy, in pJ
proc char::energy {tables leakage} {
    foreach kind {rise_power fall_power} {
        set rows {}
        foreach row [dict get $tables $kind] {
            lappend rows [lmap entry $row {
                lassign $entry joules seconds state
                expr {($joules - [char::static $leakage $state] * $seconds) * 1e12}
            }]
        }
        dict set tables $kind $rows
    }
    return $tables
}

# Measure one arc session's points and keep the result beside them
proc char::measure_session {folder} {
    set plan [bench::slurp [file join $folder plan.txt]]
    dict with plan {}
    set result [char::arc $points $related $output $sense $side $vdd]
    set channel [open [file join $folder measured.txt] w]
    puts $channel $result
    close $channel
}

# Read a measured arc back
proc char::measured {folder} {
    set path [file join $folder measured.txt]
    if {![file exists $path]} {
        error "no measured figures at $path"
    }
    set result [bench::slurp $path]
    if {[catch {dict get $result tables}] || [catch {dict get $result capacitance}]} {
        error "$path does not hold measured tables and capacitances"
    }
    return $result
}

# Refuse a load axis that stops short of its reach
proc char::reach {cell corner loads factor capacitance {what "its input capacitance"}} {
    set needed [expr {$factor * $capacitance}]
    if {[lindex $loads end] < $needed} {
        error "$cell at $corner: the load axis ends at [lindex $loads end] pF, short of $factor times $what ([format %.5f $needed] pF)"
    }
}

# Read the static states' supply power
proc char::leakage {log states vdd} {
    set text [bench::slurp $log]
    set names [lmap n [lsearch -all $states *] {string cat leak_ $n}]
    set values [bench::values $text $names]
    set result {}
    foreach state $states name $names {
        set current [dict get $values $name]
        if {$current <= 0} {
            error "the supply delivers no current ($current A) in state $state"
        }
        lappend result [list $state [expr {$current * $vdd}]]
    }
    return $result
}

# Give the leakage figures that the energy windows take out
# A window with the clock high has no figure of its own, because the latch
# can hold either level, so it takes the figure of the same state with the
# clock low. At ss the whole leakage over a window is about 0.1 % of the
# window's energy, so the error is smaller still.
proc char::held {leakage clock} {
    set result $leakage
    foreach item $leakage {
        lassign $item state watts
        if {[dict exists $state $clock] && [dict get $state $clock] == 0} {
            lappend result [list [dict replace $state $clock 1] $watts]
        }
    }
    return $result
}

# Read both GATE searches of a clock-gated cell at one corner
proc char::gated {plan gate vdd} {
    set slews [dict get $gate slews]
    set count [llength $slews]
    set result [dict create slews $slews]
    set capacitance {}
    foreach edge {rise fall} {
        set found [constraint::read [dict get $plan $edge] $edge $vdd $count $count $count]
        dict set result $edge [dict filter $found key setup hold]
        lappend capacitance [dict get $found capacitance]
        puts "char: [file tail [file dirname [dict get $plan $edge]]], [dict get $found trials] trials"
    }
    dict set result capacitance $capacitance
    return $result
}

# Characterise cells at every corner and write one library a corner
proc char::run {limits extracted lefs out cells} {
    set root [header::pdk_root]
    set corners [corners::read $limits]
    set base [file normalize build/char]
    set jobs {}
    set plan {}

    # decks
    foreach corner $corners {
        set name [dict get $corner name]
        file mkdir [file join $base $name]
        set header [file join $base $name header.spice]
        set channel [open $header w]
        puts -nonewline $channel [header::text $corner $root]
        close $channel
        foreach cell $cells {
            set entry [cells::get $cell]
            set netlist [file normalize [file join $extracted $cell.spice]]
            set ports [deck::ports $netlist $cell]
            set folder [file join $base $name $cell.leakage]
            file delete -force $folder
            file mkdir $folder
            set chosen [expr {[dict exists $entry states] ? [dict get $entry states] : {}}]
            set states [deck::leakage $folder $cell $name [dict get $corner vdd] $ports [dict get $entry inputs] $header $netlist $chosen]
            lappend jobs [dict create label char/$name/$cell.leakage deck [file join $folder deck.spice]]
            dict set plan $name $cell leakage [list [file join $folder deck.out] $states]
            dict for {related side} [dict get $entry arcs] {
                set folder [file join $base $name $cell.$related]
                file delete -force $folder
                file mkdir $folder
                set points [deck::arc $folder $cell $name $ports $related $side [dict get $entry output] \
                    $cells::slews [dict get $entry loads] [dict get $entry settle] $header $netlist \
                    [expr {[dict exists $entry step] ? [dict get $entry step] : ""}]]
                set channel [open [file join $folder plan.txt] w]
                puts $channel [dict create points $points related $related output [dict get $entry output] \
                    sense [dict get $entry sense] side $side vdd [dict get $corner vdd]]
                close $channel
                lappend jobs [dict create label char/$name/$cell.$related deck [file join $folder deck.spice]]
                dict set plan $name $cell arcs $related $folder
            }
            if {[dict exists $entry gate]} {
                set gate [dict get $entry gate]
                set slews [dict get $gate slews]
                set pins [dict create clock [dict get $gate clock] enable [dict get $gate enable] output [dict get $entry output]]
                foreach edge {rise fall} {
                    set folder [file join $base $name $cell.[dict get $gate enable]_$edge]
                    file delete -force $folder
                    file mkdir $folder
                    constraint::deck $folder $cell $name $ports $pins $edge [dict get $corner vdd] $slews $slews \
                        [lindex [dict get $entry loads] 0] [dict get $entry step] $header $netlist
                    lappend jobs [dict create label char/$name/$cell.[dict get $gate enable]_$edge deck [file join $folder deck.spice]]
                    dict set plan $name $cell search $edge [file join $folder deck.out]
                }
            }
        }
    }

    # sessions
    set workers [pool::workers]
    puts "char: [llength $jobs] sessions on $workers workers"
    pool::run $jobs $workers

    # tables and libraries
    file mkdir $out
    foreach corner $corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set library {}
        foreach cell $cells {
            set entry [cells::get $cell]
            lassign [dict get $plan $name $cell leakage] log states
            set leakage [char::leakage $log $states $vdd]
            set result [dict create area [char::area [file join $lefs $cell.lef] $cell] \
                function [dict get $entry function] output [dict get $entry output] \
                sense [dict get $entry sense] inputs [dict get $entry inputs] \
                slews $cells::slews loads [dict get $entry loads] leakage $leakage]
            set taken $leakage
            if {[dict exists $entry gate]} {
                set gate [dict get $entry gate]
                set taken [char::held $leakage [dict get $gate clock]]
                set search [char::gated [dict get $plan $name $cell search] $gate $vdd]
                dict set result gate [dict filter $gate key clock enable node]
                dict set result constraints [dict remove $search capacitance]
                dict set result capacitance [dict get $gate enable] [dict get $search capacitance]
            }
            set largest 0.0
            dict for {related side} [dict get $entry arcs] {
                set measured [char::measured [dict get $plan $name $cell arcs $related]]
                set capacitance [dict get $measured capacitance]
                dict set result arcs $related [char::energy [dict get $measured tables] $taken]
                dict set result capacitance $related $capacitance
                set largest [tcl::mathfunc::max $largest {*}$capacitance]
            }
            if {[dict exists $entry design]} {
                char::reach $cell $name [dict get $entry loads] [dict get $entry design] [expr {$sizes::load_fF / 1000.0}] "the design load"
            } else {
                char::reach $cell $name [dict get $entry loads] [dict get $entry reach] $largest
            }
            dict set library $cell $result
        }
        set path [file join $out spine_$name.lib]
        set channel [open $path w]
        puts -nonewline $channel [liberty::text spine_$name $corner $library]
        close $channel
        puts "char: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh char/char.tcl LIMITS EXTRACTED_DIR LEF_DIR OUT_DIR CELL ..."
        exit 2
    }
    lassign $argv limits extracted lefs out
    if {[catch {char::run $limits $extracted $lefs $out [lrange $argv 4 end]} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
