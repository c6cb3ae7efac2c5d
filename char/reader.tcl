# Liberty reader

namespace eval reader {}

# Read a Liberty file into a tree
proc reader::read {path} {
    if {![file isfile $path]} {
        error "no Liberty file at $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [parse $path $text]
}

# Parse Liberty text into a tree, naming path in every error
proc reader::parse {path text} {
    set tokens [tokens $path $text]
    set position 0
    set body [statements $path $tokens position ""]
    if {[llength $body] != 1 || [dict get [lindex $body 0] kind] ne "group"
            || [dict get [lindex $body 0] name] ne "library"} {
        error "$path: expected one library group and nothing else"
    }
    set library [lindex $body 0]
    if {[llength [dict get $library args]] != 1} {
        error "$path:[dict get $library line]: the library group needs exactly one name"
    }
    return [dict create file $path name [lindex [dict get $library args] 0] body [dict get $library body]]
}

# Split the text into words, strings and punctuation, each with its line
proc reader::tokens {path text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        switch -- $char {
            "\n" {
                incr line
                incr position
            }
            " " - "\t" - "\r" {
                regexp -start $position -indices {\A[ \t\r]+} $text match
                set position [expr {[lindex $match 1] + 1}]
            }
            "\\" {
                if {![regexp -start [expr {$position + 1}] -indices {\A[ \t\r]*\n} $text match]} {
                    error "$path:$line: a backslash must end its line"
                }
                incr line
                set position [expr {[lindex $match 1] + 1}]
            }
            "/" {
                if {[string index $text [expr {$position + 1}]] ne "*"} {
                    error "$path:$line: unexpected '/'"
                }
                set end [string first "*/" $text [expr {$position + 2}]]
                if {$end < 0} {
                    error "$path:$line: unterminated comment"
                }
                incr line [regexp -all {\n} [string range $text $position $end]]
                set position [expr {$end + 2}]
            }
            "\"" {
                set end [string first "\"" $text [expr {$position + 1}]]
                set newline [string first "\n" $text [expr {$position + 1}]]
                if {$end < 0 || ($newline >= 0 && $newline < $end)} {
                    error "$path:$line: unterminated string"
                }
                lappend tokens [list string [string range $text [expr {$position + 1}] [expr {$end - 1}]] $line]
                set position [expr {$end + 1}]
            }
            "\{" - "\}" - "(" - ")" - ":" - ";" - "," {
                lappend tokens [list punct $char $line]
                incr position
            }
            default {
                if {![regexp -start $position -indices {\A[^\s{}():;,"\\/]+} $text match]} {
                    error "$path:$line: unexpected '$char'"
                }
                lappend tokens [list word [string range $text {*}$match] $line]
                set position [expr {[lindex $match 1] + 1}]
            }
        }
    }
    return $tokens
}

# Parse statements up to the closing brace of a group, or to the end at the top
proc reader::statements {path tokens positionVar opener} {
    upvar 1 $positionVar position
    set body {}
    while 1 {
        if {$position >= [llength $tokens]} {
            if {$opener ne ""} {
                lassign $opener name line
                error "$path:$line: unbalanced brace, the $name group is never closed"
            }
            return $body
        }
        lassign [lindex $tokens $position] type text line
        if {$type eq "punct" && $text eq "\}"} {
            if {$opener eq ""} {
                error "$path:$line: unbalanced brace, '\}' closes no group"
            }
            incr position
            return $body
        }
        if {$type ne "word"} {
            error "$path:$line: cannot parse the statement at '$text'"
        }
        set name $text
        incr position
        set next [expect $path $tokens position {: (} $name]
        if {$next eq ":"} {
            lassign [lindex $tokens $position] type value
            if {$type ni {word string}} {
                error "$path:$line: attribute $name has no value"
            }
            incr position
            expect $path $tokens position {;} $name
            lappend body [dict create kind simple name $name value $value line $line]
            continue
        }
        set args [arguments $path $tokens position $name lines]
        set next [expect $path $tokens position [list ";" "\{"] $name]
        if {$next eq ";"} {
            lappend body [dict create kind complex name $name args $args lines $lines line $line]
        } else {
            set inner [statements $path $tokens position [list $name $line]]
            lappend body [dict create kind group name $name args $args body $inner line $line]
        }
    }
}

# Take a comma list up to the closing parenthesis
proc reader::arguments {path tokens positionVar name linesVar} {
    upvar 1 $positionVar position $linesVar lines
    set args {}
    set lines {}
    lassign [lindex $tokens $position] type text
    if {$type eq "punct" && $text eq ")"} {
        incr position
        return $args
    }
    while 1 {
        lassign [lindex $tokens $position] type text line
        if {$type ni {word string}} {
            error "$path:[line_of $tokens $position]: cannot parse the arguments of $name"
        }
        lappend args $text
        lappend lines $line
        incr position
        if {[expect $path $tokens position {, )} $name] eq ")"} {
            return $args
        }
    }
}

# Take one of the given punctuation marks or fail
proc reader::expect {path tokens positionVar marks name} {
    upvar 1 $positionVar position
    lassign [lindex $tokens $position] type text
    if {$type ne "punct" || $text ni $marks} {
        set found [expr {$type eq "" ? "the end of the file" : "'$text'"}]
        error "$path:[line_of $tokens $position]: cannot parse $name, expected [join $marks { or }] but found $found"
    }
    incr position
    return $text
}

proc reader::line_of {tokens position} {
    if {$position < [llength $tokens]} {
        return [lindex $tokens $position 2]
    }
    return [lindex $tokens end 2]
}

# Pick the groups of one name, optionally with one argument
proc reader::groups {body name {argument ""}} {
    set found {}
    foreach node $body {
        if {[dict get $node kind] eq "group" && [dict get $node name] eq $name
                && ($argument eq "" || [dict get $node args] eq [list $argument])} {
            lappend found $node
        }
    }
    return $found
}

# Keep exactly one of what was found
proc reader::only {found what} {
    if {[llength $found] == 0} {
        error "no $what"
    }
    if {[llength $found] > 1} {
        error "more than one $what"
    }
    return [lindex $found 0]
}

proc reader::one_group {tree body name argument where} {
    set label [string trim "$name $argument"]
    only [groups $body $name $argument] "$label in $where of [dict get $tree file]"
}

proc reader::simple {tree node name where} {
    set found {}
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq "simple" && [dict get $child name] eq $name} {
            lappend found [dict get $child value]
        }
    }
    only $found "$name on $where in [dict get $tree file]"
}

proc reader::complex {tree node name where} {
    set found {}
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq "complex" && [dict get $child name] eq $name} {
            lappend found $child
        }
    }
    only $found "$name in $where in [dict get $tree file]"
}

proc reader::cell_group {tree cell} {
    one_group $tree [dict get $tree body] cell $cell "the library"
}

proc reader::pin_group {tree cell pin} {
    one_group $tree [dict get [cell_group $tree $cell] body] pin $pin "cell $cell"
}

# List the cells in file order
proc reader::cells {tree} {
    set names {}
    foreach node [groups [dict get $tree body] cell] {
        if {[llength [dict get $node args]] != 1} {
            error "[dict get $tree file]:[dict get $node line]: a cell group needs exactly one name"
        }
        lappend names [lindex [dict get $node args] 0]
    }
    return $names
}

proc reader::cell_attribute {tree cell name} {
    simple $tree [cell_group $tree $cell] $name "cell $cell"
}

# List the signal pins in file order
proc reader::pins {tree cell} {
    set names {}
    foreach node [groups [dict get [cell_group $tree $cell] body] pin] {
        if {[llength [dict get $node args]] != 1} {
            error "[dict get $tree file]:[dict get $node line]: a pin group needs exactly one name"
        }
        lappend names [lindex [dict get $node args] 0]
    }
    return $names
}

proc reader::attribute {tree cell pin name} {
    simple $tree [pin_group $tree $cell $pin] $name "pin $pin of cell $cell"
}

# List the related pins of the timing groups in order
proc reader::arcs {tree cell pin} {
    set related {}
    foreach node [groups [dict get [pin_group $tree $cell $pin] body] timing] {
        lappend related {*}[regexp -all -inline {\S+} [simple $tree $node related_pin "a timing group of pin $pin of cell $cell"]]
    }
    return $related
}

# Read one table of an arc as index_1, index_2 and rows of values
proc reader::table {tree cell pin related kind} {
    switch -- $kind {
        cell_rise - cell_fall - rise_transition - fall_transition {
            set parent timing
        }
        rise_power - fall_power {
            set parent internal_power
        }
        default {
            error "unknown table kind $kind"
        }
    }
    set where "the $kind table of $cell $related -> $pin"
    set matches {}
    foreach node [groups [dict get [pin_group $tree $cell $pin] body] $parent] {
        set pins [regexp -all -inline {\S+} [simple $tree $node related_pin "a $parent group of pin $pin of cell $cell"]]
        if {$related in $pins} {
            lappend matches $node
        }
    }
    if {[llength $matches] != 1} {
        set count [expr {[llength $matches] ? "more than one" : "no"}]
        error "$count $parent group related to $related on pin $pin of cell $cell in [dict get $tree file]"
    }
    set node [one_group $tree [dict get [lindex $matches 0] body] $kind "" "the $parent group of $cell $related -> $pin"]
    grid $tree $node $where {input_net_transition input_transition_time} total_output_net_capacitance \
        "the input transition and the load"
}

# Read one constraint table of a pin against its clock
# type names the timing group (setup_rising, hold_rising) and kind the
# table (rise_constraint for the pin rising, fall_constraint for it falling).
proc reader::constraint {tree cell pin related type kind} {
    if {$kind ni {rise_constraint fall_constraint}} {
        error "unknown constraint table kind $kind"
    }
    set where "the $kind table of the $type of $pin against $related in $cell"
    set matches {}
    foreach node [groups [dict get [pin_group $tree $cell $pin] body] timing] {
        set pins [regexp -all -inline {\S+} [simple $tree $node related_pin "a timing group of pin $pin of cell $cell"]]
        set types {}
        foreach child [dict get $node body] {
            if {[dict get $child kind] eq "simple" && [dict get $child name] eq "timing_type"} {
                lappend types [dict get $child value]
            }
        }
        if {$related in $pins && $types eq [list $type]} {
            lappend matches $node
        }
    }
    if {[llength $matches] != 1} {
        set count [expr {[llength $matches] ? "more than one" : "no"}]
        error "$count $type group related to $related on pin $pin of cell $cell in [dict get $tree file]"
    }
    set node [one_group $tree [dict get [lindex $matches 0] body] $kind "" "the $type group of $pin in $cell"]
    grid $tree $node $where related_pin_transition constrained_pin_transition \
        "the related and the constrained pin's transitions"
}

# Read a table group's indices and values, checking its template's variables
proc reader::grid {tree node where firsts second meaning} {
    set file [dict get $tree file]
    set line [dict get $node line]

    # Check the template's variables
    if {[llength [dict get $node args]] != 1} {
        error "$file:$line: $where needs exactly one template"
    }
    set template [lindex [dict get $node args] 0]
    set templates [concat [groups [dict get $tree body] lu_table_template $template] \
        [groups [dict get $tree body] power_lut_template $template]]
    if {[llength $templates] != 1} {
        error "$file:$line: the template $template of $where is not defined exactly once"
    }
    set variable_1 [simple $tree [lindex $templates 0] variable_1 "template $template"]
    set variable_2 [simple $tree [lindex $templates 0] variable_2 "template $template"]
    if {$variable_1 ni $firsts || $variable_2 ne $second} {
        error "$file:$line: the template $template has variables $variable_1 and $variable_2, not $meaning"
    }

    # Read the indices, which must rise strictly
    set table {}
    foreach index {index_1 index_2} {
        set attribute [complex $tree $node $index $where]
        set line [dict get $attribute line]
        set items [numbers $file $line "$index of $where" [join [dict get $attribute args] ,]]
        foreach previous [lrange $items 0 end-1] next [lrange $items 1 end] {
            if {$next <= $previous} {
                error "$file:$line: $index of $where is not strictly increasing ($previous then $next)"
            }
        }
        dict set table $index $items
    }

    # Read a row for each index_1 entry and a column for each index_2 entry
    set attribute [complex $tree $node values $where]
    set rows {}
    foreach row [dict get $attribute args] line [dict get $attribute lines] {
        set items [numbers $file $line "the values of $where" $row]
        if {[llength $items] != [llength [dict get $table index_2]]} {
            error "$file:$line: a row of $where has [llength $items] values, index_2 has [llength [dict get $table index_2]]"
        }
        lappend rows $items
    }
    if {[llength $rows] != [llength [dict get $table index_1]]} {
        error "$file:[dict get $attribute line]: $where has [llength $rows] rows, index_1 has [llength [dict get $table index_1]]"
    }
    dict set table values $rows
    return $table
}

# Split a comma list of finite decimal numbers
proc reader::numbers {file line where text} {
    set items {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![finite $item]} {
            error "$file:$line: '$item' in $where is not a finite number"
        }
        lappend items [expr {double($item)}]
    }
    return $items
}

proc reader::finite {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs(double($text)) <= 1.7976931348623157e308}
}

# Interpolate a table bilinearly, refusing any point outside its indices
proc reader::lookup {table slew load} {
    foreach {name value} [list slew $slew load $load] {
        if {![finite $value]} {
            error "the $name '$value' is not a finite number"
        }
    }
    lassign [segment [dict get $table index_1] $slew "input transition"] row row_next fraction_1
    lassign [segment [dict get $table index_2] $load load] column column_next fraction_2
    set values [dict get $table values]
    set low [expr {(1 - $fraction_2) * [lindex $values $row $column] + $fraction_2 * [lindex $values $row $column_next]}]
    set high [expr {(1 - $fraction_2) * [lindex $values $row_next $column] + $fraction_2 * [lindex $values $row_next $column_next]}]
    expr {(1 - $fraction_1) * $low + $fraction_1 * $high}
}

# Find the interval holding a point and the point's fraction along it
proc reader::segment {index point name} {
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$point < $first || $point > $last} {
        error "the $name $point lies outside the table's range $first to $last"
    }
    if {[llength $index] == 1} {
        return {0 0 0.0}
    }
    for {set at 0} {$at < [llength $index] - 2} {incr at} {
        if {$point <= [lindex $index $at+1]} {
            break
        }
    }
    set low [lindex $index $at]
    set high [lindex $index $at+1]
    list $at [expr {$at + 1}] [expr {($point - $low) / ($high - $low)}]
}
