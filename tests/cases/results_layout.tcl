# Spine and rivals run folders laid out at test time

namespace eval layout {
    # session figures of every short name, the same at each corner
    # inverting, upstream row 63 rise and fall, tree63 rise and fall, ramp
    # row 63 rise and fall, skew, far-end slew, C_in rise and fall, charge
    # per cycle (empty for a tile)
    variable sessions {
        clkbuf_16   {0  400  320  440  350  390  310  -5  300  8.2  8.1  1.0}
        clkbuf_16_rc {0 480  380  520  410  470  370  -5  310  8.2  8.1  1.0}
        chain4      {0  134  136  170  160  128  132  -2  100  8.0  7.9  1.6}
        tile_chain4 {0  140  142  176  166  134  138  20   98  8.0  7.9  {}}
        inv1        {1 1200  900 1230  930 1190  890  40 1500  8.0  7.9  0.9}
        chain2      {0  480  320  510  352  470  310  -4  240  8.0  7.9  1.1}
        chain3      {1  300  330  340  360  296  326  -3  120  8.0  7.9  1.4}
        inv_large   {1  230  200  300  310  224  196  -4  230 65.0 64.0  1.0}
        buf_16      {0  360  250  400  290  350  245  -6  390 14.3 14.2  1.1}
        buf_16_rc   {0  420  300  460  340  410  295  -6  400 14.3 14.2  1.1}
        tile_inv1   {1 1210  910 1240  940 1200  900  45 1490  8.0  7.9  {}}
        tile_chain2 {0  490  330  520  362  480  320  12  235  8.0  7.9  {}}
        tile_chain3 {1  310  340  350  370  306  336  15  118  8.0  7.9  {}}
        skew4       {0  180  140  215  175  170  136  -3   95  7.9  7.8  1.7}
        tile_skew4  {0  186  146  221  181  176  142  18   93  7.9  7.8  {}}
    }
    variable keys {inverting up_rise up_fall tree_rise tree_fall ramp_rise ramp_fall skew slew cin_rise cin_fall charge}

    # drivers with a tile, the other cells of the rivals bench, and the reference
    variable drawn {inv1 chain2 chain3 chain4 skew4}
    variable others {inv_large buf_16 buf_16_rc}
    variable kit {clkbuf_16 clkbuf_16_rc}

    # column and fanout figures
    variable basics {
        column {load_fF 547.5 cin_kit_fF 7.5}
        fanout {slice_tau_ps 10 slice_p_inv 0.5 c_unit_fF 2.5
            slice_tau_rise_ps 12 slice_intercept_rise_ps 6 slice_tau_fall_ps 10 slice_intercept_fall_ps 5}
    }
}

# Give the cells of each bench and the drivers that it judges, with their tiles
# The spine bench holds the chosen driver, its tile and clkbuf_16, and the
# rivals bench every cell but judges every driver except the chosen one.
proc layout::benches {top} {
    variable drawn
    variable others
    variable kit
    set tiles [lmap short $drawn {string cat tile_ $short}]
    set benches [dict create spine [list $top tile_$top {*}$kit] \
        rivals [concat $drawn $others $kit $tiles]]
    set judged [dict create spine [list $top [list tile_$top]] rivals {}]
    foreach short $drawn {
        if {$short ne $top} {
            dict set judged rivals $short [list tile_$short]
        }
    }
    dict set judged rivals inv_large {}
    dict set judged rivals buf_16 {}
    return [list $benches $judged]
}

# Give one session's printed lines
proc layout::session_lines {short values} {
    variable keys
    set lines {}
    foreach key $keys value $values {
        set $key $value
    }
    lappend lines "${short}_inverting = $inverting"
    foreach drive {upstream ramp} {
        foreach edge {rise fall} {
            if {$drive eq "upstream"} {
                set row63 [set up_$edge]
            } else {
                set row63 [set ramp_$edge]
            }
            lappend lines "${short}_${drive}_${edge}_row0_ps = [expr {$row63 - $skew}]" \
                "${short}_${drive}_${edge}_row63_ps = $row63"
            if {$drive eq "upstream"} {
                lappend lines "${short}_${drive}_${edge}_tree63_ps = [set tree_$edge]"
            }
            lappend lines "${short}_${drive}_${edge}_skew_ps = $skew" "${short}_${drive}_${edge}_slew_far_ps = $slew"
        }
    }
    lappend lines "${short}_cin_rise_fF = $cin_rise" "${short}_cin_fall_fF = $cin_fall"
    if {$charge ne ""} {
        lappend lines [format "%s_charge_rise_pC = %.4f" $short [expr {0.8 * $charge}]] \
            [format "%s_charge_fall_pC = %.4f" $short [expr {0.2 * $charge}]] "${short}_charge_pC = $charge"
    }
    return $lines
}

# Give the judged lines of one driver, worked here apart from results.tcl
# A drawn driver is judged against clkbuf_16 on both netlists, and a kit
# cell's own netlist with resistance against clkbuf_16's.
proc layout::judged_lines {prefix own kit tiles kit_rc own_rc} {
    set ratio [expr {max([lindex $own 1] / double([lindex $kit 1]), [lindex $own 2] / double([lindex $kit 2]))}]
    set ratio_rc [expr {max([lindex $own_rc 1] / double([lindex $kit_rc 1]),
        [lindex $own_rc 2] / double([lindex $kit_rc 2]))}]
    set skew [lindex $own 7]
    set slew [lindex $own 8]
    foreach tile $tiles {
        if {abs([lindex $tile 7]) > abs($skew)} {
            set skew [lindex $tile 7]
        }
        set slew [expr {max($slew, [lindex $tile 8])}]
    }
    set rise [lindex $own 1]
    set fall [lindex $own 2]
    set duty [expr {abs($rise - $fall) / (0.5 * ($rise + $fall)) * 100.0}]
    return [list [format "%skit_ratio = %.4f" $prefix $ratio] [format "%skit_ratio_rc = %.4f" $prefix $ratio_rc] \
        "${prefix}skew_ps = $skew" "${prefix}slew_far_ps = $slew" [format "%sduty_pct = %.3f" $prefix $duty]]
}

# Lay out a run folder at every corner
# changes: corner, short name, key and new value, applied before the judged
# figures are worked. edits: bench, corner, printed name and new text, applied
# to the printed lines afterwards, an empty text dropping the line.
# basics: bench, name and value of column and fanout figures to replace.
# top: the short name of the chosen driver, which the spine bench runs.
proc layout::run {name {changes {}} {edits {}} {basics {}} {top chain4}} {
    variable sessions
    variable keys
    lassign [layout::benches $top] benches judged
    set run [makeDirectory $name]
    set channel [open [file join $run report.json] w]
    puts $channel {{"version": "1.6c", "name": "spine", "verdict": "OPEN", "figures": {}}}
    close $channel

    set figures $layout::basics
    foreach {bench figure value} $basics {
        dict set figures $bench $figure $value
    }
    foreach corner {tt ss ff} {
        set values $sessions
        foreach {where short key value} $changes {
            if {$where eq $corner} {
                set session [dict get $values $short]
                lset session [lsearch -exact $keys $key] $value
                dict set values $short $session
            }
        }
        set logs {}
        dict for {bench lines} $figures {
            dict set logs $bench [lmap {figure value} $lines {set value "$figure = $value"}]
        }
        dict for {bench shorts} $benches {
            set lines [list "session: $bench/$corner done"]
            foreach short $shorts {
                lappend lines {*}[layout::session_lines $short [dict get $values $short]]
            }
            dict for {short tiles} [dict get $judged $bench] {
                set prefix [expr {$bench eq "spine" ? "" : "${short}_"}]
                set own_rc [dict get $values [expr {[dict exists $values ${short}_rc] ? "${short}_rc" : $short}]]
                lappend lines {*}[layout::judged_lines $prefix [dict get $values $short] \
                    [dict get $values clkbuf_16] [lmap tile $tiles {dict get $values $tile}] \
                    [dict get $values clkbuf_16_rc] $own_rc]
            }
            dict set logs $bench $lines
        }
        dict for {bench lines} $logs {
            foreach {where_bench where name text} $edits {
                if {$where_bench ne $bench || $where ne $corner} {
                    continue
                }
                set index [lsearch -glob $lines "$name = *"]
                if {$index < 0} {
                    error "no line $name in the $bench log at $corner"
                }
                if {$text eq ""} {
                    set lines [lreplace $lines $index $index]
                } else {
                    lset lines $index "$name = $text"
                }
            }
            set folder [file join $run spec $bench $corner]
            file mkdir $folder
            set channel [open [file join $folder command.log] w]
            puts $channel [join $lines \n]
            close $channel
        }
    }
    return $run
}
