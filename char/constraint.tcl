# Setup and hold search

namespace eval constraint {
    # brackets in ps, the first point's half width being wide
    variable resolution 0.3
    variable half 10
    variable wide 200

    # counts
    variable widenings 5
    variable most 80

    # trial timing in ps, the window running from CLK's crossing
    variable window 1000
    variable lead 50

    # share of the swing between the slew thresholds
    variable slew_share 0.6
}

# Give the search settings with any overrides
proc constraint::settings {overrides} {
    set found {}
    foreach name {resolution half wide widenings most window lead} {
        dict set found $name [set constraint::$name]
    }
    dict for {name value} $overrides {
        if {![dict exists $found $name]} {
            error "unknown search setting '$name'"
        }
        if {![bench::number $value] || $value < 0} {
            error "search setting $name '$value' is not a number of at least 0"
        }
        dict set found $name $value
    }
    return $found
}

# Give the outcome levels of one GATE edge
# GCLK starts low with CLK low, so a level of 0 means it must stand still.
proc constraint::levels {edge} {
    switch -- $edge {
        rise {return {old 0 new 1}}
        fall {return {old 1 new 0}}
        default {error "GATE edge '$edge' is neither rise nor fall"}
    }
}

# Judge one output level as signoff's arcs check does
# GCLK must end less than 30 % of the swing from its rail, and where it
# should stand still at 0 it must stay below half the swing.
proc constraint::holds {level final peak vdd} {
    if {$level} {
        return [expr {$final > 0.7 * $vdd}]
    }
    return [expr {$final < 0.3 * $vdd && $peak < 0.5 * $vdd}]
}

# Name the outcome of one trial
proc constraint::verdict {edge final peak vdd} {
    set levels [constraint::levels $edge]
    if {[constraint::holds [dict get $levels new] $final $peak $vdd]} {
        return new
    }
    if {[constraint::holds [dict get $levels old] $final $peak $vdd]} {
        return old
    }
    return neither
}

# Give the grid in search order, each point with the points that seed it
# A point is seeded from its left and upper neighbours and the corner
# between them as a parallelogram, since the slews of CLK and GATE shift
# the boundary nearly independently. A point in the first row or column has
# one neighbour, and the first none (-1).
proc constraint::order {rows columns} {
    set points {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set left [expr {$j > 0 ? $i * $columns + $j - 1 : -1}]
            set above [expr {$i > 0 ? ($i - 1) * $columns + $j : -1}]
            set corner [expr {$i > 0 && $j > 0 ? ($i - 1) * $columns + $j - 1 : -1}]
            lappend points [list $i $j $left $above $corner]
        }
    }
    return $points
}

# Give a full ramp in ps from a 20 % to 80 % slew in ns
proc constraint::ramp {slew} {
    variable slew_share
    return [expr {$slew / $slew_share * 1000.0}]
}

# Give the circuit lines of a search deck
# The operating point at time 0 has CLK low, so the open latch starts
# settled at GATE's old level.
proc constraint::circuit {title header netlist cell ports pins edge load} {
    set levels [constraint::levels $edge]
    set old [expr {[dict get $levels new] ? 0 : "{vdd}"}]
    set new [expr {[dict get $levels new] ? "{vdd}" : 0}]
    set clock [deck::node [dict get $pins clock]]
    set enable [deck::node [dict get $pins enable]]
    return [list "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".param tclk = 1000" \
        ".param tgate = 1000" \
        ".param rclk = 10" \
        ".param rgate = 10" \
        "Vdd vdd 0 {vdd}" \
        "V$clock $clock 0 pwl(0 0 {(tclk - rclk / 2) * 1e-12} 0 {(tclk + rclk / 2) * 1e-12} {vdd})" \
        "V$enable $enable 0 pwl(0 $old {(tgate - rgate / 2) * 1e-12} $old {(tgate + rgate / 2) * 1e-12} $new)" \
        "Xdut [join [lmap port $ports {deck::node $port}]] $cell" \
        "Cload [deck::node [dict get $pins output]] 0 ${load}p" \
        ".options klu noinit"]
}

# Give the control lines of one trial at the gap in the vector gap
# The trial leaves final, peak and verdict (1 new, 2 old, 0 neither) in the
# const plot, and prints its line. A vector made while a transient's plot is
# current belongs to that plot, so the figures pass through shell variables
# and the plot is destroyed before any state is set. Nutmeg reads > and <
# as redirections, so every comparison is written with gt, lt, ge and le.
proc constraint::trial {edge vdd step pins settings} {
    dict with settings {}
    set output v([deck::node [dict get $pins output]])
    set levels [constraint::levels $edge]
    set high [format %.6g [expr {0.7 * $vdd}]]
    set low [format %.6g [expr {0.3 * $vdd}]]
    set middle [format %.6g [expr {0.5 * $vdd}]]
    set lines [list \
        "let clock_at = $lead + ramp_clk / 2" \
        "if ramp_gate / 2 - gap gt ramp_clk / 2" \
        "  let clock_at = $lead + ramp_gate / 2 - gap" \
        "end" \
        "let gate_at = clock_at + gap" \
        "if gap + ramp_gate / 2 ge $window" \
        "  echo \"error: the [dict get $pins enable] edge at \$&gap ps ends past the $window ps window\"" \
        "  quit" \
        "end" \
        "let stop_at = (clock_at + $window) * 1e-12" \
        "alterparam tclk = \$&clock_at" \
        "alterparam tgate = \$&gate_at" \
        "alterparam rclk = \$&ramp_clk" \
        "alterparam rgate = \$&ramp_gate" \
        "reset" \
        "tran 1p \$&stop_at 0 ${step}n" \
        "let last = length(time) - 1" \
        "let final_now = ${output}\[last\]" \
        "let peak_now = vecmax($output)" \
        "set final_text = \"\$&final_now\"" \
        "set peak_text = \"\$&peak_now\"" \
        "destroy all" \
        "let final = \$final_text" \
        "let peak = \$peak_text" \
        "let trials = trials + 1"]

    # judge the new level first, then the old
    foreach name {new old} {
        lappend lines "let ${name}_held = 0"
        if {[dict get $levels $name]} {
            lappend lines "if final gt $high" "  let ${name}_held = 1" "end"
        } else {
            lappend lines "if final lt $low" "  if peak lt $middle" "    let ${name}_held = 1" "  end" "end"
        }
    }
    lappend lines \
        "let verdict = 0" \
        "set word = neither" \
        "if new_held eq 1" \
        "  let verdict = 1" \
        "  set word = new" \
        "else" \
        "  if old_held eq 1" \
        "    let verdict = 2" \
        "    set word = old" \
        "  end" \
        "end" \
        "echo \"trial $edge \$&row \$&column \$&gap \$&final \$&peak \$word\""
    return $lines
}

# Give the control lines that measure GATE's charge with CLK held low
# The standing current over the whole run is taken out, as signoff's arcs
# check does.
proc constraint::charge {edge vdd step pins settings ramps} {
    dict with settings {}
    set source i(v[deck::node [dict get $pins enable]])
    set lines [list "let charge_ramps = vector([expr {[llength $ramps] + 1}])"]
    set k 0
    foreach ramp $ramps {
        lappend lines "let charge_ramps\[$k\] = [format %.6g $ramp]"
        incr k
    }
    lappend lines \
        "let slot = 0" \
        "while slot lt [llength $ramps]" \
        "  let ramp_gate = charge_ramps\[slot\]" \
        "  let gate_at = $lead + ramp_gate / 2" \
        "  let stop_at = (gate_at + ramp_gate / 2 + $window) * 1e-12" \
        "  alterparam tclk = 1e9" \
        "  alterparam tgate = \$&gate_at" \
        "  alterparam rgate = \$&ramp_gate" \
        "  reset" \
        "  tran 1p \$&stop_at 0 ${step}n" \
        "  let last = length(time) - 1" \
        "  let delivered = integ($source)" \
        "  let charge_now = abs(delivered\[last\] - ${source}\[last\] * time\[last\]) / [format %.6g $vdd]" \
        "  set charge_text = \"\$&charge_now\"" \
        "  destroy all" \
        "  echo \"charge $edge \$&slot \$charge_text\"" \
        "  let slot = slot + 1" \
        "end"
    return $lines
}

# Write the deck that searches one GATE edge over the slew grid
# related gives CLK's slews (rows) and constrained GATE's (columns), in ns.
# Each point holds its new boundary between new_low and new_high and its old
# one between old_low and old_high. A trial that stores the new value
# raises new_low, one that keeps the old value lowers old_high, and one
# that does neither closes both from the inside. The outer ends start
# untried. Once a trial shows that the boundary lies towards an untried
# end, that end is tried next, and an end that fails moves out by the
# bracket's first width, doubled each time.
proc constraint::deck {folder cell corner ports pins edge vdd related constrained load step header netlist {overrides {}}} {
    set settings [constraint::settings [dict remove $overrides first]]
    dict with settings {}
    set clock [dict get $pins clock]
    set enable [dict get $pins enable]
    set title "$cell $enable $edge against $clock at $corner"
    set lines [constraint::circuit $title $header $netlist $cell $ports $pins $edge $load]
    lappend lines ".control" \
        "set num_threads=1" \
        "save v([deck::node [dict get $pins output]]) i(v[deck::node [dict get $pins enable]])" \
        "let trials = 0"

    # GATE charge
    lappend lines {*}[constraint::charge $edge $vdd $step $pins $settings [lmap slew $constrained {constraint::ramp $slew}]]

    # points
    # Nutmeg takes a vector of one element for a scalar and refuses to index
    # it, so every array is given one element more than it needs.
    set order [constraint::order [llength $related] [llength $constrained]]
    set count [llength $order]
    foreach name {rows columns lefts aboves corners ramps_clk ramps_gate slews_clk slews_gate new_ends old_ends} {
        lappend lines "let $name = vector([expr {$count + 1}])"
    }
    set p 0
    foreach point $order {
        lassign $point i j left above corner
        set clk_slew [lindex $related $i]
        set gate_slew [lindex $constrained $j]
        lappend lines "let rows\[$p\] = $i" "let columns\[$p\] = $j" \
            "let lefts\[$p\] = $left" "let aboves\[$p\] = $above" "let corners\[$p\] = $corner" \
            "let ramps_clk\[$p\] = [format %.6g [constraint::ramp $clk_slew]]" \
            "let ramps_gate\[$p\] = [format %.6g [constraint::ramp $gate_slew]]" \
            "let slews_clk\[$p\] = $clk_slew" "let slews_gate\[$p\] = $gate_slew"
        incr p
    }

    # seed each point's bracket
    if {[dict exists $overrides first]} {
        lassign [dict get $overrides first] first_low first_high
    } else {
        set first_low -$wide
        set first_high $wide
    }
    lappend lines \
        "let point = 0" \
        "while point lt $count" \
        "let row = rows\[point\]" \
        "let column = columns\[point\]" \
        "let ramp_clk = ramps_clk\[point\]" \
        "let ramp_gate = ramps_gate\[point\]" \
        "let slew_clk = slews_clk\[point\]" \
        "let slew_gate = slews_gate\[point\]" \
        "let left = lefts\[point\]" \
        "let above = aboves\[point\]" \
        "let corner = corners\[point\]" \
        "let new_low = $first_low" \
        "let old_high = $first_high" \
        "if left ge 0" \
        "  let new_low = new_ends\[left\] - $half" \
        "  let old_high = old_ends\[left\] + $half" \
        "  if above ge 0" \
        "    let new_low = new_low + new_ends\[above\] - new_ends\[corner\]" \
        "    let old_high = old_high + old_ends\[above\] - old_ends\[corner\]" \
        "  end" \
        "else" \
        "  if above ge 0" \
        "    let new_low = new_ends\[above\] - $half" \
        "    let old_high = old_ends\[above\] + $half" \
        "  end" \
        "end" \
        "if new_low gt old_high" \
        "  let swapped = new_low" \
        "  let new_low = old_high" \
        "  let old_high = swapped" \
        "end" \
        "let new_low = floor(new_low * 1000 + 0.5) / 1000" \
        "let old_high = floor(old_high * 1000 + 0.5) / 1000" \
        "let new_high = old_high" \
        "let old_low = new_low" \
        "let span = old_high - new_low" \
        "let new_tried = 0" \
        "let old_tried = 0" \
        "let new_capped = 0" \
        "let old_floored = 0" \
        "let low_widened = 0" \
        "let high_widened = 0" \
        "let point_trials = 0" \
        "echo \"point $edge \$&row \$&column \$&new_low \$&old_high\"" \
        "while 1"

    # pick the gap, an untried end that the trials point to first
    lappend lines \
        "let check = 0" \
        "let low_due = new_capped * (1 - new_tried)" \
        "let high_due = old_floored * (1 - old_tried)" \
        "if low_due eq 1" \
        "  let gap = new_low" \
        "  let check = 1" \
        "else" \
        "  if high_due eq 1" \
        "    let gap = old_high" \
        "    let check = 2" \
        "  else" \
        "    if new_high - new_low gt $resolution" \
        "      let gap = (new_low + new_high) / 2" \
        "    else" \
        "      if old_high - old_low gt $resolution" \
        "        let gap = (old_low + old_high) / 2" \
        "      else" \
        "        if new_tried eq 0" \
        "          let gap = new_low" \
        "          let check = 1" \
        "        else" \
        "          if old_tried eq 0" \
        "            let gap = old_high" \
        "            let check = 2" \
        "          else" \
        "            break" \
        "          end" \
        "        end" \
        "      end" \
        "    end" \
        "  end" \
        "end" \
        "let gap = floor(gap * 1000 + 0.5) / 1000" \
        "if point_trials ge $most" \
        "  echo \"error: $enable $edge at $clock slew \$&slew_clk ns and $enable slew \$&slew_gate ns has no boundary within $resolution ps after $most trials\"" \
        "  quit" \
        "end" \
        "let point_trials = point_trials + 1"
    lappend lines {*}[constraint::trial $edge $vdd $step $pins $settings]

    # close the brackets
    # Gaps sit on a 0.001 ps grid, and each comparison allows half a step
    # for the rounding of the ends.
    lappend lines \
        "if verdict eq 1" \
        "  if gap ge new_low - 0.0005" \
        "    let new_low = gap" \
        "    let new_tried = 1" \
        "  end" \
        "  if gap gt old_low + 0.0005" \
        "    let old_low = gap" \
        "    let old_floored = 1" \
        "  end" \
        "end" \
        "if verdict eq 2" \
        "  if gap le old_high + 0.0005" \
        "    let old_high = gap" \
        "    let old_tried = 1" \
        "  end" \
        "  if gap lt new_high - 0.0005" \
        "    let new_high = gap" \
        "    let new_capped = 1" \
        "  end" \
        "end" \
        "if verdict eq 0" \
        "  if gap lt new_high - 0.0005" \
        "    let new_high = gap" \
        "    let new_capped = 1" \
        "  end" \
        "  if gap gt old_low + 0.0005" \
        "    let old_low = gap" \
        "    let old_floored = 1" \
        "  end" \
        "end"

    # move out an end that failed
    foreach {check wanted side counter bound other sign what towards} {
        1 1 low low_widened new_low old_low - "stores the new value" down
        2 2 high high_widened old_high new_high + "keeps the old value" up
    } {
        lappend lines \
            "if check eq $check" \
            "  if verdict ne $wanted" \
            "    if $counter ge $widenings" \
            "      echo \"error: $enable $edge at $clock slew \$&slew_clk ns and $enable slew \$&slew_gate ns $what nowhere $towards to \$&gap ps after $widenings [expr {$widenings == 1 ? "widening" : "widenings"}]\"" \
            "      quit" \
            "    end" \
            "    let $bound = floor((gap $sign span * 2 ^ $counter) * 1000 + 0.5) / 1000" \
            "    let $counter = $counter + 1" \
            "    if verdict ne 0" \
            "      let $other = $bound" \
            "    end" \
            "    echo \"widen $edge \$&row \$&column $side \$&$bound\"" \
            "  end" \
            "end"
    }
    lappend lines \
        "end" \
        "let new_ends\[point\] = new_low" \
        "let old_ends\[point\] = old_high" \
        "echo \"result $edge \$&row \$&column \$&new_low \$&old_high\"" \
        "let point = point + 1" \
        "end" \
        "echo \"done $edge \$&trials\""
    deck::write $folder $lines
}

# Read the lines of a search log that belong to one edge
proc constraint::lines {log edge} {
    if {![file isfile $log]} {
        error "no search log at $log"
    }
    set found {}
    set number 0
    foreach line [split [bench::slurp $log] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {charge point trial widen result done}} {
            continue
        }
        if {[lindex $words 1] ne $edge} {
            error "$log:$number: '$line' does not belong to the $edge search"
        }
        set width [dict get {charge 4 point 6 trial 8 widen 6 result 6 done 3} $kind]
        if {[llength $words] != $width} {
            error "$log:$number: cannot read '$line'"
        }
        lappend found $number $words
    }
    return $found
}

# Read the trials of a search log by point, checking each verdict
proc constraint::trials {log edge vdd} {
    set points {}
    foreach {number words} [constraint::lines $log $edge] {
        if {[lindex $words 0] ne "trial"} {
            continue
        }
        lassign $words - - i j gap final peak verdict
        foreach name {i j} {
            if {![regexp {^[0-9]+$} [set $name]]} {
                error "$log:$number: the point index '[set $name]' is not a whole number"
            }
        }
        set where "$log:$number"
        set gap [measure::number $gap "the gap on $where"]
        set judged [constraint::verdict $edge [measure::number $final "the final level on $where"] \
            [measure::number $peak "the peak on $where"] $vdd]
        if {$verdict ne $judged} {
            error "$where: the search says $verdict where an output ending at $final V with a peak of $peak V is $judged"
        }
        dict lappend points "$i $j" [list $gap $verdict]
    }
    return $points
}

# Find one point's boundaries from its trials, in ps
# The new boundary is the latest gap that stores the new value and the old
# one the earliest that keeps the old value. Each must have a trial of the
# other kind within the resolution beyond it, and none on its wrong side.
proc constraint::boundaries {trials resolution where} {
    set new {}
    set old {}
    set not_new {}
    set not_old {}
    foreach trial $trials {
        lassign $trial gap verdict
        if {$verdict eq "new"} {
            lappend new $gap
        } else {
            lappend not_new $gap
        }
        if {$verdict eq "old"} {
            lappend old $gap
        } else {
            lappend not_old $gap
        }
    }
    if {![llength $new]} {
        error "$where: no trial stored the new value"
    }
    if {![llength $old]} {
        error "$where: no trial kept the old value"
    }
    set latest [tcl::mathfunc::max {*}$new]
    set earliest [tcl::mathfunc::min {*}$old]
    set limit [expr {$resolution + 1e-6}]
    if {![llength $not_new]} {
        error "$where: every trial stored the new value, so no trial lies past its boundary"
    }
    if {![llength $not_old]} {
        error "$where: every trial kept the old value, so no trial lies past its boundary"
    }
    set first_not_new [tcl::mathfunc::min {*}$not_new]
    set last_not_old [tcl::mathfunc::max {*}$not_old]
    if {$first_not_new <= $latest} {
        error "$where: the new value is stored at $latest ps but not at $first_not_new ps, so the outcome is not monotonic"
    }
    if {$last_not_old >= $earliest} {
        error "$where: the old value is kept at $earliest ps but not at $last_not_old ps, so the outcome is not monotonic"
    }
    if {$first_not_new - $latest > $limit} {
        error "$where: the new boundary lies between $latest and $first_not_new ps, wider than $resolution ps"
    }
    if {$earliest - $last_not_old > $limit} {
        error "$where: the old boundary lies between $last_not_old and $earliest ps, wider than $resolution ps"
    }
    return [list $latest $earliest]
}

# Read one search log into setup and hold tables in ns and GATE's capacitance in pF
# Rows follow CLK's slews and columns GATE's. The setup is minus the new
# boundary and the hold the old one.
proc constraint::read {log edge vdd rows columns charges {resolution ""}} {
    if {$resolution eq ""} {
        set resolution $constraint::resolution
    }
    set lines [constraint::lines $log $edge]
    set trials [constraint::trials $log $edge $vdd]
    set results {}
    set capacitances {}
    set total ""
    foreach {number words} $lines {
        set where "$log:$number"
        switch -- [lindex $words 0] {
            charge {
                lappend capacitances [measure::number [lindex $words 3] "the charge over swing on $where"]
            }
            result {
                lassign $words - - i j new old
                if {[dict exists $results "$i $j"]} {
                    error "$where: point $i $j has a second result"
                }
                dict set results "$i $j" [list [measure::number $new "the new boundary on $where"] \
                    [measure::number $old "the old boundary on $where"] $number]
            }
            done {
                set total [lindex $words 2]
            }
        }
    }
    if {$total eq ""} {
        error "$log ends before the $edge search is done"
    }
    if {[llength $capacitances] != $charges} {
        error "$log holds [llength $capacitances] charge figures of the $edge search, not $charges"
    }
    foreach value $capacitances {
        if {$value <= 0} {
            error "$log gives a charge over swing of $value F in the $edge search, which is not above zero"
        }
    }
    set count [llength [concat {*}[dict values $trials]]]
    if {![regexp {^[0-9]+$} $total] || $total != $count} {
        error "$log counts '$total' trials in the $edge search but prints $count"
    }
    foreach point [dict keys $trials] {
        lassign $point i j
        if {$i >= $rows || $j >= $columns} {
            error "$log holds trials of the $edge search at point $point, outside the $rows by $columns grid"
        }
    }

    set setup {}
    set hold {}
    for {set i 0} {$i < $rows} {incr i} {
        set setup_row {}
        set hold_row {}
        for {set j 0} {$j < $columns} {incr j} {
            if {![dict exists $results "$i $j"]} {
                error "$log has no result for the $edge search at point $i $j"
            }
            lassign [dict get $results "$i $j"] new old number
            set point_trials [expr {[dict exists $trials "$i $j"] ? [dict get $trials "$i $j"] : {}}]
            lassign [constraint::boundaries $point_trials $resolution "$log, $edge search at point $i $j"] latest earliest
            if {abs($latest - $new) > 1e-6 || abs($earliest - $old) > 1e-6} {
                error "$log:$number: the result $new and $old ps does not follow from the trials, which give $latest and $earliest ps"
            }
            lappend setup_row [expr {-$latest / 1000.0}]
            lappend hold_row [expr {$earliest / 1000.0}]
        }
        lappend setup $setup_row
        lappend hold $hold_row
    }
    if {[dict size $results] != $rows * $columns} {
        error "$log has results for [dict size $results] points of the $edge search, the grid has [expr {$rows * $columns}]"
    }
    set mean [expr {[tcl::mathop::+ {*}$capacitances] / [llength $capacitances] * 1e12}]
    return [dict create setup $setup hold $hold capacitance $mean trials $count]
}
