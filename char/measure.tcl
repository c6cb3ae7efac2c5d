# Waveform measurements

namespace eval measure {}

# Convert one number, refusing text, nan and inf
proc measure::number {value what} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} {
        error "$what is '$value', which is not a finite number"
    }
    scan $value %g number
    if {abs($number) > 1.7976931348623157e308} {
        error "$what is '$value', which is not a finite number"
    }
    return $number
}

# Convert one number that must be above zero
proc measure::positive {value what} {
    set number [measure::number $value $what]
    if {$number <= 0.0} {
        error "$what is $value, which is not above zero"
    }
    return $number
}

# Read the columns named in a wrdata file
proc measure::read {path names} {
    if {![file isfile $path]} {
        error "no waveform file at $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    # Keep numbered lines that hold something
    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] ne ""} {
            lappend lines $line_number $line
        }
    }
    if {[llength $lines] == 0} {
        error "the waveform file $path is empty"
    }

    # Find the requested columns in the header
    set header [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[lindex $header 0] ne "time"} {
        error "the header of $path begins with '[lindex $header 0]', not time"
    }
    set columns [dict create time 0]
    foreach name $names {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "the header of $path has no column $name"
        }
        dict set columns $name $column
    }

    # Check and collect every sample
    # A body of digits, signs, points and exponents only can be read as Tcl
    # lists and checked with string is double; anything else takes the slow
    # path, where measure::number words the error.
    set plain [expr {![regexp {[^-+0-9.eE \t\r\n]} [join [lrange $lines 3 end] \n]]}]
    set width [llength $header]
    set previous ""
    set rows 0
    foreach {line_number line} [lrange $lines 2 end] {
        set fields [expr {$plain ? $line : [regexp -all -inline {\S+} $line]}]
        if {[llength $fields] != $width} {
            error "line $line_number of $path has [llength $fields] fields, the header has $width"
        }
        set values {}
        set column 0
        foreach field $fields {
            incr column
            if {$plain && [string is double -strict $field] && [scan $field %g value] == 1
                    && abs($value) <= 1.7976931348623157e308} {
                lappend values $value
            } else {
                lappend values [measure::number $field "field $column on line $line_number of $path"]
            }
        }
        set time [lindex $values 0]
        if {$previous ne "" && $time <= $previous} {
            error "time does not increase at line $line_number of $path ($time after $previous)"
        }
        set previous $time
        dict for {name column} $columns {
            lappend samples($name) [lindex $values $column]
        }
        incr rows
    }
    if {$rows < 2} {
        error "the waveform file $path holds $rows samples, at least two are needed"
    }
    set result {}
    foreach name [dict keys $columns] {
        dict set result $name $samples($name)
    }
    return $result
}

# Check that a waveform has matching lists of two or more samples
proc measure::check {times values} {
    if {[llength $times] != [llength $values]} {
        error "the waveform has [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "the waveform has [llength $times] samples, at least two are needed"
    }
}

# Check an edge name
proc measure::check_edge {edge} {
    if {$edge ni {rise fall}} {
        error "edge '$edge' is neither rise nor fall"
    }
}

# Bring a time inside the sampled span
#
# A time within 1e-8 of either end, relative to that end, is taken as the end.
# wrdata prints nine significant digits, so a stop time that the caller
# computes (3.7 * 1e-9, say) can lie a rounding step past the last sample.
proc measure::inside {times time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first && $first - $time <= 1e-8 * abs($first)} {
        return $first
    }
    if {$time > $last && $time - $last <= 1e-8 * abs($last)} {
        return $last
    }
    if {$time < $first || $time > $last} {
        error "time $time lies outside the waveform, which spans $first to $last"
    }
    return $time
}

# Find the segment that holds a time inside the span
proc measure::segment {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Interpolate within one segment
proc measure::between {times values index time} {
    set start [lindex $times $index]
    set end [lindex $times $index+1]
    set from [lindex $values $index]
    set to [lindex $values $index+1]
    return [expr {$from + ($to - $from) * ($time - $start) / ($end - $start)}]
}

# Interpolate the value at a time
proc measure::at {times values time} {
    measure::check $times $values
    set time [measure::inside $times [measure::number $time "time"]]
    set index [measure::segment $times $time]
    return [measure::between $times $values $index $time]
}

# Find the first crossing at or after a time
#
# A crossing is a passage from strictly one side of the level to strictly the
# other. Samples that sit exactly at the level belong to the crossing, which
# takes the time of the first of them, so a waveform that only touches the
# level and turns back does not cross it.
proc measure::crossing {times values level edge after} {
    measure::check_edge $edge
    measure::check $times $values
    set target [measure::number $level "level"]
    set after [measure::number $after "time"]

    # Mirror a falling waveform so that only rising crossings are sought
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set level [expr {$sign * $target}]

    # Walk the samples
    set below 0
    set reached ""
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        set value [expr {$sign * $value}]
        if {$value < $level} {
            set below 1
            set reached ""
        } elseif {$value == $level} {
            if {$below && $reached eq ""} {
                set reached $time
            }
        } else {
            if {$below} {
                if {$reached ne ""} {
                    set crossed $reached
                } else {
                    set crossed [expr {$previous_time + ($level - $previous_value)
                        * ($time - $previous_time) / ($value - $previous_value)}]
                }
                if {$crossed >= $after} {
                    return $crossed
                }
            }
            set below 0
            set reached ""
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $edge crossing of $target at or after $after"
}

# Measure a half-rail delay
proc measure::delay {times input output vdd input_edge output_edge after} {
    set half [expr {0.5 * [measure::positive $vdd "vdd"]}]

    # Find the input crossing
    set start [measure::crossing $times $input $half $input_edge $after]

    # Refuse an output that is past half rail when the input crosses
    #
    # The next crossing of such an output belongs to a later edge, and the
    # delay would come out long by a whole period instead of failing.
    measure::check_edge $output_edge
    set value [measure::at $times $output $start]
    if {($output_edge eq "rise" && $value > $half) || ($output_edge eq "fall" && $value < $half)} {
        error "the output is already at $value, past $half, when the input crosses at $start"
    }

    # Find the output crossing after it
    set end [measure::crossing $times $output $half $output_edge $start]
    return [expr {$end - $start}]
}

# Measure a slew between two fractions of the rail
proc measure::slew {times values vdd edge after {low 0.2} {high 0.8}} {
    measure::check_edge $edge
    set vdd [measure::positive $vdd "vdd"]
    set low [measure::number $low "low fraction"]
    set high [measure::number $high "high fraction"]
    if {$low <= 0.0 || $high >= 1.0 || $low >= $high} {
        error "slew fractions $low and $high must satisfy 0 < low < high < 1"
    }

    # Pick the start and end levels of the edge
    if {$edge eq "rise"} {
        set first [expr {$low * $vdd}]
        set second [expr {$high * $vdd}]
        set back fall
    } else {
        set first [expr {$high * $vdd}]
        set second [expr {$low * $vdd}]
        set back rise
    }

    # Find both crossings
    set start [measure::crossing $times $values $first $edge $after]
    set end [measure::crossing $times $values $second $edge $start]

    # Refuse a glitch that crosses the first level and turns back
    #
    # Its end would be taken from a later edge, so the slew would include
    # the time between the two.
    if {![catch {measure::crossing $times $values $first $back $start} turn] && $turn < $end} {
        error "the waveform crosses $first at $start but turns back at $turn before reaching $second"
    }
    return [expr {$end - $start}]
}

# Integrate the piecewise-linear waveform between two times
proc measure::integral {times values from to} {
    measure::check $times $values
    set from [measure::number $from "start time"]
    set to [measure::number $to "end time"]
    if {$from >= $to} {
        error "the integral starts at $from, which is not before its end at $to"
    }
    set from [measure::inside $times $from]
    set to [measure::inside $times $to]

    # Sum the trapezoids, the end segments clipped to the window
    set first [measure::segment $times $from]
    set last [measure::segment $times $to]
    set value_from [measure::between $times $values $first $from]
    set value_to [measure::between $times $values $last $to]
    if {$first == $last} {
        return [expr {0.5 * ($value_from + $value_to) * ($to - $from)}]
    }
    set previous_time [lindex $times $first+1]
    set previous_value [lindex $values $first+1]
    set total [expr {0.5 * ($value_from + $previous_value) * ($previous_time - $from)}]
    foreach time [lrange $times $first+2 $last] value [lrange $values $first+2 $last] {
        set total [expr {$total + 0.5 * ($previous_value + $value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    return [expr {$total + 0.5 * ($previous_value + $value_to) * ($to - $previous_time)}]
}

# Return the value at a time, refusing one away from its level
proc measure::settled {times values level tolerance time} {
    set level [measure::number $level "level"]
    set tolerance [measure::number $tolerance "tolerance"]
    if {$tolerance < 0.0} {
        error "tolerance $tolerance is negative"
    }
    set value [measure::at $times $values $time]
    if {abs($value - $level) > $tolerance} {
        error "the waveform is at $value at time $time, more than $tolerance from its level $level"
    }
    return $value
}
