# Bench helpers for ngspice sessions

namespace eval bench {
    variable sessions [file normalize build/sessions.tsv]

    # Harmless warnings, as {text reason} pairs
    #
    # Any other line that begins with "Warning" fails the run, because
    # ngspice warns when it drops a bad deck line and then simulates the rest.
    # The text must be the whole trimmed line, exactly as ngspice prints it.
    #
    # The model warnings come from the kit's ss and ff cards for the 0.15 um
    # nfet_01v8 and pfet_01v8 (the first four from nshort_model.48 and
    # pshort_model.32), which BSIM 4.5 checks at every setup. It clamps A2
    # and simulates on, and signoff's own runs load the same cards.
    variable harmless {
        {"Warning: A2 = 1.14362 is larger than 1. A2 is set to 1 and A1 is set to 0."
            "ff card pshort_model.32 of the kit's pfet_01v8, clamped by BSIM 4.5"}
        {"Warning: Pdibl1 = -0.0436199 is negative."
            "ff card pshort_model.32 of the kit's pfet_01v8"}
        {"Warning: Pdibl2 = -0.000580506 is negative."
            "ff card pshort_model.32 of the kit's pfet_01v8"}
        {"Warning: Eta0 = -0.0777628 is negative."
            "ff card nshort_model.48 of the kit's nfet_01v8"}
        {"Warning: Eta0 = -0.0286127 is negative."
            "ss card of the kit's nfet_01v8 at w = 0.42 um, which only the kit's cells use"}
        {"Warning: Eta0 = -0.0261666 is negative."
            "ff card of the kit's nfet_01v8 at w = 0.42 um, which only the kit's cells use"}
        {"Warning: Eta0 = -0.0328129 is negative."
            "ff card of the kit's nfet_01v8 at w = 0.65 um, which only the kit's cells use"}
    }
}

# Collect every "name = value" line, the last value of a name winning
proc bench::pairs {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s.*)?$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Read "name = value" lines that ngspice printed
proc bench::values {text names} {
    set found [bench::pairs $text]
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice printed no value for $name"
        }
        set value [dict get $found $name]
        if {![bench::number $value]} {
            error "ngspice printed '$value' for $name, which is not a finite number"
        }
        dict set result $name $value
    }
    return $result
}

# Take the larger of two edges' figures
proc bench::worse {rise fall} {
    foreach value [list $rise $fall] {
        if {![bench::number $value]} {
            error "edge figure '$value' is not a finite number"
        }
    }
    return [expr {max([scan $rise %g], [scan $fall %g])}]
}

# Run one ngspice session and log its CPU time and peak memory
# A session of a bench that signoff runs is logged under signoff/, because
# signoff's own time for its whole run includes it.
proc bench::ngspice {deck label} {
    variable sessions
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set label signoff/$label
    }
    set folder [file dirname $deck]
    set timing [file join $folder time.txt]
    set log [file join $folder [file rootname [file tail $deck]].out]
    set status [catch {
        exec /usr/bin/time -f "%e %U %S %M" -o $timing ngspice -b $deck > $log 2>@1
    } message]
    set text [expr {[file exists $log] ? [bench::slurp $log] : ""}]
    if {[file exists $timing]} {
        set fields [lindex [split [string trim [bench::slurp $timing]] \n] end]
        file mkdir [file dirname $sessions]
        set channel [open $sessions a]
        puts $channel [join [list $label {*}$fields] \t]
        close $channel
    }
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach line [split $text \n] {
        if {[bench::fails $line]} {
            error "ngspice reported '[string trim $line]' on $deck"
        }
    }
    return $text
}

# Tell whether one line of ngspice output fails the run
proc bench::fails {line} {
    variable harmless
    if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|\ymeas(ure)?\s+\w+\s+\S+.*failed!|unable to open} $line]} {
        return 1
    }
    if {![regexp -nocase {^\s*warning} $line]} {
        return 0
    }
    set text [string trim $line]
    foreach entry $harmless {
        if {[lindex $entry 0] eq $text} {
            return 0
        }
    }
    return 1
}

# Copy one subcircuit under a new name with one net's resistors shorted
# Magic names the pieces of a net NET__*, and each resistor that joins two
# such pieces is set to 1 mohm.
proc bench::short_net {text cell copy net} {
    foreach name [list $cell $copy $net] {
        if {![regexp {^\w+$} $name]} {
            error "'$name' is not a plain cell or net name"
        }
    }
    set piece "${net}(?:__\\S+)?"
    set lines {}
    set inside 0
    set shorted 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp "^\\.subckt\\s+$cell\\s" $line]} {
                set inside 1
                lappend lines [regsub "^(\\.subckt\\s+)$cell" $line "\\1$copy"]
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {!$shorted} {
                error "subcircuit $cell has no resistor on its net $net"
            }
            lappend lines ".ends $copy"
            return [join $lines \n]
        }
        if {[regexp "^(\[Rr\]\\S*)\\s+($piece)\\s+($piece)\\s+\\S+\\s*\$" $line -> name first second]} {
            set line "$name $first $second 1m"
            incr shorted
        }
        lappend lines $line
    }
    error "found no whole subcircuit $cell"
}

# Copy one subcircuit under a new name, so that two extractions of a cell
# can sit in one deck
proc bench::renamed {text cell copy} {
    foreach name [list $cell $copy] {
        if {![regexp {^\w+$} $name]} {
            error "'$name' is not a plain cell name"
        }
    }
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
                set inside 1
                lappend lines [regsub -nocase "^(\\.subckt\\s+)$cell" $line "\\1$copy"]
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend lines ".ends $copy"
            return [join $lines \n]\n
        }
        if {[regexp -nocase {^\.subckt\s} $line]} {
            error "subcircuit $cell holds another .subckt before its .ends"
        }
        lappend lines $line
    }
    error "found no whole subcircuit $cell"
}

# Give the project's extraction with resistance of a kit cell, renamed CELL_rc
proc bench::kit_rc {folder cell} {
    set path [file join $folder $cell.spice]
    if {![file isfile $path]} {
        error "no netlist with resistance at $path; run make extract"
    }
    return [bench::renamed [bench::slurp $path] $cell ${cell}_rc]
}

# Accept plain finite numbers only, so nan and inf fail
proc bench::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Read a whole file
proc bench::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read a variable that signoff sets
proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}
