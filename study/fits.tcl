# Fanout fits, stage counts and plots

namespace eval fits {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss ff}
    variable cases {unit slice nand2_A nand2_B nor2_A nor2_B}
}

source [file join $fits::root study figure.tcl]
source [file join $fits::root study solver.tcl]
source [file join $fits::root benches fanout.tcl]

proc fits::say {text} {
    puts "fits: $text"
    flush stdout
}

# Print the column figures and the slice's capacitance a pair
proc fits::loads {fanout_run column_run} {
    variable corners
    fits::say "loads for the path method"
    puts [format "%8s%12s%12s%12s%10s" corner C_unit_fF C_in_fF C_L_fF H]
    foreach corner $corners {
        puts [format "%8s%12.4f%12.4f%12.3f%10.3f" $corner \
            [figure::read $fanout_run fanout.c_unit_fF $corner] \
            [figure::read $column_run column.cin_kit_fF $corner] \
            [figure::read $column_run column.load_fF $corner] \
            [figure::read $column_run column.H $corner]]
    }
}

# Gather the inverter templates' fits, one row a template and corner
proc fits::inverter_rows {run} {
    variable corners
    set rows {}
    foreach case {unit slice} {
        foreach corner $corners {
            set row [list $case $corner]
            foreach name {cin_fF tau_ps p_inv} {
                lappend row [figure::read $run fanout.${case}_$name $corner]
            }
            lappend row [solver::rho [lindex $row end]]
            foreach name {fo4_rise_ps fo4_fall_ps fit_residual_pct} {
                lappend row [figure::read $run fanout.${case}_$name $corner]
            }
            lappend rows $row
        }
    }
    return $rows
}

# Gather the NAND2 and NOR2 fits, each pin and then the mean of the two
# The mean rows have no pin capacitance or FO4 delays, so those are empty.
proc fits::gate_rows {run} {
    variable corners
    set rows {}
    foreach gate {nand2 nor2} {
        foreach corner $corners {
            foreach pin {A B} {
                set case ${gate}_$pin
                set row [list $gate $pin $corner [figure::read $run fanout.${case}_cin_fF $corner] \
                    [figure::read $run fanout.g_$case $corner] [figure::read $run fanout.p_$case $corner]]
                foreach name {fo4_rise_ps fo4_fall_ps fit_residual_pct} {
                    lappend row [figure::read $run fanout.${case}_$name $corner]
                }
                lappend rows $row
            }
            lappend rows [list $gate mean $corner "" [figure::read $run fanout.g_$gate $corner] \
                [figure::read $run fanout.p_$gate $corner] "" "" \
                [figure::read $run fanout.${gate}_fit_residual_pct $corner]]
        }
    }
    return $rows
}

# Size chains for H = 64 with the slice's fit at each corner
proc fits::examples {run} {
    variable corners
    set examples {}
    foreach corner $corners {
        set p_inv [figure::read $run fanout.slice_p_inv $corner]
        set tau [figure::read $run fanout.slice_tau_ps $corner]
        dict set examples $corner [dict create p_inv $p_inv tau_ps $tau rows [solver::example 64 $p_inv $tau]]
    }
    return $examples
}

# Format a value, leaving an empty one empty
proc fits::cell {format value} {
    if {$value eq ""} {
        return ""
    }
    return [format $format $value]
}

# Print every case's fit at each corner
proc fits::table {run} {
    fits::say "inverter templates"
    puts [format "%8s%8s%10s%10s%8s%8s%10s%10s%10s" template corner C_in_fF tau_ps p_inv rho \
        fo4_rise fo4_fall resid_%]
    foreach row [fits::inverter_rows $run] {
        puts [format "%8s%8s%10.3f%10.2f%8.3f%8.3f%10.1f%10.1f%10.2f" {*}$row]
    }

    fits::say "NAND2 and NOR2 templates, g and p over the unit inverter's tau"
    puts [format "%8s%8s%10s%8s%8s%10s%10s%10s" case corner C_in_fF g p fo4_rise fo4_fall resid_%]
    foreach row [fits::gate_rows $run] {
        lassign $row gate pin corner capacitance g p rise fall residual
        set case [expr {$pin eq "mean" ? $gate : "${gate}_$pin"}]
        puts [format "%8s%8s%10s%8.3f%8.3f%10s%10s%10.2f" $case $corner [fits::cell %.3f $capacitance] \
            $g $p [fits::cell %.1f $rise] [fits::cell %.1f $fall] $residual]
    }
}

# Print the stage-count table and the H = 64 example with the slice's fits
proc fits::stages {run} {
    variable corners
    set fitted [lmap corner $corners {figure::read $run fanout.slice_p_inv $corner}]
    fits::say "8-pair slice p_inv at [join $corners {, }]: [join $fitted {, }]"
    solver::report $fitted

    dict for {corner example} [fits::examples $run] {
        puts ""
        fits::say "H = 64 at $corner, p_inv [dict get $example p_inv], tau [dict get $example tau_ps] ps"
        puts [format "%10s%14s%14s%14s" N effort "delay (tau)" "delay (ps)"]
        foreach row [dict get $example rows] {
            dict with row {
                puts [format "%10d%14.3f%14.3f%14.1f" $n $effort $delay_tau $delay_ps]
            }
        }
        fits::say "best N at $corner = [solver::best [dict get $example rows]]"
    }
}

# Plot each case's points and line at each corner with gnuplot
proc fits::plot {run folder} {
    variable corners
    variable cases
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed, so the fits cannot be plotted"
    }
    file mkdir $folder
    set script {}
    set written {}
    foreach corner $corners {
        set points [fanout::read_table [file join $run spec fanout $corner points.tsv]]
        foreach case $cases {
            if {![dict exists $points $case]} {
                error "the $corner points hold no case $case"
            }
            set list [dict get $points $case]
            set line [fit::line [lmap point $list {dict get $point h}] [lmap point $list {dict get $point delay_ps}]]

            # Write the points beside the script
            set data [file join $folder fit_${case}_$corner.dat]
            set channel [open $data w]
            foreach point $list {
                puts $channel "[dict get $point h] [dict get $point delay_ps] [dict get $point rise_ps] [dict get $point fall_ps]"
            }
            close $channel

            set image [file join $folder fit_${case}_$corner.svg]
            set title [format "%s at %s: d = %.2f ps + %.3f ps x h, largest residual %.2f %%" \
                $case $corner [dict get $line intercept] [dict get $line slope] [dict get $line largest_pct]]
            lappend script "set output '$image'" "set title '$title'" \
                "plot \[0:9\] [dict get $line intercept] + [dict get $line slope] * x title 'fit' with lines lw 2,\
                    '$data' using 1:2 title 'mean' with points pt 7,\
                    '$data' using 1:3 title 'rise' with points pt 9,\
                    '$data' using 1:4 title 'fall' with points pt 11"
            lappend written $image
        }
    }

    # Run every plot in one gnuplot session
    set path [file join $folder fits.gp]
    set channel [open $path w]
    puts $channel [join [list "set terminal svg size 640,480" "set xlabel 'h'" \
        "set ylabel 'delay (ps)'" "set key left top" "set yrange \[0:*\]" {*}$script] \n]
    close $channel
    exec gnuplot $path 2>@1
    foreach image $written {
        if {![file exists $image] || [file size $image] == 0} {
            error "gnuplot wrote no plot at $image"
        }
    }
    fits::say "wrote [llength $written] plots in $folder"
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh study/fits.tcl FANOUT_RUN COLUMN_RUN ?PLOT_FOLDER?"
        exit 2
    }
    lassign $argv fanout_run column_run folder
    if {[catch {
        fits::loads $fanout_run $column_run
        fits::table $fanout_run
        fits::stages $fanout_run
        if {$folder ne ""} {
            fits::plot $fanout_run $folder
        }
    } message]} {
        puts stderr "fits: $message"
        exit 1
    }
}
