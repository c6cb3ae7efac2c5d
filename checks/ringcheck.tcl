# Ring oscillator check of the fanout fit

namespace eval ringcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell spine_inv_unit
    variable corner tt
    variable stages 11

    # Rising crossings left out as start-up, then whole periods averaged
    variable skip 3
    variable cycles 10

    # Share of the mean period by which any one measured cycle may differ
    variable steady_share 0.01

    # Transient in ps, which holds about 19 cycles of the ring at tt
    variable step_ps 1
    variable stop_ps 20000

    # Accepted ratio of stage delay to tau (1 + p_inv)
    variable band {0.9 1.1}

    # Share of the supply that the swing may stop short of each rail
    variable rail_share 0.05
}

source [file join $ringcheck::root study figure.tcl]
source [file join $ringcheck::root checks handcalc.tcl]
source [file join $ringcheck::root char header.tcl]
source [file join $ringcheck::root char corners.tcl]
source [file join $ringcheck::root char measure.tcl]

proc ringcheck::say {text} {
    puts "ringcheck: $text"
    flush stdout
}

# Check one input figure
proc ringcheck::figure_value {name value {zero_allowed 0}} {
    if {[catch {measure::number $value $name} number]} {
        error "the $name must be a finite number, not '$value'"
    }
    if {$number < 0 || ($number == 0 && !$zero_allowed)} {
        set above [expr {$zero_allowed ? "zero or above" : "above zero"}]
        error "the $name must be $above, not '$value'"
    }
    return $number
}

# Predict the stage delay at a fanout of 1, in ps
proc ringcheck::predict {tau_ps p_inv} {
    set tau [figure_value tau $tau_ps]
    set parasitic [figure_value p_inv $p_inv 1]
    return [expr {$tau * (1.0 + $parasitic)}]
}

# Give the prediction and ratio, failing outside the band
proc ringcheck::compare {stage_ps tau_ps p_inv} {
    variable band
    set stage [figure_value "stage delay" $stage_ps]
    set predicted [predict $tau_ps $p_inv]
    set ratio [expr {$stage / $predicted}]
    lassign $band low high
    if {$ratio < $low || $ratio > $high} {
        return -code error -errorcode {RINGCHECK BAND} [format \
            "the stage delay %.4g ps is %.4f times tau (1 + p_inv) = %.4g ps, outside %g to %g" \
            $stage $ratio $predicted $low $high]
    }
    return [dict create predicted $predicted ratio $ratio]
}

# Read tau and p_inv that the fanout bench printed at one corner
proc ringcheck::figures {run corner} {
    if {![file isdirectory $run]} {
        error "no run folder at $run"
    }
    set tau [figure::read $run fanout.unit_tau_ps $corner]
    set parasitic [figure::read $run fanout.unit_p_inv $corner]
    figure_value "tau read from $run" $tau
    figure_value "p_inv read from $run" $parasitic 1
    return [dict create tau_ps $tau p_inv $parasitic]
}

# Read the port order of the cell
proc ringcheck::ports {path cell} {
    if {![file isfile $path]} {
        error "no extracted netlist at $path"
    }
    set netlist [handcalc::read_netlist $path]
    if {[dict get $netlist name] ne $cell} {
        error "$path holds [dict get $netlist name], not $cell"
    }
    set ports [dict get $netlist ports]
    if {[lsort $ports] ne {A VDD VSS Y}} {
        error "$cell has the ports $ports, but the ring needs exactly A, Y, VDD and VSS"
    }
    return $ports
}

# Write the ring deck, and give the deck and its waveform file
# Stage k drives node nk from node n(k-1), and the last stage drives n0, so
# every node carries the input of exactly one copy. The kit's fets ignore m=,
# so each copy is an instance of its own.
proc ringcheck::deck {folder header netlist cell ports stages step_ps stop_ps} {
    if {![string is entier -strict $stages] || $stages < 3 || $stages % 2 == 0} {
        error "a ring needs an odd number of stages from 3, not '$stages'"
    }
    set wave [file join $folder ring.txt]
    set lines [list "* $cell ring of $stages at a fanout of 1" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "Vdd vdd 0 {vdd}"]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set nodes [dict create A n[expr {$stage - 1}] Y n[expr {$stage % $stages}] VDD vdd VSS 0]
        lappend lines "Xstage$stage [join [lmap port $ports {dict get $nodes $port}]] $cell"
    }

    # Hold n0 low for the operating point only
    # uic would start every internal resistor piece of the extracted nets at
    # zero, so the ring is started from a solved operating point instead.
    lappend lines ".ic v(n0)=0" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran ${step_ps}p ${stop_ps}p 0 ${step_ps}p" \
        "wrdata $wave v(n0)" \
        ".endc" \
        ".end"

    set path [file join $folder ring.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [list $path $wave]
}

# List the rising crossings of a level
# A sample exactly at the level counts as above it.
proc ringcheck::rises {times values level} {
    measure::check $times $values
    set crossings {}
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$previous_value ne "" && $previous_value < $level && $value >= $level} {
            lappend crossings [expr {$previous_time + ($level - $previous_value)
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

# Average the period over whole cycles after the start-up
# A cycle away from the mean means that the ring had not settled or that a
# crossing is missing, and either would bias the mean.
proc ringcheck::period {times values level skip cycles steady_share} {
    foreach {name value} [list skip $skip cycles $cycles] {
        if {![string is entier -strict $value] || $value < 0} {
            error "the count $name must be a whole number, not '$value'"
        }
    }
    if {$cycles < 1} {
        error "at least one cycle must be measured"
    }
    set crossings [rises $times $values $level]
    set needed [expr {$skip + $cycles + 1}]
    if {[llength $crossings] < $needed} {
        error "the node rose through $level [llength $crossings] times, but $needed rising crossings are needed"
    }

    # Take each cycle between its rising crossings
    set used [lrange $crossings $skip [expr {$skip + $cycles}]]
    set lengths {}
    foreach start [lrange $used 0 end-1] end [lrange $used 1 end] {
        lappend lengths [expr {$end - $start}]
    }
    set from [lindex $used 0]
    set to [lindex $used end]
    set period [expr {($to - $from) / $cycles}]

    # Refuse the cycle furthest from the mean when it is unsteady
    set worst 0
    set cycle 0
    foreach length $lengths {
        if {abs($length - $period) > abs([lindex $lengths $worst] - $period)} {
            set worst $cycle
        }
        incr cycle
    }
    set length [lindex $lengths $worst]
    if {abs($length - $period) > $steady_share * $period} {
        error [format "cycle %d of %d lasts %.4g s against a mean of %.4g s, more than %g %% away" \
            [expr {$worst + 1}] $cycles $length $period [expr {$steady_share * 100}]]
    }
    return [dict create period $period from $from to $to \
        shortest [tcl::mathfunc::min {*}$lengths] longest [tcl::mathfunc::max {*}$lengths]]
}

# Check that the node reaches both rails between two times
proc ringcheck::swing {times values vdd share from to} {
    measure::check $times $values
    set low ""
    set high ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "the waveform has no sample between $from and $to"
    }
    set margin [expr {$share * $vdd}]
    if {$low > $margin || $high < $vdd - $margin} {
        error [format "the node swings from %.4g V to %.4g V, not to within %g %% of 0 V and %g V" \
            $low $high [expr {$share * 100}] $vdd]
    }
    return [dict create low $low high $high]
}

# Simulate the ring in a fresh folder and measure its stage delay
proc ringcheck::ring {folder netlist corner} {
    variable cell
    variable stages
    variable skip
    variable cycles
    variable step_ps
    variable stop_ps
    variable rail_share
    variable steady_share

    set ports [ports $netlist $cell]
    set vdd [dict get $corner vdd]

    # Write the header and the deck
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts -nonewline $channel [header::text $corner [header::pdk_root]]
    close $channel
    lassign [deck $folder $header $netlist $cell $ports $stages $step_ps $stop_ps] path wave

    # Run ngspice inside the folder, where BSIM leaves its own output files
    say "running ngspice on $path"
    set start [pwd]
    cd $folder
    try {
        bench::ngspice $path ringcheck/[dict get $corner name]
    } finally {
        cd $start
    }

    # Measure the period and the swing
    set samples [measure::read $wave {v(n0)}]
    set times [dict get $samples time]
    set values [dict get $samples v(n0)]
    set found [period $times $values [expr {$vdd / 2.0}] $skip $cycles $steady_share]
    dict with found {
        say [format "period %.2f ps, the mean of %d cycles after %d left out (shortest %.2f ps, longest %.2f ps)" \
            [expr {$period * 1e12}] $cycles $skip [expr {$shortest * 1e12}] [expr {$longest * 1e12}]]
    }
    set levels [swing $times $values $vdd $rail_share [dict get $found from] [dict get $found to]]
    say [format "n0 swings from %.3f V to %.3f V on a %g V supply" \
        [dict get $levels low] [dict get $levels high] $vdd]
    return [dict create stage_ps [expr {[dict get $found period] * 1e12 / (2 * $stages)}] \
        period_ps [expr {[dict get $found period] * 1e12}]]
}

# Check tau and p_inv of a run against the ring
proc ringcheck::run {run extracted {folder ""}} {
    variable root
    variable cell
    variable corner
    variable stages
    variable band
    if {$folder eq ""} {
        set folder [file join $root build ringcheck $corner]
    }
    set ::env(OMP_NUM_THREADS) 1

    # Read the fit
    say "reading fanout.unit_tau_ps and fanout.unit_p_inv at $corner from $run"
    set fit [figures $run $corner]
    set tau [dict get $fit tau_ps]
    set parasitic [dict get $fit p_inv]

    # Run the ring
    set netlist [file normalize [file join $extracted $cell.spice]]
    say "reading $netlist"
    set chosen [corners::find [file join $root signoff spine.limits.toml] $corner]
    set measured [ring [file normalize $folder] $netlist $chosen]
    set stage [dict get $measured stage_ps]

    # Compare the stage delay with the fit
    say [format "stage delay %.2f ps (period over %d)" $stage [expr {2 * $stages}]]
    say [format "tau %s ps, p_inv %s" $tau $parasitic]
    say [format "tau (1 + p_inv) = %.2f ps" [predict $tau $parasitic]]
    set result [compare $stage $tau $parasitic]
    say [format "ratio %.4f, within %g to %g" [dict get $result ratio] {*}$band]
    return [dict merge $measured $result]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/ringcheck.tcl RUN_FOLDER EXTRACTED_FOLDER"
        exit 2
    }
    if {[catch {ringcheck::run {*}$argv} message]} {
        puts stderr "ringcheck: FAIL $message"
        exit 1
    }
    ringcheck::say "the ring agrees with the fanout fit"
}
