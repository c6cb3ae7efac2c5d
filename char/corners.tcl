# Corner table reader

namespace eval corners {}

# Read every [[corner]] table of a TOML file as a list of dicts
# Only the keys that characterisation needs are kept, and each of them must
# be present, because a corner without its supply or temperature cannot be
# simulated.
proc corners::read {path} {
    if {![file exists $path]} {
        error "no corner file at $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set found {}
    set current ""
    set start 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {\s+#.*$} $line ""]]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[string index $text 0] eq "\["} {
            if {$start} {
                lappend found [corners::finish $current "$path:$start"]
            }
            set current {}
            set start [expr {$text eq {[[corner]]} ? $number : 0}]
            continue
        }
        if {!$start} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path:$number: cannot read '$text' in a corner"
        }
        if {[regexp {^"([^"]*)"$} $value -> bare]} {
            set value $bare
        } elseif {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path:$number: '$value' for $key is neither a quoted string nor a number"
        }
        if {[dict exists $current $key]} {
            error "$path:$number: $key is given twice in a corner"
        }
        dict set current $key $value
    }
    if {$start} {
        lappend found [corners::finish $current "$path:$start"]
    }
    if {![llength $found]} {
        error "$path has no \[\[corner\]\] table"
    }
    return $found
}

# Check one corner's keys and keep those that the decks use
proc corners::finish {corner where} {
    set result {}
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$where: the corner has no $key"
        }
        dict set result $key [dict get $corner $key]
    }
    foreach key {vdd temp} {
        set value [dict get $result $key]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$where: $key '$value' is not a number"
        }
    }
    if {![regexp {^(tt|ss|ff|sf|fs)$} [dict get $result process]]} {
        error "$where: unknown process '[dict get $result process]'"
    }
    if {[dict get $result vdd] <= 0} {
        error "$where: supply [dict get $result vdd] V is not positive"
    }
    return $result
}

# Find one corner of a limits file by name
proc corners::find {path name} {
    foreach entry [corners::read $path] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "$path has no corner $name"
}
