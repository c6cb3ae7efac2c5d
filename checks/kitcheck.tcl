# Kit cells with resistance against the kit's tables

namespace eval kitcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Kit cells, each with its arc and the pins held at the supply
    variable cells {
        sky130_fd_sc_hd__clkbuf_16 {input A output X held {}}
        sky130_fd_sc_hd__buf_16 {input A output X held {}}
        sky130_fd_sc_hd__dlclkp_4 {input CLK output GCLK held GATE}
    }
    variable corners {tt ss ff}

    # Kit Liberty file of each corner, in the kit's folder unless one is given
    variable libraries {
        tt sky130_fd_sc_hd__tt_025C_1v80.lib
        ss sky130_fd_sc_hd__ss_100C_1v60.lib
        ff sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
    variable liberty_folder ""

    # Table point of each cell and corner, as index_1 and index_2 entries from 1
    # dlclkp_4's CLK to GCLK tables have clkbuf_16's input transitions at
    # every corner, and loads that the kit scaled to end at dlclkp_4's own
    # max_capacitance. The same entries therefore put dlclkp_4 at the same
    # input transition and at the same share of its drive as the buffers.
    variable points {
        sky130_fd_sc_hd__clkbuf_16 {tt {4 6} ss {3 5} ff {4 6}}
        sky130_fd_sc_hd__buf_16 {tt {4 6} ss {3 5} ff {4 6}}
        sky130_fd_sc_hd__dlclkp_4 {tt {4 6} ss {3 5} ff {4 6}}
    }

    # Accepted ratio of the rc netlist's delay to the table's
    # The tt band is narrow enough that a swapped pair of edges falls outside
    # it, because each cell's rise and fall differ by 17 % or more at tt.
    variable bands {tt {0.9 1.1} ss {0.8 1.2} ff {0.8 1.2}}

    # Transient step, and how long each input level is held
    # A level lasts hold_factor times the longer ramp plus the longer table
    # delay, and each output must then lie within settle_share of its rail.
    variable step_ps 1
    variable hold_factor 4
    variable settle_share 0.05

    variable columns {cell corner edge transition_ps load_fF table_ps rc_ps signoff_ps ratio verdict}
}

source [file join $kitcheck::root benches bench.tcl]
source [file join $kitcheck::root checks handcalc.tcl]
source [file join $kitcheck::root study area.tcl]
source [file join $kitcheck::root char reader.tcl]
source [file join $kitcheck::root char header.tcl]
source [file join $kitcheck::root char corners.tcl]
source [file join $kitcheck::root char measure.tcl]
source [file join $kitcheck::root char pool.tcl]

proc kitcheck::say {text} {
    puts "kitcheck: $text"
    flush stdout
}

# Check that the tools are there
proc kitcheck::tools {} {
    if {[auto_execok ngspice] eq ""} {
        error "no ngspice on the PATH"
    }
    if {![file executable /usr/bin/time]} {
        error "no /usr/bin/time, which logs each session's CPU time"
    }
}

# Read one subcircuit, refusing any line that is not a device, resistor or capacitor
# handcalc passes over lines that it does not know, so they are checked here.
proc kitcheck::netlist {path cell} {
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    if {[string trim [bench::slurp $path]] eq ""} {
        error "the netlist $path is empty"
    }
    set netlist [handcalc::read_netlist $path]
    if {[dict get $netlist name] ne $cell} {
        error "$path holds [dict get $netlist name], not $cell"
    }

    set place before
    foreach entry [handcalc::logical_lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        switch -- $place {
            before {
                if {$keyword eq ".subckt"} {
                    set place inside
                    continue
                }
            }
            inside {
                if {$keyword eq ".ends"} {
                    set place after
                    continue
                }
                switch -- [string index $keyword 0] {
                    x - m - c {
                        continue
                    }
                    r {
                        if {[llength $words] == 4 && ![catch {handcalc::spice_value [lindex $words 3]}]} {
                            continue
                        }
                    }
                }
            }
            after {
                if {$keyword eq ".end" && [llength $words] == 1} {
                    continue
                }
            }
        }
        error "$path:$number: cannot read '$line'"
    }

    # Refuse m=, which the kit's fets ignore
    foreach device [dict get $netlist devices] {
        if {[dict get $device m] != 1} {
            error "$path:[dict get $device line]: device [dict get $device name] has m=[dict get $device m], which the kit's models ignore"
        }
    }
    return $netlist
}

# Count the devices by model, width and length
proc kitcheck::census {netlist} {
    set counts {}
    foreach device [dict get $netlist devices] {
        dict incr counts [list [dict get $device model] \
            [format %.6g [dict get $device w]] [format %.6g [dict get $device l]]]
    }
    return $counts
}

proc kitcheck::device_name {key} {
    lassign $key model w l
    return "$model w=$w l=$l"
}

# Check that the rc netlist holds exactly the devices of signoff's
# Magic's resistance extraction splits nets, never devices, so the counts
# must match.
proc kitcheck::same_devices {reference rc} {
    set theirs [census $reference]
    set ours [census $rc]
    set reference_path [dict get $reference path]
    set rc_path [dict get $rc path]

    # Sort the differences
    set missing {}
    set extra {}
    foreach key [lsort -unique [concat [dict keys $theirs] [dict keys $ours]]] {
        set want [expr {[dict exists $theirs $key] ? [dict get $theirs $key] : 0}]
        set have [expr {[dict exists $ours $key] ? [dict get $ours $key] : 0}]
        if {$have < $want} {
            lappend missing [list $key $have $want]
        } elseif {$have > $want} {
            lappend extra [list $key $have $want]
        }
    }
    if {![llength $missing] && ![llength $extra]} {
        return [llength [dict get $reference devices]]
    }

    # Name the first difference, a change of size before a plain loss or gain
    foreach lost $missing {
        foreach gained $extra {
            if {[lindex $lost 0 0] eq [lindex $gained 0 0]} {
                return -code error -errorcode {KITCHECK DEVICES} \
                    "$rc_path has a [device_name [lindex $gained 0]] where $reference_path has a [device_name [lindex $lost 0]]"
            }
        }
    }
    if {[llength $missing]} {
        lassign [lindex $missing 0] key have want
        return -code error -errorcode {KITCHECK DEVICES} \
            "$rc_path lacks a [device_name $key] of $reference_path ($have against $want)"
    }
    lassign [lindex $extra 0] key have want
    return -code error -errorcode {KITCHECK DEVICES} \
        "$rc_path has an extra [device_name $key] that $reference_path lacks ($have against $want)"
}

# Give the kit's Liberty file of a corner
proc kitcheck::library_path {corner} {
    variable libraries
    variable liberty_folder
    if {![dict exists $libraries $corner]} {
        error "no kit Liberty file is named for the corner $corner"
    }
    set folder $liberty_folder
    if {$folder eq ""} {
        set folder [file join [header::pdk_root] sky130A libs.ref sky130_fd_sc_hd lib]
    }
    return [file join $folder [dict get $libraries $corner]]
}

# Parse the library header and one cell group of a Liberty file
# The templates and thresholds sit before the first cell, so that part is
# kept, and newlines stand in for the other cells to keep every line number.
proc kitcheck::liberty {path cell} {
    if {[file isfile $path] && [file size $path] == 0} {
        error "the Liberty file $path is empty"
    }
    set group [area::liberty_group $path $cell]
    set text [bench::slurp $path]
    regexp -indices {\mcell\s*\(} $text first
    set head [string range $text 0 [lindex $first 0]-1]
    set start [string first $group $text]
    set gap [expr {[regexp -all {\n} [string range $text 0 $start-1]] - [regexp -all {\n} $head]}]
    return [reader::parse $path "$head[string repeat \n $gap]$group\n\}"]
}

proc kitcheck::library_value {tree name} {
    set value [reader::simple $tree $tree $name "the library"]
    if {![reader::finite $value]} {
        error "[dict get $tree file] has $name '$value', not a finite number"
    }
    return $value
}

# Check the library's units and that it was characterised at the corner
proc kitcheck::library {tree corner} {
    set file [dict get $tree file]
    set time [reader::simple $tree $tree time_unit "the library"]
    if {[string tolower $time] ne "1ns"} {
        error "$file has time_unit '$time', not 1ns"
    }
    set args [dict get [reader::complex $tree $tree capacitive_load_unit "the library"] args]
    lassign $args scale unit
    if {[llength $args] != 2 || ![reader::finite $scale] || $scale != 1 || [string tolower $unit] ne "pf"} {
        error "$file has capacitive_load_unit ([join $args {, }]), not (1, pf)"
    }
    foreach {name key unit} {nom_voltage vdd V nom_temperature temp C} {
        set value [library_value $tree $name]
        set want [dict get $corner $key]
        if {abs($value - $want) > 1e-6 * max(1.0, abs($want))} {
            error "$file has $name $value, but the corner [dict get $corner name] is at $want $unit"
        }
    }
}

# Read the delay and slew thresholds in percent, and the slew derate
proc kitcheck::thresholds {tree} {
    set file [dict get $tree file]
    set found {}
    foreach edge {rise fall} {
        foreach kind {input output slew_lower slew_upper} {
            set name ${kind}_threshold_pct_$edge
            set value [library_value $tree $name]
            if {$value <= 0 || $value >= 100} {
                error "$file has $name $value, which is not between 0 and 100"
            }
            dict set found $name $value
        }
        if {[dict get $found slew_lower_threshold_pct_$edge] >= [dict get $found slew_upper_threshold_pct_$edge]} {
            error "$file has its lower slew threshold of the $edge at or above its upper one"
        }
    }
    set derate [library_value $tree slew_derate_from_library]
    if {$derate <= 0} {
        error "$file has slew_derate_from_library $derate, which is not above zero"
    }
    dict set found slew_derate_from_library $derate
    return $found
}

# Give the 0 to 100 % time of a straight ramp that has a table's input transition
# A table's transition is the time between the slew thresholds times the derate.
proc kitcheck::ramp {transition lower upper derate} {
    return [expr {$transition / $derate / (($upper - $lower) / 100.0)}]
}

# Check that an arc's output follows its input
proc kitcheck::sense {tree cell pin related} {
    set found {}
    foreach node [reader::groups [dict get [reader::pin_group $tree $cell $pin] body] timing] {
        set where "a timing group of pin $pin of cell $cell"
        if {$related in [regexp -all -inline {\S+} [reader::simple $tree $node related_pin $where]]} {
            lappend found [reader::simple $tree $node timing_sense $where]
        }
    }
    if {$found ne "positive_unate"} {
        error "the $related to $pin arc of $cell in [dict get $tree file] has the timing sense '[join $found {, }]', but the decks need positive_unate"
    }
}

# Read both delays of an arc at one point of its tables, in ns and pF
proc kitcheck::point {tree cell pin related entries} {
    lassign $entries row column
    set file [dict get $tree file]
    set found {}
    foreach kind {cell_rise cell_fall} {
        set table [reader::table $tree $cell $pin $related $kind]
        foreach {index entry} [list index_1 $row index_2 $column] {
            set count [llength [dict get $table $index]]
            if {![string is entier -strict $entry] || $entry < 1 || $entry > $count} {
                error "entry '$entry' of $index lies outside the $kind table of $cell in $file, which has $count"
            }
        }
        set transition [lindex [dict get $table index_1] $row-1]
        set load [lindex [dict get $table index_2] $column-1]
        if {[dict exists $found transition] && ([dict get $found transition] != $transition
                || [dict get $found load] != $load)} {
            error "the cell_rise and cell_fall tables of $cell in $file have other indices"
        }
        set delay [lindex [dict get $table values] $row-1 $column-1]
        if {$delay <= 0} {
            error "the $kind table of $cell in $file gives $delay ns at entry $row, $column"
        }
        dict set found transition $transition
        dict set found load $load
        dict set found $kind $delay
    }
    return $found
}

# Give the input edges and the end of the transient, in s
# Each output must have settled by the next input edge, so those are the
# times at which it is checked.
proc kitcheck::schedule {rise_ramp fall_ramp longest_delay factor} {
    foreach value [list $rise_ramp $fall_ramp $longest_delay $factor] {
        measure::positive $value "a schedule figure"
    }
    set hold [expr {$factor * (max($rise_ramp, $fall_ramp) + $longest_delay)}]
    set rise_start [expr {max($rise_ramp, $fall_ramp)}]
    set fall_start [expr {$rise_start + $rise_ramp + $hold}]
    set stop [expr {$fall_start + $fall_ramp + $hold}]
    return [dict create rise_start $rise_start rise_ramp $rise_ramp \
        fall_start $fall_start fall_ramp $fall_ramp stop $stop]
}

# Give the deck node of each port
proc kitcheck::nodes {ports input output held copy} {
    set nodes {}
    foreach port $ports {
        if {$port in {VGND VNB}} {
            lappend nodes 0
        } elseif {$port in {VPWR VPB} || $port in $held} {
            lappend nodes vdd
        } elseif {$port eq $input} {
            lappend nodes in
        } elseif {$port eq $output} {
            lappend nodes out_$copy
        } else {
            error "the deck has no node for the port $port"
        }
    }
    foreach port [list $input $output {*}$held] {
        if {$port ni $ports} {
            error "the subcircuit has no port $port"
        }
    }
    return $nodes
}

# Write one deck that drives both netlists from one ramp, each with the table's load
proc kitcheck::deck {folder header reference rc cell ports arc vdd load schedule step_ps} {
    dict with arc {}
    dict with schedule {}
    set volts [format %g $vdd]
    set wave [file join $folder wave.txt]
    set lines [list "* $cell, rc and signoff's netlists side by side" \
        ".include \"$header\"" \
        ".include \"$reference\"" \
        ".include \"$rc\"" \
        "Vdd vdd 0 $volts" \
        [format "Vin in 0 PWL(0 0 %.9g 0 %.9g %s %.9g %s %.9g 0 %.9g 0)" \
            $rise_start [expr {$rise_start + $rise_ramp}] $volts \
            $fall_start $volts [expr {$fall_start + $fall_ramp}] $stop] \
        "Xrc [join [nodes $ports $input $output $held rc]] ${cell}_rc" \
        "Xsignoff [join [nodes $ports $input $output $held signoff]] $cell" \
        [format "Crc out_rc 0 %.9g" $load] \
        [format "Csignoff out_signoff 0 %.9g" $load] \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran ${step_ps}p [format %.9g $stop] 0 ${step_ps}p" \
        "wrdata $wave v(in) v(out_rc) v(out_signoff)" \
        ".endc" \
        ".end"]
    set path [file join $folder kitcheck.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Measure a delay between the Liberty's thresholds, the output following the input
# The output must still be short of its threshold when the input crosses,
# because its next crossing would belong to another edge.
proc kitcheck::delay {times input output input_level output_level edge after} {
    set start [measure::crossing $times $input $input_level $edge $after]
    set value [measure::at $times $output $start]
    if {($edge eq "rise" && $value >= $output_level) || ($edge eq "fall" && $value <= $output_level)} {
        error "the output is already at $value, past $output_level, when the input crosses at $start"
    }
    set end [measure::crossing $times $output $output_level $edge $start]
    return [expr {$end - $start}]
}

# Measure both edges of both netlists from a waveform file, in ps
proc kitcheck::measure_wave {path vdd thresholds schedule share} {
    set samples [measure::read $path {v(in) v(out_rc) v(out_signoff)}]
    set times [dict get $samples time]
    set input [dict get $samples v(in)]
    dict with schedule {}
    set found {}
    foreach copy {rc signoff} {
        set output [dict get $samples v(out_$copy)]

        # Check that the output sits at its rail before each input edge and at the end
        foreach {time level} [list $rise_start 0.0 $fall_start $vdd $stop 0.0] {
            if {[catch {measure::settled $times $output $level [expr {$share * $vdd}] $time} message]} {
                error "the $copy output in $path: $message"
            }
        }

        foreach {edge after} [list rise 0.0 fall $fall_start] {
            set input_level [expr {[dict get $thresholds input_threshold_pct_$edge] / 100.0 * $vdd}]
            set output_level [expr {[dict get $thresholds output_threshold_pct_$edge] / 100.0 * $vdd}]
            if {[catch {delay $times $input $output $input_level $output_level $edge $after} delay]} {
                error "the $copy output's $edge in $path: $delay"
            }
            dict set found $copy cell_$edge [expr {$delay * 1e12}]
        }
    }
    return $found
}

# Judge each edge of the rc netlist against the table, in ps
proc kitcheck::compare {corner table_rise table_fall rc_rise rc_fall} {
    variable bands
    if {![dict exists $bands $corner]} {
        error "no band is given for the corner $corner"
    }
    lassign [dict get $bands $corner] low high
    set rows {}
    foreach {edge table rc} [list cell_rise $table_rise $rc_rise cell_fall $table_fall $rc_fall] {
        measure::positive $table "the table's $edge"
        measure::positive $rc "the rc netlist's $edge"
        set ratio [expr {double($rc) / $table}]
        set verdict [expr {$ratio < $low || $ratio > $high ? "fail" : "pass"}]
        lappend rows [dict create edge $edge table_ps $table rc_ps $rc ratio $ratio \
            low $low high $high verdict $verdict]
    }
    return $rows
}

# Write the rows as tab-separated values with a header line
proc kitcheck::write_table {path rows} {
    variable columns
    set lines [list [join $columns \t]]
    foreach row $rows {
        dict with row {}
        lappend lines [join [list $cell $corner $edge [format %.2f $transition_ps] [format %.3f $load_fF] \
            [format %.1f $table_ps] [format %.1f $rc_ps] [format %.1f $signoff_ps] \
            [format %.4f $ratio] $verdict] \t]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Sum the CPU seconds that GNU time logged in each run folder
proc kitcheck::cpu {folders} {
    set total 0.0
    foreach folder $folders {
        set path [file join $folder time.txt]
        if {![file isfile $path]} {
            error "no session time at $path"
        }
        lassign [lindex [split [string trim [bench::slurp $path]] \n] end] elapsed user system
        foreach value [list $user $system] {
            measure::number $value "a CPU time in $path"
        }
        set total [expr {$total + $user + $system}]
    }
    return $total
}

# Check every cell's devices and delays, and give the names of the failures
proc kitcheck::run {limits extracted kit_rc out} {
    variable cells
    variable corners
    variable points
    variable step_ps
    variable hold_factor
    variable settle_share
    set limits [file normalize $limits]
    set extracted [file normalize $extracted]
    set kit_rc [file normalize $kit_rc]
    set out [file normalize $out]
    set table_path [file join $out kitcheck.tsv]
    file delete -force $table_path
    set failed {}
    tools

    # Read the corners
    set chosen {}
    foreach corner $corners {
        dict set chosen $corner [corners::find $limits $corner]
    }

    # Compare the devices of each cell
    set netlists {}
    dict for {cell arc} $cells {
        set reference [netlist [file join $extracted $cell.spice] $cell]
        set rc [netlist [file join $kit_rc $cell.spice] $cell]
        if {[dict get $rc ports] ne [dict get $reference ports]} {
            error "$cell has the ports [dict get $rc ports] in [dict get $rc path], but [dict get $reference ports] in [dict get $reference path]"
        }
        dict set netlists $cell $reference
        set status [catch {same_devices $reference $rc} result options]
        if {$status && [dict get $options -errorcode] ne {KITCHECK DEVICES}} {
            return -options $options $result
        }
        if {$status} {
            puts stderr "kitcheck: FAIL $cell devices: $result"
            lappend failed $cell/devices
        } else {
            say "$cell: the rc netlist holds the same $result devices as signoff's, by model, w and l"
        }
    }

    # Read each table point
    set plans {}
    foreach corner $corners {
        set path [library_path $corner]
        say "reading $path"
        dict for {cell arc} $cells {
            set tree [liberty $path $cell]
            library $tree [dict get $chosen $corner]
            set thresholds [thresholds $tree]
            sense $tree $cell [dict get $arc output] [dict get $arc input]
            if {![dict exists $points $cell $corner]} {
                error "no table point is given for $cell at $corner"
            }
            set point [point $tree $cell [dict get $arc output] [dict get $arc input] [dict get $points $cell $corner]]
            dict set plans $cell $corner [dict create thresholds $thresholds point $point]
        }
    }

    # Write one deck for each cell and corner
    set jobs {}
    dict for {cell arc} $cells {
        foreach corner $corners {
            set plan [dict get $plans $cell $corner]
            dict with plan {}
            set vdd [dict get $chosen $corner vdd]
            set ramps {}
            foreach edge {rise fall} {
                dict set ramps $edge [expr {[ramp [dict get $point transition] \
                    [dict get $thresholds slew_lower_threshold_pct_$edge] \
                    [dict get $thresholds slew_upper_threshold_pct_$edge] \
                    [dict get $thresholds slew_derate_from_library]] * 1e-9}]
            }
            set longest [expr {max([dict get $point cell_rise], [dict get $point cell_fall]) * 1e-9}]
            set schedule [schedule [dict get $ramps rise] [dict get $ramps fall] $longest $hold_factor]

            set folder [file join $out $corner $cell]
            file delete -force $folder
            file mkdir $folder
            set header [file join $folder header.spice]
            set channel [open $header w]
            puts -nonewline $channel [header::text [dict get $chosen $corner] [header::pdk_root]]
            close $channel
            set rc [file join $folder ${cell}_rc.spice]
            set channel [open $rc w]
            puts -nonewline $channel [bench::kit_rc $kit_rc $cell]
            close $channel
            set deck [deck $folder $header [dict get $netlists $cell path] $rc $cell \
                [dict get $netlists $cell ports] $arc $vdd [expr {[dict get $point load] * 1e-12}] \
                $schedule $step_ps]
            lappend jobs [dict create label kitcheck/$corner/$cell deck $deck]
            dict set plans $cell $corner schedule $schedule
            dict set plans $cell $corner folder $folder
        }
    }

    # Run the sessions
    set workers [expr {min([pool::workers], [llength $jobs])}]
    say "running [llength $jobs] ngspice sessions on $workers workers in $out"
    pool::run $jobs $workers

    # Measure and judge every edge
    set rows {}
    dict for {cell arc} $cells {
        foreach corner $corners {
            set plan [dict get $plans $cell $corner]
            dict with plan {}
            set measured [measure_wave [file join $folder wave.txt] [dict get $chosen $corner vdd] \
                $thresholds $schedule $settle_share]
            set judged [compare $corner [expr {[dict get $point cell_rise] * 1e3}] \
                [expr {[dict get $point cell_fall] * 1e3}] \
                [dict get $measured rc cell_rise] [dict get $measured rc cell_fall]]
            foreach row $judged {
                dict set row cell $cell
                dict set row corner $corner
                dict set row transition_ps [expr {[dict get $point transition] * 1e3}]
                dict set row load_fF [expr {[dict get $point load] * 1e3}]
                dict set row signoff_ps [measure::positive \
                    [dict get $measured signoff [dict get $row edge]] "signoff's [dict get $row edge]"]
                lappend rows $row
            }
        }
    }

    # Print and write the rows
    say [format "%-27s %-6s %-9s %9s %9s %9s %9s %10s %7s %-10s %s" \
        cell corner edge trans_ps load_fF table_ps rc_ps signoff_ps ratio band verdict]
    foreach row $rows {
        dict with row {}
        say [format "%-27s %-6s %-9s %9.2f %9.3f %9.1f %9.1f %10.1f %7.4f %-10s %s" \
            $cell $corner $edge $transition_ps $load_fF $table_ps $rc_ps $signoff_ps $ratio \
            "$low to $high" $verdict]
        if {$verdict ne "pass"} {
            lappend failed $cell/$corner/$edge
        }
    }
    write_table $table_path $rows
    say "wrote $table_path"
    set folders [lmap job $jobs {file dirname [dict get $job deck]}]
    say [format "%d ngspice session%s took %.1f CPU-s" [llength $jobs] \
        [expr {[llength $jobs] == 1 ? "" : "s"}] [cpu $folders]]
    return $failed
}

# Give the items that the pending list holds open, as CELL/CORNER/EDGE or CELL/devices
proc kitcheck::open_items {path} {
    if {![file isfile $path]} {
        error "no pending list at $path"
    }
    set items {}
    foreach line [split [bench::slurp $path] \n] {
        if {[regexp {^study:kitcheck:(\S+)\s+\S} $line -> item]} {
            if {![regexp {^sky130_fd_sc_hd__\w+/(devices|(tt|ss|ff)/cell_(rise|fall))$} $item]} {
                error "$path holds the row study:kitcheck:$item, which names no item of kitcheck"
            }
            lappend items $item
        } elseif {[regexp {^study:kitcheck} $line]} {
            error "$path has a kitcheck row with no item or no reason: '$line'"
        }
    }
    return $items
}

# Split the failed items into those held open and those that fail the check
# A row for an item that passes fails too, so that a mended item leaves the list.
proc kitcheck::settle {failed open} {
    set unlisted {}
    set listed {}
    foreach item $failed {
        if {$item in $open} {
            lappend listed $item
        } else {
            lappend unlisted $item
        }
    }
    set stale {}
    foreach item $open {
        if {$item ni $failed} {
            lappend stale $item
        }
    }
    return [dict create open $listed failed $unlisted stale $stale]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh checks/kitcheck.tcl LIMITS EXTRACTED KIT_RC OUT PENDING"
        exit 2
    }
    if {[catch {
        set open [kitcheck::open_items [lindex $argv 4]]
        kitcheck::settle [kitcheck::run {*}[lrange $argv 0 3]] $open
    } verdict]} {
        puts stderr "kitcheck: $verdict"
        exit 1
    }
    foreach item [dict get $verdict open] {
        kitcheck::say "open: $item misses its band and stands in the pending list"
    }
    set status 0
    if {[llength [dict get $verdict failed]]} {
        puts stderr "kitcheck: failed [join [dict get $verdict failed] {, }]"
        set status 1
    }
    if {[llength [dict get $verdict stale]]} {
        puts stderr "kitcheck: the pending list holds [join [dict get $verdict stale] {, }], which passed; remove the rows"
        set status 1
    }
    if {$status} {
        exit 1
    }
    kitcheck::say "every cell holds signoff's devices and lies within its band of the kit's tables, or stands in the pending list"
}
