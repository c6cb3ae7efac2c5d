# Liberty figures of spine_inv_unit against hand figures

namespace eval charcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell spine_inv_unit
    variable corner tt

    # Accepted ratios of Liberty to hand
    variable capacitance_band {0.7 1.3}
    variable slope_band {0.75 1.33}
}

source [file join $charcheck::root checks handcalc.tcl]
source [file join $charcheck::root char reader.tcl]
source [file join $charcheck::root char header.tcl]
source [file join $charcheck::root char corners.tcl]
source [file join $charcheck::root benches bench.tcl]

proc charcheck::say {text} {
    puts "charcheck: $text"
    flush stdout
}

# Read the extracted netlist of one cell
proc charcheck::netlist {path cell} {
    if {![file isfile $path]} {
        error "no extracted netlist at $path"
    }
    set netlist [handcalc::read_netlist $path]
    if {[dict get $netlist name] ne $cell} {
        error "$path holds [dict get $netlist name], not $cell"
    }
    return $netlist
}

# Sum the gate and wiring capacitance on a net, in fF
# handcalc counts each gate's drain overlap twice, as the column check does.
proc charcheck::input_fF {netlist net} {
    return [handcalc::net_load $netlist $net]
}

# Check the library's units and corner
proc charcheck::library {tree corner} {
    set found {}
    foreach node [dict get $tree body] {
        switch -- [dict get $node kind] {
            simple {
                dict set found [dict get $node name] [dict get $node value]
            }
            complex {
                dict set found [dict get $node name] [dict get $node args]
            }
        }
    }
    set file [dict get $tree file]
    foreach {name want} [list time_unit 1ns capacitive_load_unit {1 pf} default_operating_conditions $corner] {
        if {![dict exists $found $name]} {
            error "$file has no $name"
        }
        if {[string tolower [dict get $found $name]] ne $want} {
            error "$file has $name '[dict get $found $name]', not '$want'"
        }
    }
}

# Read an input pin's capacitance, or one edge's, in fF
proc charcheck::pin_fF {tree cell pin {name capacitance}} {
    set value [reader::attribute $tree $cell $pin $name]
    if {![bench::number $value] || $value <= 0} {
        error "the $name of $cell pin $pin is '$value', not a positive number"
    }
    return [expr {$value * 1e3}]
}

# Take a table's delay slope between its two largest loads at the smallest input transition
# A slope in ns per pF is the same number in ps per fF.
proc charcheck::table_slope {table} {
    set loads [lrange [dict get $table index_2] end-1 end]
    if {[llength $loads] < 2} {
        error "the table has fewer than two loads"
    }
    set delays [lrange [lindex [dict get $table values] 0] end-1 end]
    lassign $loads low_load high_load
    lassign $delays low_delay high_delay
    set slope [expr {($high_delay - $low_delay) / ($high_load - $low_load)}]
    return [dict create slew [lindex [dict get $table index_1] 0] loads $loads delays $delays slope $slope]
}

# Give the delay that a fF of load adds while a device pulls the output half the supply, in ps/fF
proc charcheck::hand_slope {vdd full half} {
    foreach {name value} [list supply $vdd "current at the full supply" $full "current at half the supply" $half] {
        if {![bench::number $value] || $value <= 0} {
            error "the $name must be a positive number, not '$value'"
        }
    }
    set average [expr {($full + $half) / 2.0}]

    # Scale V/A, which is s/F, to ps/fF
    return [expr {$vdd / 2.0 / $average * 1e-3}]
}

# Give the ratio of a measured figure to its hand figure, failing outside the band
proc charcheck::compare {measured hand band} {
    foreach {name value} [list "measured figure" $measured "reference figure" $hand] {
        if {![bench::number $value] || $value <= 0} {
            error "the $name must be a positive number, not '$value'"
        }
    }
    set ratio [expr {double($measured) / $hand}]
    lassign $band low high
    if {$ratio < $low || $ratio > $high} {
        return -code error -errorcode {CHARCHECK BAND} \
            [format "ratio %.4f lies outside %g to %g" $ratio $low $high]
    }
    return $ratio
}

# Check that each edge's slope lies nearer the prediction of its own device
# Distances are |ln ratio|, and the fall edge belongs to the pull-down device.
proc charcheck::edges {fall rise down up} {
    foreach {name value} [list "fall slope" $fall "rise slope" $rise "pull-down prediction" $down "pull-up prediction" $up] {
        if {![bench::number $value] || $value <= 0} {
            error "the $name must be a positive number, not '$value'"
        }
    }
    set distances {}
    foreach {edge measured own own_name other other_name} [list \
            fall $fall $down pull-down $up pull-up \
            rise $rise $up pull-up $down pull-down] {
        set to_own [expr {abs(log(double($measured) / $own))}]
        set to_other [expr {abs(log(double($measured) / $other))}]
        if {$to_own >= $to_other} {
            return -code error -errorcode {CHARCHECK EDGE} [format \
                "the %s slope %.3f ps/fF lies %.3f from the %s prediction %.3f and %.3f from the %s prediction %.3f" \
                $edge $measured $to_own $own_name $own $to_other $other_name $other]
        }
        dict set distances $edge [list $to_own $to_other]
    }
    return $distances
}

# Write a deck with four copies of the cell, each with its output held by a source
# The input is held at a rail and each copy gives one drain current of the
# conducting device, at the full supply across it and at half.
proc charcheck::deck {folder header netlist cell ports} {
    foreach port $ports {
        if {$port ni {A Y VDD VSS}} {
            error "$cell has the port $port, but the deck knows only A, Y, VDD and VSS"
        }
    }
    foreach port {A Y VDD VSS} {
        if {$port ni $ports} {
            error "$cell has no port $port"
        }
    }

    set lines [list "* $cell drain currents at the rails" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "Vdd vdd 0 {vdd}" \
        "Va_high a_high 0 {vdd}" \
        "Va_low a_low 0 0"]
    foreach {copy input output} [list down_full a_high "{vdd}" down_half a_high "{vdd/2}" \
            up_full a_low 0 up_half a_low "{vdd/2}"] {
        set nodes [dict create A $input Y y_$copy VDD vdd VSS 0]
        lappend lines "Vy_$copy y_$copy 0 $output" \
            "X$copy [join [lmap port $ports {dict get $nodes $port}]] $cell"
    }

    # Print each current as it flows from the supply towards ground
    lappend lines ".control" "set num_threads=1" "op"
    foreach {copy sign} {down_full - down_half - up_full "" up_half ""} {
        lappend lines "let $copy = ${sign}i(vy_$copy)" "print $copy"
    }
    lappend lines ".endc" ".end"

    file mkdir $folder
    set path [file join $folder currents.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Read the four drain currents that ngspice printed, in A
proc charcheck::currents {text} {
    set found [bench::values $text {down_full down_half up_full up_half}]
    dict for {name value} $found {
        if {$value <= 0} {
            error "the drain current $name is $value A, but the conducting device must drive a positive current"
        }
    }
    return $found
}

# Judge one ratio and print it
proc charcheck::judge {what measured hand unit band} {
    set status [catch {compare $measured $hand $band} result options]
    if {$status && [dict get $options -errorcode] ne {CHARCHECK BAND}} {
        return -options $options $result
    }
    say [format "%s %.3f %s measured, %.3f %s from the hand formula, ratio %.3f" \
        $what $measured $unit $hand $unit [expr {double($measured) / $hand}]]
    if {$status} {
        puts stderr "charcheck: FAIL $what: $result"
        return 1
    }
    return 0
}

# Compare both figures and give the names of the comparisons that failed
proc charcheck::run {liberty extracted} {
    variable root
    variable cell
    variable corner
    variable capacitance_band
    variable slope_band
    set failed {}

    # Read the Liberty file
    say "reading $liberty"
    set tree [reader::read $liberty]
    library $tree $corner
    set measured_fF [pin_fF $tree $cell A]

    # Sum the input capacitance with the hand formula
    set path [file join $extracted $cell.spice]
    say "reading $path"
    set netlist [netlist $path $cell]
    set hand [input_fF $netlist A]
    dict with hand {
        say [format "A gates %.3f fF, wiring %.3f fF, total %.3f fF" $gate_fF $wiring_fF $total_fF]
    }
    if {[judge "A capacitance" $measured_fF [dict get $hand total_fF] fF $capacitance_band]} {
        lappend failed "A capacitance"
    }

    # Find the corner
    set chosen [corners::find [file join $root signoff spine.limits.toml] $corner]
    set vdd [dict get $chosen vdd]

    # Run the drain currents
    set folder [file join $root build charcheck $corner]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts -nonewline $channel [header::text $chosen [header::pdk_root]]
    close $channel
    set deck [deck $folder $header [file normalize $path] $cell [dict get $netlist ports]]
    say "running ngspice on $deck"
    set found [currents [bench::ngspice $deck charcheck/$corner]]

    # Predict the slopes
    set half [format %g [expr {$vdd / 2.0}]]
    set prediction {}
    foreach {device full_name half_name} {pull-down down_full down_half pull-up up_full up_half} {
        set full [dict get $found $full_name]
        set partial [dict get $found $half_name]
        say [format "%s current %.1f uA at VDS %g V, %.1f uA at %s V, average %.1f uA" \
            $device [expr {$full * 1e6}] $vdd [expr {$partial * 1e6}] $half [expr {($full + $partial) / 2.0 * 1e6}]]
        dict set prediction $device [hand_slope $vdd $full $partial]
        say [format "%s prediction %.3f ps/fF" $device [dict get $prediction $device]]
    }

    # Compare the table slopes
    set measured {}
    foreach {edge kind device} {fall cell_fall pull-down rise cell_rise pull-up} {
        set figures [table_slope [reader::table $tree $cell Y A $kind]]
        dict with figures {
            say [format "%s at %g ns input transition: %.2f ps at %g fF, %.2f ps at %g fF" $kind $slew \
                [expr {[lindex $delays 0] * 1e3}] [expr {[lindex $loads 0] * 1e3}] \
                [expr {[lindex $delays 1] * 1e3}] [expr {[lindex $loads 1] * 1e3}]]
        }
        dict set measured $edge $slope
        if {[judge "$edge slope" $slope [dict get $prediction $device] ps/fF $slope_band]} {
            lappend failed "$edge slope"
        }
    }

    # Check the edges against both devices
    set status [catch {edges [dict get $measured fall] [dict get $measured rise] \
        [dict get $prediction pull-down] [dict get $prediction pull-up]} result options]
    if {$status && [dict get $options -errorcode] ne {CHARCHECK EDGE}} {
        return -options $options $result
    }
    if {$status} {
        puts stderr "charcheck: FAIL edges: $result"
        lappend failed edges
    } else {
        foreach {edge own other} {fall pull-down pull-up rise pull-up pull-down} {
            lassign [dict get $result $edge] to_own to_other
            say [format "%s slope lies %.3f from the %s prediction and %.3f from the %s one (|ln ratio|)" \
                $edge $to_own $own $to_other $other]
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/charcheck.tcl LIBERTY EXTRACTED_FOLDER"
        exit 2
    }
    if {[catch {charcheck::run {*}$argv} failed]} {
        puts stderr "charcheck: $failed"
        exit 1
    }
    if {[llength $failed]} {
        puts stderr "charcheck: failed [join $failed {, }]"
        exit 1
    }
    charcheck::say "every comparison passes"
}
