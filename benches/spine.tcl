# Spine benches: every driver on the load column
set spine_here [file dirname [file normalize [info script]]]
source [file join $spine_here bench.tcl]
source [file join $spine_here column.tcl]
source [file join $spine_here farend.tcl]
source [file join [file dirname $spine_here] char pool.tcl]
source [file join [file dirname $spine_here] char measure.tcl]
source [file join [file dirname $spine_here] study sizing.tcl]
source [file join [file dirname $spine_here] study schematic.tcl]

namespace eval spine {
    variable column spine_column64
    variable reference sky130_fd_sc_hd__clkbuf_16
    variable kit {sky130_fd_sc_hd__clkbuf_16 sky130_fd_sc_hd__buf_16}
    variable upstream spine_inv_unit

    # the project's extractions of the kit cells with resistance
    variable kit_rc build/kit
    variable copies 4

    # input edges and window, in ns
    variable ramp 0.05
    variable rise_at 0.2
    variable fall_at 4.2
    variable window 8.0

    # Let ngspice choose its steps under a 100 ps cap with tight error
    # control. On chain4 and the column at tt this came within 0.2 % of a
    # fixed 1 ps step in a tenth of the time.
    variable options "klu reltol=1e-4 trtol=1"
    variable tmax 0.1

    # a level counts as settled within this share of the rail
    variable settled 0.1

    # the two drives of every driver
    variable drives {upstream ramp}
}

# Give the short name that prefixes a cell's figures
proc spine::short {cell} {
    if {[regexp {^sky130_fd_sc_hd__(\w+)$} $cell -> name] || [regexp {^spine_(\w+)$} $cell -> name]} {
        return $name
    }
    error "cell '$cell' is neither a kit cell nor a spine_ cell"
}

# Give the tile of a drawn driver
proc spine::tile {driver} {
    return [schematic::tile_name $driver]
}

# Give the sessions of one bench
# spine holds the chosen driver, its tile and clkbuf_16. rivals holds every
# driver and every tile, the chosen driver's included, because a tile is
# judged against its own driver in the same bench, and clkbuf_16 again for
# the ratios. Every kit cell runs twice, on signoff's netlist and on the
# project's extraction with resistance (named CELL_rc).
proc spine::sessions {bench top drivers} {
    variable reference
    variable kit
    if {$top ni $drivers} {
        error "the chosen driver $top is not one of [join $drivers {, }]"
    }
    switch -- $bench {
        spine {
            set cells [list $top]
            set kits [list $reference]
            set tiles [list [spine::tile $top]]
        }
        rivals {
            set cells $drivers
            set kits [concat [lrange $kit 1 end] $reference]
            set tiles {}
            foreach driver $drivers {
                if {[spine::drawn_tile $driver]} {
                    lappend tiles [spine::tile $driver]
                }
            }
        }
        default {
            error "bench '$bench' is neither spine nor rivals"
        }
    }
    set sessions {}
    foreach cell $cells {
        lappend sessions [dict create name $cell cell $cell kind driver]
    }
    foreach cell $kits {
        lappend sessions [dict create name $cell cell $cell kind kit netlist signoff] \
            [dict create name ${cell}_rc cell $cell kind kit netlist rc]
    }
    foreach cell $tiles {
        lappend sessions [dict create name $cell cell $cell kind tile]
    }
    return $sessions
}

# Give the name under which a session's figures are kept
proc spine::name {session} {
    if {[dict exists $session name]} {
        return [dict get $session name]
    }
    return [dict get $session cell]
}

# Tell whether a driver has a tile (the rivals do, spine_inv_large does not)
proc spine::drawn_tile {driver} {
    return [expr {$driver ne "spine_inv_large"}]
}

# Give the nodes that a session probes, named in the deck
proc spine::probes {session text} {
    variable column
    set cell [dict get $session cell]
    if {[dict get $session kind] eq "tile"} {
        set instance xtile
        set subckt $cell
    } else {
        set instance xcolumn
        set subckt $column
    }
    set body [join [lmap entry [farend::body $text $subckt] {lindex $entry 1}] \n]
    foreach net {row0_out row63_out} {
        if {![regexp "(^|\\s)${net}(\\s|\$)" $body]} {
            error "$subckt has no node $net"
        }
    }
    set gates [farend::gates $text $subckt row63_out]
    return [dict create \
        row0 [string tolower $instance.row0_out] \
        row63 [string tolower $instance.row63_out] \
        gates [lmap gate $gates {string tolower $instance.$gate}]]
}

# Write the deck of one session
proc spine::deck {session corner header netlist probes} {
    variable column
    variable upstream
    variable copies
    variable ramp
    variable rise_at
    variable fall_at
    variable window
    variable options
    variable tmax
    set cell [dict get $session cell]
    set kind [dict get $session kind]

    set edges "0 0 ${rise_at}n 0 [expr {$rise_at + $ramp}]n {vdd} ${fall_at}n {vdd} [expr {$fall_at + $ramp}]n 0"
    set lines [list "* [spine::name $session] on $column at $corner" \
        ".include \"$header\"" \
        ".include \"$netlist\""]
    if {[dict exists $session netlist] && [dict get $session netlist] eq "rc"} {
        if {![dict exists $session include]} {
            error "[spine::name $session] has no netlist with resistance to include"
        }
        lappend lines ".include \"[dict get $session include]\""
    }
    lappend lines \
        "Vin in 0 pwl($edges)" \
        "Vramp ramp 0 pwl($edges)" \
        "Vup up_vdd 0 {vdd}" \
        "Vdrv drv_vdd 0 {vdd}"

    # upstream stage, one instance a copy
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend lines "Xup$copy in up up_vdd 0 $upstream"
    }

    # The first run takes the driver's input from the upstream stage and
    # the second from the ramp, so one session loads the netlists once.
    lappend lines "Rup up a 1m" "Rramp ramp a 1e12"

    # driver and load on supplies of their own
    switch -- $kind {
        driver {
            lappend lines "Xdriver a spine drv_vdd 0 $cell" \
                "Vcol col_vdd 0 {vdd}" \
                "Xcolumn spine col_vdd 0 $column"
        }
        kit {
            lappend lines "Xdriver a 0 0 drv_vdd drv_vdd spine [spine::name $session]" \
                "Vcol col_vdd 0 {vdd}" \
                "Xcolumn spine col_vdd 0 $column"
        }
        tile {
            lappend lines "Xtile a drv_vdd 0 $cell"
        }
        default {
            error "session kind '$kind' is not driver, kit or tile"
        }
    }

    set vectors [list v(in) v(a) v([dict get $probes row0]) v([dict get $probes row63])]
    foreach gate [dict get $probes gates] {
        lappend vectors v($gate)
    }
    lappend vectors i(vdrv) i(vramp)
    lappend lines ".options $options" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save [join $vectors]" \
        "tran 1p ${window}n 0 ${tmax}n" \
        "wrdata upstream.txt [join $vectors]" \
        "alter rup = 1e12" \
        "alter rramp = 1m" \
        "tran 1p ${window}n 0 ${tmax}n" \
        "wrdata ramp.txt [join $vectors]" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# Give the side of the rail that a level sits on, refusing one between
proc spine::level {value vdd what} {
    variable settled
    if {$value < $settled * $vdd} {
        return 0
    }
    if {$value > (1.0 - $settled) * $vdd} {
        return 1
    }
    error "$what sits at [format %.3f $value] V, not settled at either rail of $vdd V"
}

# Measure one drive's waveforms
# The spine's edge names every figure, so an inverting driver is compared
# with the kit on like edges of the spine. The receivers invert, so a row's
# output moves against the spine. With the upstream stage in the path, the
# arrival at row 63 is also taken from the upstream stage's own input
# (tree63_ps), which charges a driver for the time its input capacitance
# costs the stage before it.
proc spine::edges {wave vdd probes {upstream 0}} {
    variable fall_at
    variable window
    set times [dict get $wave time]
    set input [dict get $wave v(a)]
    set near [dict get $wave v([dict get $probes row0])]
    set far [dict get $wave v([dict get $probes row63])]
    set half [expr {0.5 * $vdd}]

    # levels before the first edge, between the edges and at the end
    set checks [list 0 [expr {$fall_at * 1e-9}] [expr {$window * 1e-9}]]
    set levels {}
    foreach time $checks label {start middle end} {
        set in [spine::level [measure::at $times $input $time] $vdd "the driver's input at the $label"]
        set out_near [spine::level [measure::at $times $near $time] $vdd "row0_out at the $label"]
        set out_far [spine::level [measure::at $times $far $time] $vdd "row63_out at the $label"]
        if {$out_near != $out_far} {
            error "row0_out and row63_out disagree at the $label"
        }
        lappend levels [list $in $out_near]
    }
    lassign [lindex $levels 0] in_start out_start
    set inverting [expr {$in_start == $out_start}]
    foreach pair [lrange $levels 1 end] label {middle end} {
        lassign $pair in out
        if {$inverting != ($in == $out)} {
            error "the polarity at the $label differs from that at the start"
        }
        if {$in == [lindex $levels [expr {$label eq "middle" ? 0 : 1}] 0]} {
            error "the driver's input did not switch before the $label"
        }
    }

    # both input edges, the second sought from the middle check on
    set figures [dict create inverting $inverting]
    set input_edge [expr {$in_start ? "fall" : "rise"}]
    foreach after [lrange $checks 0 1] {
        set spine_edge [expr {$inverting ? ($input_edge eq "rise" ? "fall" : "rise") : $input_edge}]
        set row_edge [expr {$spine_edge eq "rise" ? "fall" : "rise"}]
        set start [measure::crossing $times $input $half $input_edge $after]
        set row0 [measure::delay $times $input $near $vdd $input_edge $row_edge $after]
        set row63 [measure::delay $times $input $far $vdd $input_edge $row_edge $after]
        set slews {}
        foreach gate [dict get $probes gates] {
            lappend slews [measure::slew $times [dict get $wave v($gate)] $vdd $spine_edge $after]
        }
        dict set figures $spine_edge [dict create \
            input $input_edge start $start \
            row0_ps [expr {$row0 * 1e12}] \
            row63_ps [expr {$row63 * 1e12}] \
            skew_ps [expr {($row63 - $row0) * 1e12}] \
            slew_far_ps [expr {[tcl::mathfunc::max {*}$slews] * 1e12}]]
        if {$upstream} {
            set source_edge [expr {$input_edge eq "rise" ? "fall" : "rise"}]
            set source [measure::crossing $times [dict get $wave v(in)] $half $source_edge $after]
            if {$source > $start} {
                error "the upstream stage's input crosses at $source, after the driver's input at $start"
            }
            dict set figures $spine_edge tree63_ps [expr {($start + $row63 - $source) * 1e12}]
        }
        set input_edge [expr {$input_edge eq "rise" ? "fall" : "rise"}]
    }
    return $figures
}

# Give the charge that the driver's supply delivers on each edge of the spine, in pC
# The first half of the window holds one edge and the second half the
# other. ngspice counts current into a source as positive, so the charge
# delivered is the negative of the integral. On a single stage's falling
# output the rising input couples a few fC back into the supply through
# the pfets' gate overlap, so only the whole cycle must be positive.
proc spine::charge {wave edges} {
    variable fall_at
    variable window
    set times [dict get $wave time]
    set current [dict get $wave i(vdrv)]
    set first [expr {[dict get $edges rise start] < [dict get $edges fall start] ? "rise" : "fall"}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set result {}
    set cycle 0.0
    foreach edge [list $first $second] from [list 0 $fall_at] to [list $fall_at $window] {
        set charge [expr {-[measure::integral $times $current [expr {$from * 1e-9}] [expr {$to * 1e-9}]] * 1e12}]
        dict set result $edge $charge
        set cycle [expr {$cycle + $charge}]
    }
    if {!($cycle > 0)} {
        error "the driver's supply delivered [format %.4g $cycle] pC over the cycle, not a positive charge"
    }
    return $result
}

# Give the input capacitance on each input edge from the ramp, in fF
proc spine::cin {wave vdd} {
    variable rise_at
    variable fall_at
    variable window
    set times [dict get $wave time]
    set current [dict get $wave i(vramp)]
    set rise [measure::integral $times $current [expr {($rise_at - 0.1) * 1e-9}] [expr {($fall_at - 0.1) * 1e-9}]]
    set fall [measure::integral $times $current [expr {($fall_at - 0.1) * 1e-9}] [expr {$window * 1e-9}]]
    return [dict create rise [column::capacitance $rise $vdd rise] fall [column::capacitance $fall $vdd fall]]
}

# Measure one session from its two waveform files
proc spine::measure {folder session probes vdd} {
    variable drives
    set names [list v(in) v(a) v([dict get $probes row0]) v([dict get $probes row63])]
    foreach gate [dict get $probes gates] {
        lappend names v($gate)
    }
    lappend names i(vdrv) i(vramp)
    set result [dict create]
    set polarity {}
    foreach drive $drives {
        set wave [measure::read [file join $folder $drive.txt] $names]
        set edges [spine::edges $wave $vdd $probes [expr {$drive eq "upstream"}]]
        lappend polarity [dict get $edges inverting]
        dict set result $drive $edges
        if {$drive eq "upstream" && [dict get $session kind] ne "tile"} {
            dict set result charge_pC [spine::charge $wave $edges]
        }
        if {$drive eq "ramp"} {
            dict set result cin_fF [spine::cin $wave $vdd]
        }
    }
    if {[lindex $polarity 0] != [lindex $polarity 1]} {
        error "the two drives disagree on the polarity"
    }
    dict set result inverting [lindex $polarity 0]
    return $result
}

# Give the printed figures of one session, in printing order
proc spine::session_figures {name measured} {
    variable drives
    set figures [list ${name}_inverting [dict get $measured inverting]]
    foreach drive $drives {
        foreach edge {rise fall} {
            foreach quantity {row0_ps row63_ps tree63_ps skew_ps slew_far_ps} {
                if {[dict exists $measured $drive $edge $quantity]} {
                    lappend figures ${name}_${drive}_${edge}_$quantity [dict get $measured $drive $edge $quantity]
                }
            }
        }
    }
    foreach edge {rise fall} {
        lappend figures ${name}_cin_${edge}_fF [dict get $measured cin_fF $edge]
    }
    if {[dict exists $measured charge_pC]} {
        set cycle 0.0
        foreach edge {rise fall} {
            set charge [dict get $measured charge_pC $edge]
            lappend figures ${name}_charge_${edge}_pC $charge
            set cycle [expr {$cycle + $charge}]
        }
        lappend figures ${name}_charge_pC $cycle
    }
    return $figures
}

# Give the worse of the two like-edge ratios of the upstream-path arrivals
# at row 63
proc spine::ratio {driver reference} {
    set ratios {}
    foreach edge {rise fall} {
        set own [dict get $driver upstream $edge row63_ps]
        set kit [dict get $reference upstream $edge row63_ps]
        if {!($kit > 0) || !($own > 0)} {
            error "the $edge arrivals $own and $kit ps are not both above zero"
        }
        lappend ratios [expr {double($own) / $kit}]
    }
    return [tcl::mathfunc::max {*}$ratios]
}

# Judge one driver against the reference
# The ratio is the worse of the two like edges of the spine on the upstream
# path. Skew and far-end slew are the worst of both edges, both drives and
# every netlist given (the joined one and the tile). The duty figure is the
# difference of the upstream rise and fall arrivals over their mean, as an
# absolute value.
proc spine::judge {driver reference others} {
    variable drives
    set ratio [spine::ratio $driver $reference]
    set skews {}
    set slews {}
    foreach measured [concat [list $driver] $others] {
        foreach drive $drives {
            foreach edge {rise fall} {
                lappend skews [dict get $measured $drive $edge skew_ps]
                lappend slews [dict get $measured $drive $edge slew_far_ps]
            }
        }
    }
    set rise [dict get $driver upstream rise row63_ps]
    set fall [dict get $driver upstream fall row63_ps]

    # Take the skew of larger size, keeping its sign, so that a far row
    # that arrives first shows as a negative figure.
    set skew [lindex $skews 0]
    foreach value $skews {
        if {abs($value) > abs($skew)} {
            set skew $value
        }
    }
    return [dict create \
        kit_ratio $ratio \
        skew_ps $skew \
        slew_far_ps [tcl::mathfunc::max {*}$slews] \
        duty_pct [expr {abs($rise - $fall) / (0.5 * ($rise + $fall)) * 100.0}]]
}

# Give each tile's ratio to its driver on the joined netlist, by spine edge
# A tile is the driver and the column as drawn, so it must move the spine
# the way its driver does.
proc spine::tile_ratios {measured} {
    set ratios {}
    foreach tile [lsearch -all -inline -glob [dict keys $measured] spine_tile_*] {
        set driver [regsub {^spine_tile_} $tile spine_]
        if {![dict exists $measured $driver]} {
            error "$tile has no measured driver $driver to compare with"
        }
        set own [dict get $measured $tile]
        set joined [dict get $measured $driver]
        if {[dict get $own inverting] != [dict get $joined inverting]} {
            error "$tile [expr {[dict get $own inverting] ? "inverts" : "does not invert"}] but $driver [expr {[dict get $joined inverting] ? "does" : "does not"}]"
        }
        foreach edge {rise fall} {
            set arrival [dict get $joined upstream $edge row63_ps]
            if {!($arrival > 0)} {
                error "$driver reaches row 63 on the spine's $edge edge in $arrival ps, not above zero"
            }
            dict set ratios $tile $edge [expr {double([dict get $own upstream $edge row63_ps]) / $arrival}]
        }
    }
    return $ratios
}

# Give a bench's judged figures from its measured sessions
# Drawn drivers are judged against clkbuf_16 on signoff's netlist
# (kit_ratio) and on the project's extraction with resistance
# (kit_ratio_rc), and a kit cell on each netlist against clkbuf_16 on the
# same one. The spine bench fails when the chosen driver's polarity differs
# from the reference's, and a rival that inverts is reported as inverting.
# The rivals bench measures the chosen driver only for its tile.
proc spine::verdicts {bench top measured} {
    variable reference
    foreach name [list $reference ${reference}_rc] {
        if {![dict exists $measured $name]} {
            error "the reference $name was not measured"
        }
    }
    set kit [dict get $measured $reference]
    set kit_rc [dict get $measured ${reference}_rc]
    set figures {}
    set drivers [lsearch -all -inline -not -glob [dict keys $measured] spine_tile_*]
    foreach name $drivers {
        if {$name in [list $reference ${reference}_rc] || ($bench eq "rivals" && $name eq $top)} {
            continue
        }
        set driver [dict get $measured $name]

        # A kit cell on the netlist with resistance gives its like-for-like ratio only.
        if {[regexp {^(sky130_\w+)_rc$} $name -> cell]} {
            lappend figures [spine::short $cell]_kit_ratio_rc [spine::ratio $driver $kit_rc]
            continue
        }

        set others {}
        if {[string match spine_* $name] && [dict exists $measured [spine::tile $name]]} {
            lappend others [dict get $measured [spine::tile $name]]
        }
        set judged [spine::judge $driver $kit $others]
        set quantities {kit_ratio skew_ps slew_far_ps duty_pct}
        if {[string match spine_* $name]} {
            dict set judged kit_ratio_rc [spine::ratio $driver $kit_rc]
            set quantities [linsert $quantities 1 kit_ratio_rc]
        }
        if {$bench eq "spine"} {
            if {$name ne $top} {
                error "the spine bench measured $name, not only $top"
            }
            if {[dict get $driver inverting] != [dict get $kit inverting]} {
                error "$top [expr {[dict get $driver inverting] ? "inverts" : "does not invert"}] but $reference [expr {[dict get $kit inverting] ? "does" : "does not"}]"
            }
            if {[llength $others] != 1} {
                error "the spine bench has no tile of $top"
            }
            foreach quantity $quantities {
                lappend figures $quantity [dict get $judged $quantity]
            }
        } else {
            set short [spine::short $name]
            foreach quantity $quantities {
                lappend figures ${short}_$quantity [dict get $judged $quantity]
            }
        }
    }

    # every tile against its driver, once for each edge
    if {$bench eq "rivals"} {
        dict for {tile ratios} [spine::tile_ratios $measured] {
            dict for {edge ratio} $ratios {
                lappend figures [spine::short $tile]_${edge}_ratio $ratio tile_ratio $ratio
            }
        }
    }
    return $figures
}

# Format one figure for printing
proc spine::format_figure {name value} {
    if {[string match *_inverting $name]} {
        return "$name = $value"
    }
    if {[string match *_ratio $name] || [string match *_ratio_rc $name] || [string match *_pC $name]} {
        return [format "%s = %.4f" $name $value]
    }
    return [format "%s = %.3f" $name $value]
}

# Run one bench at the corner that signoff gives
proc spine::main {bench top} {
    set folder [bench::env SIGNOFF_DIR]
    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    set corner [bench::env SIGNOFF_CORNER]
    set vdd [measure::positive [bench::env SIGNOFF_VDD] "SIGNOFF_VDD"]
    set text [bench::slurp $netlist]

    # one deck a session
    set drivers [concat [dict keys $sizing::rivals] spine_inv_large [dict keys $sizing::skewed]]
    set jobs {}
    set sessions {}
    foreach session [spine::sessions $bench $top $drivers] {
        set short [spine::short [spine::name $session]]
        set run [file join $folder $short]
        file mkdir $run
        if {[dict get $session kind] eq "kit" && [dict get $session netlist] eq "rc"} {
            variable kit_rc
            set include [file join $run kit_rc.spice]
            set channel [open $include w]
            puts -nonewline $channel [bench::kit_rc $kit_rc [dict get $session cell]]
            close $channel
            dict set session include $include
        }
        set probes [spine::probes $session $text]
        set deck [file join $run deck.spice]
        set channel [open $deck w]
        puts -nonewline $channel [spine::deck $session $corner $header $netlist $probes]
        close $channel
        lappend jobs [dict create label $bench/$corner/$short deck $deck]
        lappend sessions [dict merge $session [dict create run $run probes $probes]]
    }

    # Run a third of the workers, because signoff runs the three corners at once
    set workers [expr {max(1, min([llength $jobs], [pool::workers] / 3))}]
    set failed [catch {pool::run $jobs $workers} message]
    if {$failed && $bench eq "spine"} {
        error $message
    }
    if {$failed} {
        puts "note: $message"
    }

    puts [join [spine::report $bench $top $sessions $vdd] \n]
}

# Measure every session and give the printed lines
# A failed measure fails the spine bench. In the rivals bench it fails the
# bench for a tile and for a driver with a tile, so that no tile passes
# unmeasured, and is only noted for any other rival, whose figures are then
# left out.
proc spine::report {bench top sessions vdd} {
    set measured {}
    set lines {}
    foreach session $sessions {
        set name [spine::name $session]
        set cell [dict get $session cell]
        if {[catch {spine::measure [dict get $session run] $session [dict get $session probes] $vdd} result]} {
            set kind [dict get $session kind]
            if {$bench eq "spine" || $kind eq "tile" || ($kind eq "driver" && [spine::drawn_tile $cell])} {
                error "$name: $result"
            }
            lappend lines "note: $name not measured: $result"
            continue
        }
        dict set measured $name $result
        foreach {figure value} [spine::session_figures [spine::short $name] $result] {
            lappend lines [spine::format_figure $figure $value]
        }
    }
    foreach {name value} [spine::verdicts $bench $top $measured] {
        lappend lines [spine::format_figure $name $value]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/spine.tcl spine|rivals TOP"
        exit 2
    }
    if {[catch {spine::main {*}$argv} message]} {
        puts stderr "spine bench: $message"
        exit 1
    }
}
