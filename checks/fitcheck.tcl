# Fanout figures against the Liberty file and logical effort

namespace eval fitcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner tt

    # Driven cell and pin of each fanout case
    variable cases {
        unit    {spine_inv_unit   A}
        slice   {spine_inv_slice  A}
        nand2_A {spine_nand2_unit A}
        nand2_B {spine_nand2_unit B}
        nor2_A  {spine_nor2_unit  A}
        nor2_B  {spine_nor2_unit  B}
    }

    # Row of the points table compared with the delay tables
    variable copies 4

    # Accepted ratios of the bench's figure to the reference
    variable capacitance_band {0.95 1.05}
    variable delay_band {0.85 1.15}
    variable effort_band {0.75 1.33}

    # Least ratio of the two delay tables for the edge sense to be checked
    # Closer tables cannot tell a swapped pair of edges apart, so only the band applies.
    variable edge_spread 1.03
}

source [file join $fitcheck::root char reader.tcl]
source [file join $fitcheck::root benches bench.tcl]
source [file join $fitcheck::root checks charcheck.tcl]
source [file join $fitcheck::root benches fanout.tcl]
source [file join $fitcheck::root study figure.tcl]

proc fitcheck::say {text} {
    puts "fitcheck: $text"
    flush stdout
}

# Check that rise and fall pair with their own tables better than swapped
# Each table is read at its own edge's transition, and a distance is the sum
# of the two |ln ratio|. Tables closer than the spread are not judged.
proc fitcheck::sense {rise fall table_rise table_fall} {
    variable edge_spread
    foreach {name value} [list "rising delay" $rise "falling delay" $fall \
            "cell_rise figure" $table_rise "cell_fall figure" $table_fall] {
        if {![reader::finite $value] || $value <= 0} {
            error "the $name must be a positive number, not '$value'"
        }
    }
    set straight [expr {abs(log(double($rise) / $table_rise)) + abs(log(double($fall) / $table_fall))}]
    set swapped [expr {abs(log(double($rise) / $table_fall)) + abs(log(double($fall) / $table_rise))}]
    set apart [expr {abs(log(double($table_rise) / $table_fall)) >= log($edge_spread)}]
    if {$apart && $straight >= $swapped} {
        return -code error -errorcode {FITCHECK EDGE} [format \
            "rise %.1f ps and fall %.1f ps lie %.3f from cell_rise %.1f ps and cell_fall %.1f ps, and %.3f from them swapped" \
            $rise $fall $straight $table_rise $table_fall $swapped]
    }
    return [dict create straight $straight swapped $swapped apart $apart]
}

# Name the run and corner whose fanout figures are compared
proc fitcheck::figures {run corner} {
    set path [file join $run spec fanout $corner command.log]
    if {![file isfile $path]} {
        error "the run in $run has no output of the fanout bench at $corner ($path)"
    }
    return [dict create run $run corner $corner]
}

# Take one figure as a number
proc fitcheck::figure {figures name} {
    return [figure::read [dict get $figures run] fanout.$name [dict get $figures corner]]
}

# Find the point of one case and fanout in the bench's table
proc fitcheck::row {path case copies} {
    set points [fanout::read_table $path]
    if {[dict exists $points $case]} {
        foreach point [dict get $points $case] {
            if {[dict get $point copies] == $copies} {
                return $point
            }
        }
    }
    error "$path has no row for case $case with $copies copies"
}

# Judge one ratio and print it with its band
proc fitcheck::judge {what text measured reference band} {
    set status [catch {charcheck::compare $measured $reference $band} result options]
    if {$status && [dict get $options -errorcode] ne {CHARCHECK BAND}} {
        return -options $options $result
    }
    say [format "%s, ratio %.3f, band %g to %g" $text [expr {double($measured) / $reference}] {*}$band]
    if {$status} {
        puts stderr "fitcheck: FAIL $what: $result"
        return [list $what]
    }
    return {}
}

# Compare one case's pin capacitance with the Liberty file's
proc fitcheck::capacitance {tree figures case} {
    variable cases
    variable capacitance_band
    lassign [dict get $cases $case] cell pin
    set measured [figure $figures ${case}_cin_fF]
    set reference [charcheck::pin_fF $tree $cell $pin]
    judge "$case capacitance" [format "%s %s pin %s %.3f fF from the bench, %.3f fF in the Liberty file" \
        $case $cell $pin $measured $reference] $measured $reference $capacitance_band
}

# Compare one case's delays with the Liberty tables at the same transitions and load
# The output rises on the driven pin's falling edge, so cell_rise is looked
# up at that edge's transition and cell_fall at the rising one's.
proc fitcheck::delays {tree path case} {
    variable cases
    variable copies
    variable delay_band
    variable edge_spread
    lassign [dict get $cases $case] cell pin
    set row [row $path $case $copies]
    set load_fF [dict get $row load_fF]
    set failed {}
    foreach {edge kind transition} {rise cell_rise pin_fall_ps fall cell_fall pin_rise_ps} {
        set slew [expr {[dict get $row $transition] / 1e3}]
        set table [expr {[reader::lookup [reader::table $tree $cell Y $pin $kind] $slew [expr {$load_fF / 1e3}]] * 1e3}]
        dict set tables $edge $table
        set measured [dict get $row ${edge}_ps]
        lappend failed {*}[judge "$case $edge" [format "%s %s %.1f ps from the bench, %.1f ps from %s at %.4f ns and %.3f fF" \
            $case $edge $measured $table $kind $slew $load_fF] $measured $table $delay_band]
    }

    # Check the edge sense
    set status [catch {sense [dict get $row rise_ps] [dict get $row fall_ps] \
        [dict get $tables rise] [dict get $tables fall]} result options]
    if {$status && [dict get $options -errorcode] ne {FITCHECK EDGE}} {
        return -options $options $result
    }
    if {$status} {
        puts stderr "fitcheck: FAIL $case sense: $result"
        lappend failed "$case sense"
    } elseif {[dict get $result apart]} {
        say [format "%s edges lie %.3f from their own tables and %.3f from them swapped (sum of |ln ratio|)" \
            $case [dict get $result straight] [dict get $result swapped]]
    } else {
        say [format "%s: cell_rise %.1f ps and cell_fall %.1f ps lie within %.0f %% of each other, so only the band is applied" \
            $case [dict get $tables rise] [dict get $tables fall] [expr {($edge_spread - 1) * 100}]]
    }
    return $failed
}

# Compare the gates' efforts with the formulas of logical effort
# The formulas are from "Logic Gate Sizing: the method of logical effort",
# slides "Logical effort of some basic gates" (g) and "Estimation of the
# intrinsic delay" (p).
proc fitcheck::efforts {figures} {
    variable effort_band
    set failed {}
    foreach {name formula reference} {
            g_nand2 4/3 {4.0 / 3}
            g_nor2 5/3 {5.0 / 3}
            p_nand2 "2 p_inv" {2 * [figure $figures unit_p_inv]}
            p_nor2 "2 p_inv" {2 * [figure $figures unit_p_inv]}} {
        lappend failed {*}[attempt $name {
            set measured [figure $figures $name]
            set value [expr $reference]
            judge $name [format "%s %.4f from the bench, %.4f from the formula %s" $name $measured $value $formula] \
                $measured $value $effort_band
        }]
    }
    return $failed
}

# Run one step, turning an error into a failure of that step
proc fitcheck::attempt {what script} {
    if {[catch {uplevel 1 $script} result]} {
        puts stderr "fitcheck: FAIL $what: $result"
        return [list $what]
    }
    return $result
}

# Fail a step whose inputs could not be read
proc fitcheck::blocked {what reasons} {
    puts stderr "fitcheck: FAIL $what: cannot run, because [join $reasons { and }]"
    return [list $what]
}

# List why the inputs of a step are missing
proc fitcheck::reasons {unread names} {
    set found {}
    foreach name $names {
        if {[dict exists $unread $name]} {
            lappend found [dict get $unread $name]
        }
    }
    return $found
}

# Make every comparison and give the names of those that failed
proc fitcheck::run {run liberty {corner ""}} {
    variable cases
    if {$corner eq ""} {
        set corner $fitcheck::corner
    }
    set failed {}
    set tree ""
    set figures ""
    set points ""

    # Read the inputs
    say "reading $liberty"
    lappend failed {*}[attempt "Liberty file" {
        set candidate [reader::read $liberty]
        charcheck::library $candidate $corner
        set tree $candidate
        list
    }]
    say "reading the fanout bench's output at $corner in $run"
    lappend failed {*}[attempt "bench figures" {
        set figures [figures $run $corner]
        list
    }]
    lappend failed {*}[attempt "points table" {
        set path [file join $run spec fanout $corner points.tsv]
        fanout::read_table $path
        set points $path
        list
    }]

    # Name the inputs that could not be read
    set unread {}
    foreach {name reason} {
            tree "the Liberty file could not be read"
            figures "the bench figures could not be read"
            points "the points table could not be read"} {
        if {[set $name] eq ""} {
            dict set unread $name $reason
        }
    }

    # Compare each case's pin capacitance, then its delays at the fanout of 4
    foreach {step needs} {capacitance {tree figures} delays {tree points}} {
        foreach case [dict keys $cases] {
            set reasons [reasons $unread $needs]
            if {[llength $reasons]} {
                lappend failed {*}[blocked "$case $step" $reasons]
                continue
            }
            lappend failed {*}[attempt "$case $step" {$step $tree [set [lindex $needs 1]] $case}]
        }
    }

    # Compare the efforts
    set reasons [reasons $unread figures]
    if {[llength $reasons]} {
        lappend failed {*}[blocked efforts $reasons]
    } else {
        lappend failed {*}[efforts $figures]
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/fitcheck.tcl RUN_FOLDER LIBERTY_TT"
        exit 2
    }
    if {[catch {fitcheck::run {*}$argv} failed]} {
        puts stderr "fitcheck: $failed"
        exit 1
    }
    if {[llength $failed]} {
        puts stderr "fitcheck: failed [join $failed {, }]"
        exit 1
    }
    fitcheck::say "every comparison passes"
}
