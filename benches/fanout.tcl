# Fanout bench
set fanout_here [file dirname [file normalize [info script]]]
source [file join $fanout_here bench.tcl]
source [file join [file dirname $fanout_here] char deck.tcl]
source [file join [file dirname $fanout_here] char pool.tcl]
source [file join [file dirname $fanout_here] study fit.tcl]

namespace eval fanout {
    variable fanouts {1 2 3 4 6 8}

    # Driven cell, pin, side inputs at their non-controlling level, and load cell
    variable cases {
        unit    {cell spine_inv_unit   pin A sides {}       load spine_inv_unit}
        slice   {cell spine_inv_slice  pin A sides {}       load spine_inv_slice}
        nand2_A {cell spine_nand2_unit pin A sides {B vdd}  load spine_inv_unit}
        nand2_B {cell spine_nand2_unit pin B sides {A vdd}  load spine_inv_unit}
        nor2_A  {cell spine_nor2_unit  pin A sides {B 0}    load spine_inv_unit}
        nor2_B  {cell spine_nor2_unit  pin B sides {A 0}    load spine_inv_unit}
    }

    # Fanouts simulated together in one session
    # The 8-pair slice's fanouts run apart, because one deck of all 78
    # slices took about 8 times as long as the same fanouts in four decks.
    variable sessions {
        slice {{1 2 3} 4 6 8}
    }

    # Input edges and charge windows, in ns
    # Each window ends before the next edge, and every output must have
    # settled by then, so a window's charge is the whole edge's.
    variable ramp 0.05
    variable edges {0.2 2.2}
    variable windows {{0.1 2.1} {2.1 4.1}}
    variable stop 4.2
    variable step 0.01

    # Pairs in the 8-pair slice, for the capacitance of one pair
    variable slice_pairs 8

    # Accepted distance of a settled node from its rail, as a fraction of vdd
    variable settle 0.02
}

# Write one instance of a cell with its ports joined to nets
proc fanout::instance {name cell ports nets} {
    set line [list $name]
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "no net for port $port of $cell"
        }
        lappend line [dict get $nets $port]
    }
    lappend line $cell
    return [join $line]
}

# Write the stages of one fanout
# Two stages of the same cell and fanout shape the edge into the driven
# pin: each drives the next stage and h - 1 copies of it. The driven
# stage's pin and load are fed through 0 V sources, whose charge gives the
# pin's and the load's capacitance.
proc fanout::circuit {case h ports load_ports} {
    dict with case {}
    set lines [list "* h = $h"]
    set supply [dict create VDD vdd VSS 0]

    set source in
    foreach stage {1 2} {
        set output s${stage}_$h
        lappend lines [fanout::instance Xs${stage}_$h $cell $ports \
            [dict merge $supply $sides [dict create $pin $source Y $output]]]
        for {set copy 1} {$copy < $h} {incr copy} {
            lappend lines [fanout::instance Xs${stage}_${h}_$copy $cell $ports \
                [dict merge $supply $sides [dict create $pin $output Y s${stage}_${h}_${copy}_y]]]
        }
        set source $output
    }

    lappend lines "Vpin_$h $source pin_$h 0"
    lappend lines [fanout::instance Xdut_$h $cell $ports \
        [dict merge $supply $sides [dict create $pin pin_$h Y out_$h]]]
    lappend lines "Vload_$h out_$h load_$h 0"
    for {set copy 1} {$copy <= $h} {incr copy} {
        lappend lines [fanout::instance Xload_${h}_$copy $load $load_ports \
            [dict create A load_$h Y load_${h}_${copy}_y VDD vdd VSS 0]]
    }
    return $lines
}

# Write the deck of one case, every fanout in one session
proc fanout::deck {label case fanouts vdd header netlist} {
    variable ramp
    variable edges
    variable windows
    variable stop
    variable step

    set ports [deck::ports $netlist [dict get $case cell]]
    set load_ports [deck::ports $netlist [dict get $case load]]
    foreach port [list [dict get $case pin] Y VDD VSS {*}[dict keys [dict get $case sides]]] {
        if {$port ni $ports} {
            error "[dict get $case cell] has no port $port"
        }
    }
    if {[lsort $load_ports] ne [lsort {A Y VDD VSS}]} {
        error "[dict get $case load] has ports $load_ports, not A Y VDD VSS"
    }

    # Supplies and the input edge
    lassign $edges up down
    set lines [list "* Fanout of [dict get $case cell] on [dict get $case pin], $label" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "Vdd vdd 0 {vdd}" \
        "Vin in 0 pwl(0 0 ${up}n 0 [expr {$up + $ramp}]n {vdd} ${down}n {vdd} [expr {$down + $ramp}]n 0)"]
    foreach h $fanouts {
        lappend lines {*}[fanout::circuit $case $h $ports $load_ports]
    }

    # Measure delays, charges and settled levels
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set saved {}
    foreach h $fanouts {
        lappend saved v(pin_$h) v(out_$h) i(Vpin_$h) i(Vload_$h)
    }
    lappend lines ".control" "set num_threads=1" "save [join $saved]" "tran ${step}n ${stop}n"
    foreach h $fanouts {
        lappend lines \
            "meas tran fall_$h trig v(pin_$h) val=$half rise=1 targ v(out_$h) val=$half fall=1" \
            "meas tran rise_$h trig v(pin_$h) val=$half fall=1 targ v(out_$h) val=$half rise=1" \
            "meas tran slew_up_$h trig v(pin_$h) val=$low rise=1 targ v(pin_$h) val=$high rise=1" \
            "meas tran slew_down_$h trig v(pin_$h) val=$high fall=1 targ v(pin_$h) val=$low fall=1"
        foreach name {pin load} {
            foreach window $windows edge {up down} {
                lassign $window from to
                lappend lines "meas tran q_${name}_${edge}_$h integ i(V${name}_$h) from=${from}n to=${to}n"
            }
        }
        foreach window $windows edge {up down} {
            set end [lindex $window 1]
            lappend lines "meas tran v_pin_${edge}_$h find v(pin_$h) at=${end}n" \
                "meas tran v_out_${edge}_$h find v(out_$h) at=${end}n"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Name every value that a session of some fanouts must print
proc fanout::names {fanouts} {
    set names {}
    foreach h $fanouts {
        lappend names fall_$h rise_$h slew_up_$h slew_down_$h
        foreach name {q_pin q_load v_pin v_out} {
            lappend names ${name}_up_$h ${name}_down_$h
        }
    }
    return $names
}

# Turn one case's printed values into its points
# The driven pin rises in the first window, so the output falls there.
proc fanout::points {label values vdd} {
    variable fanouts
    variable settle
    set points {}
    set tolerance [expr {$settle * $vdd}]
    foreach h $fanouts {
        set value [dict create]
        foreach name [fanout::names [list $h]] {
            if {![dict exists $values $name]} {
                error "$label: no value for $name"
            }
            dict set value [string range $name 0 end-[string length _$h]] \
                [measure::number [dict get $values $name] "$label $name"]
        }
        dict with value {}

        # Check that each window ends settled
        foreach {what level want} [list pin $v_pin_up $vdd pin $v_pin_down 0.0 out $v_out_up 0.0 out $v_out_down $vdd] {
            if {abs($level - $want) > $tolerance} {
                error "$label h = $h: $what is at [format %.4f $level] V at a window's end, not within\
                    [format %.0f [expr {100 * $settle}]] % of $want V"
            }
        }

        # Turn charge into capacitance and delays into ps
        set pin_fF [expr {($q_pin_up - $q_pin_down) / (2.0 * $vdd) * 1e15}]
        set load_fF [expr {($q_load_down - $q_load_up) / (2.0 * $vdd) * 1e15}]
        if {$pin_fF <= 0 || $load_fF <= 0} {
            error "$label h = $h: charge over swing gave no capacitance (pin $pin_fF fF, load $load_fF fF)"
        }
        set times {}
        foreach name {rise fall slew_up slew_down} {
            set time [expr {[set $name] * 1e12}]
            if {$time <= 0} {
                error "$label h = $h: $name is [format %.4g $time] ps, not above zero"
            }
            dict set times $name $time
        }
        dict with times {}
        lappend points [dict create copies $h pin_fF $pin_fF load_fF $load_fF \
            h [expr {$load_fF / $pin_fF}] rise_ps $rise fall_ps $fall \
            delay_ps [expr {($rise + $fall) / 2.0}] pin_rise_ps $slew_up pin_fall_ps $slew_down]
    }
    return $points
}

# Fit one case's mean, rising and falling delays against h
proc fanout::lines {points} {
    set hs {}
    foreach point $points {
        lappend hs [dict get $point h]
    }
    set result {}
    foreach kind {delay_ps rise_ps fall_ps} {
        set delays {}
        foreach point $points {
            lappend delays [dict get $point $kind]
        }
        dict set result $kind [fit::line $hs $delays]
    }
    return $result
}

# Give the mean of a list of numbers
proc fanout::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [measure::number $value value]}]
    }
    return [expr {$sum / [llength $values]}]
}

# Work out logical effort's figures from every case's points
# The inverters give tau as the slope and p_inv as the intercept over it.
# A NAND2 or NOR2 pin's slope and intercept are divided by the unit
# inverter's tau, because the gates are drawn on the unit template.
proc fanout::figures {points} {
    variable slice_pairs
    foreach case {unit slice nand2_A nand2_B nor2_A nor2_B} {
        if {![dict exists $points $case]} {
            error "no points for case $case"
        }
        dict set fits $case [fanout::lines [dict get $points $case]]
    }

    set figures {}
    set residuals {}
    foreach case [dict keys $fits] {
        set line [dict get $fits $case delay_ps]
        set residual [dict get $line largest_pct]
        lappend residuals $residual
        set capacitance [fanout::mean [lmap point [dict get $points $case] {dict get $point pin_fF}]]
        dict set figures ${case}_cin_fF $capacitance
        dict set figures ${case}_fit_residual_pct $residual
        dict set figures ${case}_fo4_rise_ps [fit::at [dict get $fits $case rise_ps] 4]
        dict set figures ${case}_fo4_fall_ps [fit::at [dict get $fits $case fall_ps] 4]
        dict set figures ${case}_slope_ps [dict get $line slope]
        dict set figures ${case}_intercept_ps [dict get $line intercept]
    }

    # Inverters
    foreach case {unit slice} {
        set slope [dict get $figures ${case}_slope_ps]
        if {$slope <= 0} {
            error "the $case inverter's delay does not rise with h (slope $slope ps)"
        }
        dict set figures ${case}_tau_ps $slope
        dict set figures ${case}_p_inv [expr {[dict get $figures ${case}_intercept_ps] / $slope}]
    }

    # Rising and falling lines of the 8-pair slice, for the skewed stages
    foreach edge {rise fall} {
        set line [dict get $fits slice ${edge}_ps]
        if {[dict get $line slope] <= 0} {
            error "the slice's $edge delay does not rise with h (slope [dict get $line slope] ps)"
        }
        dict set figures slice_tau_${edge}_ps [dict get $line slope]
        dict set figures slice_intercept_${edge}_ps [dict get $line intercept]
    }
    dict set figures c_unit_fF [expr {[dict get $figures slice_cin_fF] / $slice_pairs}]

    # NAND2 and NOR2, each pin and the mean of the two
    set tau [dict get $figures unit_tau_ps]
    foreach gate {nand2 nor2} {
        foreach pin {A B} {
            dict set figures g_${gate}_$pin [expr {[dict get $figures ${gate}_${pin}_slope_ps] / $tau}]
            dict set figures p_${gate}_$pin [expr {[dict get $figures ${gate}_${pin}_intercept_ps] / $tau}]
        }
        foreach name {g p} {
            dict set figures ${name}_$gate [fanout::mean [list \
                [dict get $figures ${name}_${gate}_A] [dict get $figures ${name}_${gate}_B]]]
        }
        dict set figures ${gate}_fit_residual_pct [fit::largest [list \
            [dict get $figures ${gate}_A_fit_residual_pct] [dict get $figures ${gate}_B_fit_residual_pct]]]
    }
    dict set figures fit_residual_pct [fit::largest $residuals]
    return [dict create figures $figures fits $fits]
}

# Write the points as a table for the plots
proc fanout::table {path points} {
    set names {h pin_fF load_fF rise_ps fall_ps delay_ps pin_rise_ps pin_fall_ps}
    set lines [list [join [list case copies {*}$names] \t]]
    dict for {case list} $points {
        foreach point $list {
            set row [list $case [dict get $point copies]]
            foreach name $names {
                lappend row [format %.6g [dict get $point $name]]
            }
            lappend lines [join $row \t]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read a points table back, as a dict of case to its list of points
proc fanout::read_table {path} {
    if {![file isfile $path]} {
        error "no fanout points at $path"
    }
    set lines [split [string trim [bench::slurp $path]] \n]
    set header [split [lindex $lines 0] \t]
    set names {h pin_fF load_fF rise_ps fall_ps delay_ps pin_rise_ps pin_fall_ps}
    foreach name [list case copies {*}$names] {
        if {$name ni $header} {
            error "$path has no column $name"
        }
    }
    set points {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number has [llength $fields] fields, not [llength $header]"
        }
        set row [dict create]
        foreach name $header field $fields {
            dict set row $name $field
        }
        set case [dict get $row case]
        set copies [dict get $row copies]
        if {![regexp {^[1-9][0-9]*$} $copies]} {
            error "$path line $number has copies '$copies', not a whole number"
        }
        if {[dict exists $seen $case,$copies]} {
            error "$path line $number repeats case $case with $copies copies"
        }
        dict set seen $case,$copies 1
        set point [dict create copies $copies]
        foreach name $names {
            dict set point $name [measure::number [dict get $row $name] "$path line $number $name"]
        }
        dict lappend points $case $point
    }
    if {[dict size $points] == 0} {
        error "$path holds no points"
    }
    return $points
}

# Split one case's fanouts into sessions
proc fanout::groups {name} {
    variable fanouts
    variable sessions
    if {[dict exists $sessions $name]} {
        return [dict get $sessions $name]
    }
    return [list $fanouts]
}

# Run every case at one corner and print the figures
proc fanout::main {} {
    variable cases
    set folder [file normalize [bench::env SIGNOFF_DIR]]
    set header [file normalize [bench::env SIGNOFF_HEADER]]
    set netlist [file normalize [bench::env SIGNOFF_NETLIST]]
    set corner [bench::env SIGNOFF_CORNER]
    set vdd [measure::number [bench::env SIGNOFF_VDD] SIGNOFF_VDD]

    # Write one deck for each session, in its own run folder
    set jobs {}
    dict for {name case} $cases {
        foreach group [fanout::groups $name] {
            set run [file join $folder ${name}_h[join $group _]]
            file delete -force $run
            file mkdir $run
            set deck [file join $run fanout.spice]
            set channel [open $deck w]
            puts -nonewline $channel [fanout::deck "$name at $corner" $case $group $vdd $header $netlist]
            close $channel
            lappend jobs [dict create label fanout/$corner/[file tail $run] deck $deck]
        }
    }
    pool::run $jobs [expr {min([pool::workers], [llength $jobs])}]

    # Read each session's values
    set points {}
    dict for {name case} $cases {
        set values {}
        foreach group [fanout::groups $name] {
            set text [bench::slurp [file join $folder ${name}_h[join $group _] fanout.out]]
            set values [dict merge $values [bench::values $text [fanout::names $group]]]
        }
        dict set points $name [fanout::points $name $values $vdd]
    }
    fanout::table [file join $folder points.tsv] $points

    # Print the figures
    set figures [dict get [fanout::figures $points] figures]
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fanout::main
}
