# Drivers on the column, plotted
source [file join [file dirname [file normalize [info script]]] results.tcl]

namespace eval plots {
    # stage counts of the predicted curve
    variable counts {1 2 3 4 5 6}

    # the corner of the area and energy plots
    variable corner tt

    # gnuplot colour of each corner
    variable colours {tt #1f77b4 ss #d62728 ff #2ca02c}
}

proc plots::say {text} {
    puts "plots: $text"
    flush stdout
}

# Predict the arrival at row 63 of an ideal chain of each stage count
# Each chain is sized for the column's own H at the corner and counted as
# pathmethod::predict counts a drawn driver, every stage tau (h + p_inv) and
# row 63's receiver one stage more. The two therefore agree wherever the
# drawn pairs are the ideal sizes, and differ elsewhere only by rounding.
proc plots::curve {run corner netlist {counts ""}} {
    if {$counts eq ""} {
        set counts $plots::counts
    }
    set tau [figure::read $run fanout.slice_tau_ps $corner]
    set p_inv [figure::read $run fanout.slice_p_inv $corner]
    set c_unit [figure::read $run fanout.c_unit_fF $corner]
    set load [figure::read $run column.load_fF $corner]
    set cin [figure::read $run column.cin_kit_fF $corner]
    if {!($cin > 0)} {
        error "column.cin_kit_fF at $corner is $cin, not a positive capacitance"
    }
    set total [expr {double($load) / $cin}]
    set wiring [handcalc::wiring_fF [handcalc::read_netlist $netlist] row63_out]
    set receiver [expr {$wiring / ($pathmethod::receiver_pairs * $c_unit)}]

    set points {}
    foreach count $counts {
        set effort [expr {pow($total, 1.0 / $count)}]
        set pairs {}
        for {set stage 0} {$stage < $count} {incr stage} {
            lappend pairs [expr {$cin * pow($effort, $stage) / $c_unit}]
        }
        set delay [expr {$count * $p_inv + $receiver + $p_inv}]
        foreach stage_effort [pathmethod::efforts $pairs $load $c_unit] {
            set delay [expr {$delay + $stage_effort}]
        }
        lappend points $count [expr {$delay * $tau}]
    }
    return $points
}

# Give the side of each point's label, 1 above and -1 below
# Each label goes on the side away from the point's nearest neighbour, with
# both axes scaled to their largest value, so that two points close
# together are labelled apart.
proc plots::sides {points} {
    set largest {0.0 0.0}
    foreach point $points {
        foreach axis {0 1} {
            lset largest $axis [expr {max([lindex $largest $axis], abs([lindex $point $axis]))}]
        }
    }
    lassign $largest x_scale y_scale
    set x_scale [expr {$x_scale > 0 ? $x_scale : 1.0}]
    set y_scale [expr {$y_scale > 0 ? $y_scale : 1.0}]
    set sides {}
    set index 0
    foreach point $points {
        lassign $point x y
        set nearest ""
        set best Inf
        set other 0
        foreach neighbour $points {
            if {$other != $index} {
                lassign $neighbour u v
                set distance [expr {(($x - $u) / $x_scale) ** 2 + (($y - $v) / $y_scale) ** 2}]
                if {$distance < $best} {
                    set best $distance
                    set nearest [list $other $v]
                }
            }
            incr other
        }
        if {$nearest eq ""} {
            lappend sides 1
        } else {
            lassign $nearest other v
            lappend sides [expr {$v > $y || ($v == $y && $other > $index) ? -1 : 1}]
        }
        incr index
    }
    return $sides
}

# Write one data file of rows, each a list of columns
proc plots::data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Plot the drivers' arrival against stage count, area and energy
proc plots::write {run extracted folder} {
    variable corner
    variable colours
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed, so the drivers cannot be plotted"
    }

    # Read every corner's rows before anything is written
    set context [results::context $run $extracted]
    set netlist [dict get $context netlist]
    set all {}
    foreach name $results::corners {
        dict set all $name [results::rows $context $name]
    }
    set vdd [dict get [corners::find $results::limits $corner] vdd]

    file mkdir $folder
    set written {}
    set script [list "set terminal svg size 900,560 noenhanced" "set grid" "set key inside right top"]

    # Plot the arrival against stage count at each corner
    set series {}
    foreach name $results::corners {
        set measured {}
        set drawn {}
        foreach {cell count} $sizing::rivals {
            set row [results::find [dict get $all $name] $cell]
            lappend measured [list [dict get $row stages] [format %.3f [dict get $row arrival]] [dict get $row short]]
            lappend drawn [list [dict get $row stages] [format %.3f [dict get $row predicted]]]
        }
        set curve {}
        foreach {count delay} [plots::curve $run $name $netlist] {
            lappend curve [list $count [format %.3f $delay]]
        }
        set skewed {}
        foreach cell [dict keys [dict get $context skewed]] {
            set row [results::find [dict get $all $name] $cell]
            lappend skewed [list [dict get $row stages] [format %.3f [dict get $row arrival]] [dict get $row short]]
        }
        set colour [dict get $colours $name]
        foreach {kind rows} [list measured $measured drawn $drawn curve $curve skewed $skewed] {
            lappend written [plots::data [file join $folder stages_${kind}_$name.dat] $rows]
        }
        lappend series "'[file join $folder stages_curve_$name.dat]' using 1:2 title 'path method, ideal sizes, $name'\
                with linespoints lw 2 pt 6 lc rgb '$colour'" \
            "'[file join $folder stages_drawn_$name.dat]' using 1:2 title 'path method, drawn sizes, $name'\
                with points pt 4 ps 1.2 lc rgb '$colour'" \
            "'[file join $folder stages_measured_$name.dat]' using 1:2 title 'measured, $name'\
                with points pt 7 ps 1.2 lc rgb '$colour'" \
            "'[file join $folder stages_skewed_$name.dat]' using 1:2 title 'measured, skewed, $name'\
                with points pt 9 ps 1.4 lc rgb '$colour'" \
            "'[file join $folder stages_skewed_$name.dat]' using 1:2:3 notitle\
                with labels offset char 1.2,0 left tc rgb '$colour'"
    }
    set image [file join $folder arrival_stages.svg]
    lappend script "set output '$image'" \
        "set title 'Arrival at row 63 against stage count, upstream drive, worse edge'" \
        "set xlabel 'stages N'" "set ylabel 'arrival at row 63 (ps)'" \
        "set xrange \[0.5:6.5\]" "set xtics 1" "set yrange \[0:*\]" \
        "plot [join $series {, }]"
    lappend written $image

    # Plot the arrival against area and against energy at one corner
    # Columns 5 and 6 give the side of each label on the area and the energy
    # plot, because clkbuf_16 and buf_16 lie close together, and so do chain4
    # and skew4.
    set rows [lmap row [dict get $all $corner] {
        list [format %.3f [dict get $row area]] [format %.4f [expr {[dict get $row charge] * $vdd}]] \
            [format %.3f [dict get $row arrival]] [dict get $row short]
    }]
    set area_sides [plots::sides [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]]
    set energy_sides [plots::sides [lmap row $rows {list [lindex $row 1] [lindex $row 2]}]]
    lappend written [plots::data [file join $folder cost_$corner.dat] [lmap row $rows area $area_sides energy $energy_sides {
        concat $row $area $energy
    }]]
    set data [file join $folder cost_$corner.dat]
    foreach {name column side label} [list area 1 5 "area on the kit's terms (um2)" \
            energy 2 6 "energy per cycle, charge x [format %.2f $vdd] V (pJ)"] {
        set image [file join $folder arrival_$name.svg]
        lappend script "set output '$image'" \
            "set title 'Arrival at row 63 against $name at $corner, upstream drive, worse edge'" \
            "set xlabel \"$label\"" "set ylabel 'arrival at row 63 (ps)'" \
            "set autoscale x" "set xtics autofreq" "set xrange \[0:*\]" "set yrange \[0:*\]" \
            "plot '$data' using $column:3 notitle with points pt 7 ps 1.2 lc rgb '[dict get $colours $corner]',\
                '$data' using $column:(\$$side > 0 ? \$3 : NaN):4 notitle with labels offset char 0.8,0.7 left,\
                '$data' using $column:(\$$side < 0 ? \$3 : NaN):4 notitle with labels offset char 0.8,-0.7 left"
        lappend written $image
    }

    # Run every plot in one gnuplot session
    set path [file join $folder plots.gp]
    set channel [open $path w]
    puts $channel [join $script \n]
    close $channel
    lappend written $path
    if {[catch {exec gnuplot $path 2>@1} output]} {
        error "gnuplot failed on $path: $output"
    }
    foreach file $written {
        if {![file exists $file] || [file size $file] == 0} {
            error "nothing was written at $file"
        }
        plots::say "wrote $file"
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh study/plots.tcl RUN_FOLDER EXTRACTED_FOLDER PLOT_FOLDER \[CONFIG\]"
        exit 2
    }
    if {[llength $argv] == 4} {
        set results::config [lindex $argv 3]
    }
    if {[catch {plots::write {*}[lrange $argv 0 2]} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
