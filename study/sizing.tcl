# Driver sizing by the path method
source [file join [file dirname [info script]] figure.tcl]
package require json

namespace eval sizing {
    # rivals and their stage counts
    variable rivals {spine_inv1 1 spine_chain2 2 spine_chain3 3 spine_chain4 4}

    # a real size this close to a rounding edge accepts either neighbour
    variable edge_band 0.05

    # skewed drivers and their stage counts
    variable skewed {spine_skew4 4}

    # Skew factors (pfet over nfet fingers) tried in each stage, in grid order
    variable factors {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0}

    # committed factors stand while their ratio is this close to the grid's best
    variable skew_band 0.005

    # fingers of one kind in one slice, and the slices a later stage spans
    variable fingers_max 30
    variable slices 3

    # clock-gated drivers and their stage counts, stage 1 one NAND2 template
    variable gated {spine_gated_chain4 4}
}

# Read the sizing figures at tt from a sign-off run
# report.json holds no bench figures, so they are read from the bench logs
# beside it. A run without a readable report.json is refused all the same,
# because its bench logs may be left over from a run that did not finish.
proc sizing::inputs {run {corner tt}} {
    set path [file join $run report.json]
    if {![file exists $path]} {
        error "no report.json in $run"
    }
    sizing::report $path
    set result {}
    foreach {key figure} {cin_fF column.cin_kit_fF load_fF column.load_fF c_unit_fF fanout.c_unit_fF} {
        set value [figure::read $run $figure $corner]
        if {$value <= 0 || $value >= "Inf"} {
            error "$figure at $corner is $value, not a positive capacitance"
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

# Read the skew sizing figures at tt from a sign-off run
# The slice's rising and falling lines come from the fanout bench and
# clkbuf_16's arrivals at row 63, extracted with resistance, from the spine
# bench's upstream path.
proc sizing::skew_inputs {run {corner tt}} {
    set result [sizing::inputs $run $corner]
    foreach {key figure} {
        tau_rise_ps fanout.slice_tau_rise_ps tau_fall_ps fanout.slice_tau_fall_ps
        kit_rise_ps spine.clkbuf_16_rc_upstream_rise_row63_ps kit_fall_ps spine.clkbuf_16_rc_upstream_fall_row63_ps
    } {
        set value [figure::read $run $figure $corner]
        if {$value <= 0 || $value >= "Inf"} {
            error "$figure at $corner is $value, not above zero"
        }
        dict set result $key [expr {double($value)}]
    }
    foreach {key figure} {intercept_rise_ps fanout.slice_intercept_rise_ps intercept_fall_ps fanout.slice_intercept_fall_ps} {
        set value [figure::read $run $figure $corner]
        if {abs($value) >= "Inf"} {
            error "$figure at $corner is $value, not a finite delay"
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

# Check that a sign-off report parses as one JSON object with a verdict
# tcllib's parser skips any text that is not a JSON token and stops after the
# first value, so the whole text is also checked for stray characters and a
# second value.
proc sizing::report {path} {
    set text [bench::slurp $path]
    if {![json::validate $text] || ![regexp {^\s*\{} $text]
            || [catch {json::many-json2dict $text} values] || [llength $values] != 1
            || [catch {dict get [lindex $values 0] verdict}]} {
        error "$path is not a sign-off report"
    }
    return [lindex $values 0]
}

# Round one stage's real size by its rule, down or nearest
proc sizing::round {real rule} {
    switch -- $rule {
        down {return [expr {int(floor($real))}]}
        nearest {return [expr {int(floor($real + 0.5))}]}
        default {error "rounding rule must be down or nearest, not '$rule'"}
    }
}

# Size one rival of count stages
proc sizing::stages {inputs count} {
    dict with inputs {}
    if {![string is integer -strict $count] || $count < 1} {
        error "stage count must be a whole number of at least 1, not '$count'"
    }
    set total [expr {$load_fF / $cin_fF}]
    set effort [expr {pow($total, 1.0 / $count)}]

    # Work forward from the input, not back from the load. Stage 1 is rounded
    # down, and dividing the load by h N times can leave a whole cin/c_unit a
    # hair below its integer, a pair short.
    set real {}
    set capacitance $cin_fF
    for {set stage 1} {$stage <= $count} {incr stage} {
        lappend real [expr {$capacitance / $c_unit_fF}]
        set capacitance [expr {$capacitance * $effort}]
    }

    # Round the first stage down, so that the input stays in budget.
    set rounding [lrepeat $count nearest]
    lset rounding 0 down
    set pairs {}
    set error {}
    foreach size $real rule $rounding {
        set drawn [sizing::round $size $rule]
        if {$drawn < 1} {
            error "a stage of [format %.3f $size] pairs rounds to $drawn"
        }
        lappend pairs $drawn
        lappend error [expr {$drawn - $size}]
    }
    return [dict create N $count h $effort real $real pairs $pairs error $error rounding $rounding]
}

# Size every driver
# spine_inv_large is one stage of chain2's last stage, so it keeps that
# stage's real size and rounding.
proc sizing::drivers {inputs} {
    variable rivals
    set result {}
    foreach {name count} $rivals {
        dict set result $name [sizing::stages $inputs $count]
    }
    set chain2 [dict get $result spine_chain2]
    set real [lindex [dict get $chain2 real] end]
    dict set result spine_inv_large [dict create N 1 \
        h [expr {[dict get $inputs load_fF] / ($real * [dict get $inputs c_unit_fF])}] \
        real [list $real] pairs [lrange [dict get $chain2 pairs] end end] \
        error [lrange [dict get $chain2 error] end end] rounding nearest]
    return $result
}

# Give a skewed stage's logical effort on each output edge
# An nfet finger takes a third of a pair's gate capacitance and a pfet
# finger two thirds, and each edge is driven by as many fingers as that
# many balanced pairs would have.
proc sizing::efforts {nfet pfet} {
    set input [expr {($nfet + 2.0 * $pfet) / 3.0}]
    return [dict create rise [expr {$input / $pfet}] fall [expr {$input / $nfet}]]
}

# Give the output edge that a stage makes on one spine edge
# On the spine's falling edge, stages 1 and 3 pull up and stages 2 and 4
# pull down.
proc sizing::stage_edge {stage spine} {
    set odd [expr {$stage % 2}]
    switch -- $spine {
        fall {return [expr {$odd ? "rise" : "fall"}]}
        rise {return [expr {$odd ? "fall" : "rise"}]}
        default {error "spine edge must be rise or fall, not '$spine'"}
    }
}

# Predict both spine edges of a skewed chain of drawn finger counts
# Every stage costs tau_e (g_e h) plus the intercept of its own output
# edge, with h its load over its own input capacitance.
proc sizing::skew_predict {inputs nfet pfet} {
    set result [sizing::skew_arrivals $inputs $nfet $pfet]
    dict with result {}
    dict with inputs {}
    dict set result ratio [expr {max($rise_ps / $kit_rise_ps, $fall_ps / $kit_fall_ps)}]
    dict set result duty_pct [sizing::duty $rise_ps $fall_ps]
    dict set result limit_pct [sizing::duty $kit_rise_ps $kit_fall_ps]
    return $result
}

# Give a skewed chain's own delay on each spine edge, in ps
proc sizing::skew_arrivals {inputs nfet pfet} {
    dict with inputs {}
    if {[llength $nfet] != [llength $pfet] || ![llength $nfet]} {
        error "[llength $nfet] nfet counts against [llength $pfet] pfet counts"
    }
    foreach count [concat $nfet $pfet] {
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "a stage of '$count' fingers cannot be predicted"
        }
    }
    set inputs_fF [lmap n $nfet p $pfet {expr {$c_unit_fF * ($n + 2.0 * $p) / 3.0}}]
    set loads_fF [concat [lrange $inputs_fF 1 end] [list $load_fF]]
    set result {}
    foreach spine {rise fall} {
        set delay 0.0
        set stage 0
        foreach n $nfet p $pfet input $inputs_fF load $loads_fF {
            incr stage
            set edge [sizing::stage_edge $stage $spine]
            set effort [dict get [sizing::efforts $n $p] $edge]
            set delay [expr {$delay + [set tau_${edge}_ps] * $effort * $load / $input + [set intercept_${edge}_ps]}]
        }
        dict set result ${spine}_ps $delay
    }
    return $result
}

# Give a duty: the two arrivals' difference over their mean, in percent
proc sizing::duty {rise fall} {
    return [expr {abs($rise - $fall) / (0.5 * ($rise + $fall)) * 100.0}]
}

# Size a skewed chain of given factors for the spine's falling edge
# Each stage's capacitance is worked forward from the input, as for the
# rivals, and split into fingers by its factor. Stage 1 rounds both kinds
# down, so its input stays in budget, and the later stages round to the
# nearest finger.
proc sizing::skew_stages {inputs factors} {
    dict with inputs {}
    set count [llength $factors]
    if {!$count} {
        error "no skew factors to size"
    }
    foreach factor $factors {
        if {![string is double -strict $factor] || $factor <= 0} {
            error "skew factor '$factor' is not a positive number"
        }
    }
    set product 1.0
    set stage 0
    foreach factor $factors {
        incr stage
        set edge [sizing::stage_edge $stage fall]
        set product [expr {$product * [dict get [sizing::efforts 1.0 $factor] $edge]}]
    }
    set effort [expr {pow($product * $load_fF / $cin_fF, 1.0 / $count)}]

    set capacitance $cin_fF
    set result [dict create N $count f $effort factors $factors]
    set stage 0
    foreach factor $factors {
        incr stage
        set real_nfet [expr {3.0 * $capacitance / ($c_unit_fF * (1.0 + 2.0 * $factor))}]
        set real_pfet [expr {$factor * $real_nfet}]
        set rule [expr {$stage == 1 ? "down" : "nearest"}]
        foreach kind {nfet pfet} {
            set real [set real_$kind]
            set drawn [sizing::round $real $rule]
            if {$drawn < 1} {
                error "stage $stage of factors $factors has [format %.3f $real] ${kind}s, which round to $drawn"
            }
            dict lappend result real_$kind $real
            dict lappend result $kind $drawn
            dict lappend result error_$kind [expr {$drawn - $real}]
        }
        dict lappend result rounding $rule
        set edge [sizing::stage_edge $stage fall]
        set capacitance [expr {$capacitance * $effort / [dict get [sizing::efforts 1.0 $factor] $edge]}]
    }
    return $result
}

# Tell whether a skewed chain fits its slices
# A stage holds at most fingers_max of each kind in a slice, stage 1 in
# one slice and every later one over all of them.
proc sizing::skew_fits {sized} {
    variable fingers_max
    variable slices
    set stage 0
    foreach n [dict get $sized nfet] p [dict get $sized pfet] {
        incr stage
        set limit [expr {$stage == 1 ? $fingers_max : $fingers_max * $slices}]
        if {$n > $limit || $p > $limit || ($stage > 1 && min($n, $p) < $slices)} {
            return 0
        }
    }
    return 1
}

# Size and predict one combination of factors
proc sizing::skew_candidate {inputs factors} {
    set sized [sizing::skew_stages $inputs $factors]
    return [dict merge $sized [sizing::skew_predict $inputs [dict get $sized nfet] [dict get $sized pfet]]]
}

# Choose among candidates in grid order
# Of those whose duty lies within the limit, the one whose larger ratio
# is least wins, the earlier on a tie.
proc sizing::skew_choose {candidates} {
    set best {}
    foreach candidate $candidates {
        foreach key {ratio duty_pct limit_pct} {
            if {![dict exists $candidate $key] || ![string is double -strict [dict get $candidate $key]]} {
                error "a candidate has no number for $key"
            }
        }
        if {[dict get $candidate duty_pct] > [dict get $candidate limit_pct]} {
            continue
        }
        if {$best eq "" || [dict get $candidate ratio] < [dict get $best ratio]} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "no combination of skew factors keeps its duty within clkbuf_16's"
    }
    return $best
}

# Search the grid of factors for a chain of count stages
# Combinations that round a stage to nothing or overfill a slice are left
# out, and their number is kept.
proc sizing::skew_search {inputs count} {
    variable factors
    set combinations {{}}
    for {set stage 1} {$stage <= $count} {incr stage} {
        set longer {}
        foreach combination $combinations {
            foreach factor $factors {
                lappend longer [concat $combination [list $factor]]
            }
        }
        set combinations $longer
    }
    set candidates {}
    set unfit 0
    foreach combination $combinations {
        if {[catch {sizing::skew_candidate $inputs $combination} candidate] || ![sizing::skew_fits $candidate]} {
            incr unfit
            continue
        }
        lappend candidates $candidate
    }
    if {![llength $candidates]} {
        error "none of the [llength $combinations] combinations of skew factors fits its slices"
    }
    set best [sizing::skew_choose $candidates]
    dict set best unfit $unfit
    dict set best tried [llength $combinations]
    return $best
}

# Judge committed factors against the grid's best in the same run
# The factors stand while their ratio lies within skew_band of the best,
# and they must keep their own duty within the limit.
proc sizing::skew_judge {committed best} {
    variable skew_band
    set margin [expr {[dict get $committed ratio] / [dict get $best ratio] - 1.0}]
    set verdict [expr {abs($margin) <= $skew_band ? "within" : "outside"}]
    if {[dict get $committed duty_pct] > [dict get $committed limit_pct]} {
        set verdict duty
    }
    return [dict create margin $margin verdict $verdict]
}

# Size every skewed driver
# Factors already committed are kept, and the grid is searched only for a
# driver that has none or when a search is asked for.
proc sizing::skewed {inputs {committed {}} {search 0}} {
    variable skewed
    set result {}
    foreach {name count} $skewed {
        if {!$search && [dict exists $committed $name factors]} {
            set factors [dict get $committed $name factors]
            if {[llength $factors] != $count} {
                error "$name has [llength $factors] committed skew factors, not $count"
            }
        } else {
            set factors [dict get [sizing::skew_search $inputs $count] factors]
        }
        dict set result $name [sizing::skew_candidate $inputs $factors]
    }
    return $result
}

# Read the gated sizing figures at tt from a sign-off run
# The NAND2 template's A pin and its logical effort come from the fanout
# bench, beside the column's load and the unit capacitance.
proc sizing::gated_inputs {run {corner tt}} {
    set result [sizing::inputs $run $corner]
    foreach {key figure} {a_cin_fF fanout.nand2_A_cin_fF g_nand2 fanout.g_nand2} {
        set value [figure::read $run $figure $corner]
        if {$value <= 0 || $value >= "Inf"} {
            error "$figure at $corner is $value, not above zero"
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

# Size a clock-gated driver of count stages by the path method
# Stage 1 is one NAND2 template, whose A pin takes the clock, so
# G = g_nand2 and H = C_L over that pin's capacitance. Working forward,
# stage 2's input is stage 1's A pin times f over g_nand2, and each later
# stage's is f times the one before. Stages 2 on round to the nearest pair.
proc sizing::gated_stages {inputs count} {
    dict with inputs {}
    if {![string is integer -strict $count] || $count < 2} {
        error "a gated driver needs a whole count of at least 2 stages, not '$count'"
    }
    set H [expr {$load_fF / $a_cin_fF}]
    set F [expr {$g_nand2 * $H}]
    set effort [expr {pow($F, 1.0 / $count)}]
    set capacitance [expr {$a_cin_fF * $effort / $g_nand2}]
    set result [dict create N $count first 2 g_nand2 $g_nand2 a_cin_fF $a_cin_fF H $H F $F f $effort]
    for {set stage 2} {$stage <= $count} {incr stage} {
        set real [expr {$capacitance / $c_unit_fF}]
        set drawn [sizing::round $real nearest]
        if {$drawn < 1} {
            error "stage $stage of [format %.3f $real] pairs rounds to $drawn"
        }
        dict lappend result real $real
        dict lappend result pairs $drawn
        dict lappend result error [expr {$drawn - $real}]
        dict lappend result rounding nearest
        set capacitance [expr {$capacitance * $effort}]
    }
    return $result
}

# Size every clock-gated driver
proc sizing::gated {inputs} {
    variable gated
    set result {}
    foreach {name count} $gated {
        dict set result $name [sizing::gated_stages $inputs $count]
    }
    return $result
}

# Write sizes.tcl
proc sizing::text {inputs drivers source {skewed {}} {gated {}}} {
    set lines [list \
        "# Driver sizes" \
        "# Generated by study/sizing.tcl from $source (make sizes)." \
        "" \
        "namespace eval sizes \{" \
        "    # measured at tt, in fF"]
    foreach key {cin_fF load_fF c_unit_fF} {
        lappend lines [format "    variable %s %.4f" $key [dict get $inputs $key]]
    }
    if {[dict exists $inputs kit_rise_ps]} {
        lappend lines "" "    # the 8-pair slice's rising and falling lines and clkbuf_16's arrivals at row 63, at tt, in ps"
        foreach key {tau_rise_ps intercept_rise_ps tau_fall_ps intercept_fall_ps kit_rise_ps kit_fall_ps} {
            lappend lines [format "    variable %s %.4f" $key [dict get $inputs $key]]
        }
    }
    lappend lines "" \
        "    # stage count, stage effort, and each stage's real size, drawn size and rounding error in pairs" \
        "    variable drivers \{"
    dict for {name sized} $drivers {
        dict with sized {}
        lappend lines "        $name \{" \
            [format "            N %d h %.4f" $N $h] \
            "            real \{[join [lmap value $real {format %.4f $value}]]\}" \
            "            pairs \{[join $pairs]\}" \
            "            error \{[join [lmap value $error {format %+.4f $value}]]\}" \
            "        \}"
    }
    lappend lines "    \}"
    if {[dict size $skewed]} {
        lappend lines "" \
            "    # stage count, stage effort, skew factors (pfet over nfet fingers), predicted" \
            "    # arrivals in ps and larger ratio to clkbuf_16, and each stage's real and drawn" \
            "    # finger counts and rounding errors" \
            "    variable skewed \{"
        dict for {name sized} $skewed {
            dict with sized {}
            lappend lines "        $name \{" \
                [format "            N %d f %.4f" $N $f] \
                "            factors \{[join $factors]\}" \
                [format "            rise_ps %.1f fall_ps %.1f ratio %.4f duty_pct %.1f" $rise_ps $fall_ps $ratio $duty_pct]
            foreach kind {nfet pfet} {
                lappend lines \
                    "            real_$kind \{[join [lmap value [set real_$kind] {format %.4f $value}]]\}" \
                    "            $kind \{[join [set $kind]]\}" \
                    "            error_$kind \{[join [lmap value [set error_$kind] {format %+.4f $value}]]\}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    if {[dict size $gated]} {
        lappend lines "" \
            "    # stage count, NAND2 effort and A-pin capacitance in fF, path's H, F and" \
            "    # stage effort, and stages 2 on: real size, drawn size and rounding error in pairs" \
            "    variable gated \{"
        dict for {name sized} $gated {
            dict with sized {}
            lappend lines "        $name \{" \
                [format "            N %d g_nand2 %.4f a_cin_fF %.4f" $N $g_nand2 $a_cin_fF] \
                [format "            H %.4f F %.4f f %.4f" $H $F $f] \
                "            real \{[join [lmap value $real {format %.4f $value}]]\}" \
                "            pairs \{[join $pairs]\}" \
                "            error \{[join [lmap value $error {format %+.4f $value}]]\}" \
                "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Write the sizes of a run, keeping the committed skew factors unless a search is asked for
proc sizing::write {run path {source ""} {search 0}} {
    set inputs [sizing::inputs $run]
    set skew_inputs [sizing::skew_inputs $run]
    set committed {}
    if {!$search && [file exists $path]} {
        set committed [sizing::read_skewed $path]
    }
    set skewed [sizing::skewed $skew_inputs $committed $search]
    dict for {name sized} $skewed {
        puts [format "sizing: %s factors %s, nfet %s, pfet %s, predicted %.1f / %.1f ps (rise / fall), ratio %.4f, duty %.1f %%" \
            $name [dict get $sized factors] [dict get $sized nfet] [dict get $sized pfet] \
            [dict get $sized rise_ps] [dict get $sized fall_ps] [dict get $sized ratio] [dict get $sized duty_pct]]
    }
    set gated [sizing::gated [sizing::gated_inputs $run]]
    dict for {name sized} $gated {
        puts [format "sizing: %s H %.2f F %.2f f %.3f, stages 2 on %s pairs" \
            $name [dict get $sized H] [dict get $sized F] [dict get $sized f] [dict get $sized pairs]]
    }
    set channel [open $path w]
    puts -nonewline $channel [sizing::text $skew_inputs [sizing::drivers $inputs] [expr {$source eq "" ? "the sign-off run in $run" : $source}] $skewed $gated]
    close $channel
    puts "sizing: wrote $path"
}

# Read one optional block of a sizes.tcl file as a dict, empty when it is absent
proc sizing::block {path name what} {
    if {![file exists $path]} {
        error "no sizes file at $path"
    }
    set interpreter [interp create -safe]
    set status [catch {
        $interpreter eval [bench::slurp $path]
        $interpreter eval [list expr "\[info exists sizes::$name\] ? \$sizes::$name : {}"]
    } found]
    interp delete $interpreter
    if {$status} {
        error "$path does not read as a sizes file: $found"
    }
    if {[catch {dict size $found}]} {
        error "$path: the $what are not a dict"
    }
    return $found
}

# Read a sizes.tcl file's skewed drivers, an empty dict when it has none
proc sizing::read_skewed {path} {
    set skewed [sizing::block $path skewed "skewed drivers"]
    dict for {name sized} $skewed {
        foreach key {N factors nfet pfet ratio} {
            if {[catch {dict get $sized $key}]} {
                error "$path: skewed driver $name has no $key"
            }
        }
        set count [dict get $sized N]
        foreach key {factors nfet pfet} {
            if {[llength [dict get $sized $key]] != $count} {
                error "$path: skewed driver $name has [llength [dict get $sized $key]] $key, not $count"
            }
        }
        foreach factor [dict get $sized factors] {
            if {![string is double -strict $factor] || $factor <= 0} {
                error "$path: skewed driver $name has a skew factor of '$factor'"
            }
        }
        set ratio [dict get $sized ratio]
        if {![bench::number $ratio] || $ratio <= 0} {
            error "$path: skewed driver $name has a ratio of '$ratio'"
        }
        foreach value [concat [dict get $sized nfet] [dict get $sized pfet]] {
            if {![regexp {^[1-9][0-9]*$} $value]} {
                error "$path: skewed driver $name has a stage of '$value' fingers"
            }
        }
    }
    return $skewed
}

# Read a sizes.tcl file's clock-gated drivers, an empty dict when it has none
proc sizing::read_gated {path} {
    set gated [sizing::block $path gated "clock-gated drivers"]
    dict for {name sized} $gated {
        foreach key {N g_nand2 a_cin_fF H F f real pairs error} {
            if {[catch {dict get $sized $key}]} {
                error "$path: gated driver $name has no $key"
            }
        }
        set count [dict get $sized N]
        if {![regexp {^[1-9][0-9]*$} $count] || $count < 2} {
            error "$path: gated driver $name has N of '$count'"
        }
        if {[llength [dict get $sized pairs]] != $count - 1} {
            error "$path: gated driver $name has [llength [dict get $sized pairs]] sized stages, not [expr {$count - 1}]"
        }
        foreach value [dict get $sized pairs] {
            if {![regexp {^[1-9][0-9]*$} $value]} {
                error "$path: gated driver $name has a stage of '$value' pairs"
            }
        }
    }
    return $gated
}

# Read a sizes.tcl file into a dict of drivers
proc sizing::read {path} {
    if {![file exists $path]} {
        error "no sizes file at $path"
    }
    set interpreter [interp create -safe]
    set status [catch {
        $interpreter eval [bench::slurp $path]
        $interpreter eval {set sizes::drivers}
    } drivers]
    interp delete $interpreter
    if {$status} {
        error "$path does not read as a sizes file: $drivers"
    }
    if {![llength $drivers]} {
        error "$path sizes no drivers"
    }
    foreach {name sized} $drivers {
        foreach key {N h real pairs error} {
            if {[catch {dict get $sized $key}]} {
                error "$path: driver $name has no $key"
            }
        }
        if {[llength [dict get $sized pairs]] != [dict get $sized N]} {
            error "$path: driver $name has [llength [dict get $sized pairs]] stages, not [dict get $sized N]"
        }
        foreach count [dict get $sized pairs] {
            if {![regexp {^[1-9][0-9]*$} $count]} {
                error "$path: driver $name has a stage of '$count' pairs"
            }
        }
    }
    return $drivers
}

# Find the rounding edge nearest a real size and the sizes on either side
proc sizing::edge {real rule} {
    switch -- $rule {
        down {
            set edge [expr {floor($real + 0.5)}]
            return [list $edge [expr {int($edge) - 1}] [expr {int($edge)}]]
        }
        nearest {
            set edge [expr {floor($real) + 0.5}]
            return [list $edge [expr {int(floor($edge))}] [expr {int(ceil($edge))}]]
        }
        default {error "rounding rule must be down or nearest, not '$rule'"}
    }
}

# Judge each committed stage against a recomputed one
# Gives rows of driver, stage, real, committed, recomputed and verdict
# (same, edge or differs).
proc sizing::compare {committed recomputed} {
    variable edge_band
    foreach name [dict keys $committed] {
        if {![dict exists $recomputed $name]} {
            error "the committed sizes have driver $name, which the run does not size"
        }
    }
    set rows {}
    dict for {name sized} $recomputed {
        if {![dict exists $committed $name]} {
            error "the committed sizes have no driver $name"
        }
        set drawn [dict get $committed $name pairs]
        if {[llength $drawn] != [llength [dict get $sized pairs]]} {
            error "$name has [llength $drawn] committed stages and [llength [dict get $sized pairs]] recomputed"
        }
        set stage [expr {[dict exists $sized first] ? [dict get $sized first] - 1 : 0}]
        foreach real [dict get $sized real] want [dict get $sized pairs] have $drawn rule [dict get $sized rounding] {
            incr stage
            lappend rows [dict create driver $name stage $stage real $real committed $have recomputed $want rule $rule \
                verdict [sizing::verdict $real $rule $have $want]]
        }
    }
    return $rows
}

# Judge one committed count: same, edge or differs
proc sizing::verdict {real rule have want} {
    variable edge_band
    lassign [sizing::edge $real $rule] edge low high
    if {$have == $want} {
        return same
    } elseif {abs($real - $edge) <= $edge_band && $have in [list $low $high]} {
        return edge
    }
    return differs
}

# Judge each committed finger count of the skewed drivers
# Gives rows like sizing::compare's, with the kind of finger in each.
proc sizing::compare_skewed {committed recomputed} {
    foreach name [dict keys $committed] {
        if {![dict exists $recomputed $name]} {
            error "the committed sizes have skewed driver $name, which the run does not size"
        }
    }
    set rows {}
    dict for {name sized} $recomputed {
        if {![dict exists $committed $name]} {
            error "the committed sizes have no skewed driver $name"
        }
        foreach kind {nfet pfet} {
            set drawn [dict get $committed $name $kind]
            if {[llength $drawn] != [llength [dict get $sized $kind]]} {
                error "$name has [llength $drawn] committed stages and [llength [dict get $sized $kind]] recomputed"
            }
            set stage 0
            foreach real [dict get $sized real_$kind] want [dict get $sized $kind] have $drawn rule [dict get $sized rounding] {
                incr stage
                lappend rows [dict create driver $name stage $stage kind $kind real $real committed $have recomputed $want \
                    rule $rule verdict [sizing::verdict $real $rule $have $want]]
            }
        }
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set search [expr {[lindex $argv 0] eq "--search"}]
    if {$search} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh study/sizing.tcl \[--search\] RUN_FOLDER SIZES_FILE \[SOURCE\]"
        exit 2
    }
    if {[catch {sizing::write {*}[lrange [concat $argv {{}}] 0 2] $search} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
