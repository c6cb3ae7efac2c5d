# Fanout bench

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches fanout.tcl]
set cells [file join $here cases fanout_cells.spice]
puts "fanout tests: decks, points and figures, without ngspice"

set unit {cell spine_inv_unit pin A sides {} load spine_inv_unit}
set nand2_B {cell spine_nand2_unit pin B sides {A vdd} load spine_inv_unit}

# Give the deck's lines that begin with a prefix
proc lines_of {text prefix} {
    return [lsearch -all -inline [split $text \n] $prefix*]
}

# Make one fanout's printed values, in seconds and coulombs
# The pin and each load copy take the given capacitance on both edges, and
# the output's delays are rise and fall ps.
proc values {h vdd pin_fF copy_fF rise_ps fall_ps {slew_ps 80.0}} {
    set pin [expr {$pin_fF * 1e-15 * $vdd}]
    set load [expr {$h * $copy_fF * 1e-15 * $vdd}]
    return [dict create rise_$h [expr {$rise_ps * 1e-12}] fall_$h [expr {$fall_ps * 1e-12}] \
        slew_up_$h [expr {$slew_ps * 1e-12}] slew_down_$h [expr {$slew_ps * 1e-12}] \
        q_pin_up_$h $pin q_pin_down_$h [expr {-$pin}] \
        q_load_up_$h [expr {-$load}] q_load_down_$h $load \
        v_pin_up_$h $vdd v_pin_down_$h 0 v_out_up_$h 0 v_out_down_$h $vdd]
}

# Make a case's values on the line d = tau (g h + p), rise 10 % above fall
proc case_values {tau g p {vdd 1.8} {pin_fF 3.2}} {
    set all {}
    foreach h $fanout::fanouts {
        set delay [expr {$tau * ($g * $h + $p)}]
        set all [dict merge $all [values $h $vdd $pin_fF $pin_fF \
            [expr {$delay * 1.05}] [expr {$delay * 0.95}]]]
    }
    return $all
}

# Make every case's points
proc all_points {{changes {}}} {
    set lines {unit {27 1 0.7} slice {23 1 0.5} nand2_A {27 1.2 1.5} nand2_B {27 1.5 1.0}
        nor2_A {27 1.5 1.9} nor2_B {27 1.8 1.1}}
    set points {}
    foreach {case line} [dict merge $lines $changes] {
        dict set points $case [fanout::points $case [case_values {*}$line] 1.8]
    }
    return $points
}

test fanout-deck-instances {each fanout holds 3 h + 1 instances and no m=} -body {
    set text [fanout::deck test $unit {1 2 8} 1.8 header.spice $cells]
    list [llength [lines_of $text X]] [llength [lines_of $text Xload_8_]] \
        [llength [lines_of $text Xs1_8]] [regexp -nocase {\sm\s*=} $text]
} -result {36 8 8 0}

test fanout-deck-sides {a NAND2 driven on B holds A at vdd in every copy} -body {
    set text [fanout::deck test $nand2_B {2} 1.8 header.spice $cells]
    set gates [lmap line [lines_of $text X] {
        if {[string match Xload* $line]} continue
        lrange $line 1 2
    }]
    lsort -unique [lmap pair $gates {lindex $pair 0}]
} -result vdd

test fanout-deck-chain {the two stages and the driven pin are joined in order} -body {
    set text [fanout::deck test $unit {2} 1.8 header.spice $cells]
    list [lines_of $text Xs1_2] [lines_of $text Xs2_2] [lines_of $text Vpin] \
        [lines_of $text Xdut] [lines_of $text Vload]
} -result {{{Xs1_2 in s1_2 vdd 0 spine_inv_unit} {Xs1_2_1 s1_2 s1_2_1_y vdd 0 spine_inv_unit}}\
    {{Xs2_2 s1_2 s2_2 vdd 0 spine_inv_unit} {Xs2_2_1 s2_2 s2_2_1_y vdd 0 spine_inv_unit}}\
    {{Vpin_2 s2_2 pin_2 0}} {{Xdut_2 pin_2 out_2 vdd 0 spine_inv_unit}} {{Vload_2 out_2 load_2 0}}}

test fanout-deck-control {the deck runs one thread and measures every named value} -body {
    set text [fanout::deck test $unit {1 4} 1.8 header.spice $cells]
    set measured [lmap line [lines_of $text "meas tran"] {lindex $line 2}]
    list [llength [lines_of $text "set num_threads=1"]] [expr {[lsort $measured] eq [lsort [fanout::names {1 4}]]}]
} -result {1 1}

test fanout-deck-thresholds {delays are at half the supply and slews at 20 % and 80 %} -body {
    set text [fanout::deck test $unit {1} 1.6 header.spice $cells]
    list [regexp {fall_1 trig v\(pin_1\) val=0.8 rise=1 targ v\(out_1\) val=0.8 fall=1} $text] \
        [regexp {slew_up_1 trig v\(pin_1\) val=0.32\d* rise=1 targ v\(pin_1\) val=1.28\d* rise=1} $text]
} -result {1 1}

test fanout-deck-missing-pin {a side input that the cell lacks is refused} -body {
    fanout::deck test {cell spine_inv_unit pin A sides {B vdd} load spine_inv_unit} {1} 1.8 header.spice $cells
} -returnCodes error -result {spine_inv_unit has no port B}

test fanout-deck-load-ports {a load cell with other ports is refused} -body {
    fanout::deck test {cell spine_inv_unit pin A sides {} load spine_wide_unit} {1} 1.8 header.spice $cells
} -returnCodes error -result {spine_wide_unit has ports A Y Z VDD VSS, not A Y VDD VSS}

test fanout-deck-no-cell {a cell missing from the netlist is refused} -body {
    fanout::deck test {cell spine_inv_slice pin A sides {} load spine_inv_slice} {1} 1.8 header.spice $cells
} -returnCodes error -match glob -result {*holds no subcircuit spine_inv_slice}

test fanout-groups {the slice runs in four sessions and the others in one} -body {
    list [fanout::groups slice] [fanout::groups unit]
} -result {{{1 2 3} 4 6 8} {{1 2 3 4 6 8}}}

test fanout-points {charge and delays turn into h, capacitance and ps} -body {
    set point [lindex [fanout::points unit [values 1 1.8 3.2 6.4 50 40] 1.8] 0]
    set fanout::fanouts {1 2 3 4 6 8}
    lmap name {h pin_fF load_fF rise_ps fall_ps delay_ps pin_rise_ps} {format %.4f [dict get $point $name]}
} -setup {
    set fanout::fanouts {1}
} -result {2.0000 3.2000 6.4000 50.0000 40.0000 45.0000 80.0000}

test fanout-points-unsettled {an output short of its rail at a window's end fails} -body {
    set fanout::fanouts {1}
    set all [values 1 1.8 3.2 3.2 50 40]
    dict set all v_out_up_1 0.037
    fanout::points unit $all 1.8
} -cleanup {
    set fanout::fanouts {1 2 3 4 6 8}
} -returnCodes error -match glob -result {unit h = 1: out is at 0.0370 V at a window's end*}

test fanout-points-settled {an output just inside 2 % of its rail passes} -body {
    set fanout::fanouts {1}
    set all [values 1 1.8 3.2 3.2 50 40]
    dict set all v_out_up_1 0.035
    llength [fanout::points unit $all 1.8]
} -cleanup {
    set fanout::fanouts {1 2 3 4 6 8}
} -result 1

test fanout-points-missing {a value that the session did not print fails} -body {
    set fanout::fanouts {1}
    set all [values 1 1.8 3.2 3.2 50 40]
    dict unset all slew_down_1
    fanout::points unit $all 1.8
} -cleanup {
    set fanout::fanouts {1 2 3 4 6 8}
} -returnCodes error -result {unit: no value for slew_down_1}

test fanout-points-garbled {a garbled value fails} -body {
    set fanout::fanouts {1}
    set all [values 1 1.8 3.2 3.2 50 40]
    dict set all rise_1 nan
    fanout::points unit $all 1.8
} -cleanup {
    set fanout::fanouts {1 2 3 4 6 8}
} -returnCodes error -result {unit rise_1 is 'nan', which is not a finite number}

test fanout-points-sign {a load charge of the wrong sign gives no capacitance} -body {
    set fanout::fanouts {1}
    set all [values 1 1.8 3.2 3.2 50 40]
    dict set all q_load_up_1 [expr {-[dict get $all q_load_up_1]}]
    dict set all q_load_down_1 [expr {-[dict get $all q_load_down_1]}]
    fanout::points unit $all 1.8
} -cleanup {
    set fanout::fanouts {1 2 3 4 6 8}
} -returnCodes error -match glob -result {unit h = 1: charge over swing gave no capacitance*}

test fanout-points-negative-delay {a negative delay fails} -body {
    set fanout::fanouts {1}
    fanout::points unit [values 1 1.8 3.2 3.2 -5 40] 1.8
} -cleanup {
    set fanout::fanouts {1 2 3 4 6 8}
} -returnCodes error -result {unit h = 1: rise is -5 ps, not above zero}

test fanout-figures-inverters {tau and p_inv come back from points on their lines} -body {
    set figures [dict get [fanout::figures [all_points]] figures]
    lmap name {unit_tau_ps unit_p_inv slice_tau_ps slice_p_inv c_unit_fF fit_residual_pct} {
        format %.4f [dict get $figures $name]
    }
} -result {27.0000 0.7000 23.0000 0.5000 0.4000 0.0000}

test fanout-figures-gates {g and p of each pin and their means come back} -body {
    set figures [dict get [fanout::figures [all_points]] figures]
    lmap name {g_nand2_A g_nand2_B g_nand2 p_nand2 g_nor2_A g_nor2_B g_nor2 p_nor2} {
        format %.4f [dict get $figures $name]
    }
} -result {1.2000 1.5000 1.3500 1.2500 1.5000 1.8000 1.6500 1.5000}

test fanout-figures-fo4 {the rising and falling FO4 delays are kept apart} -body {
    set figures [dict get [fanout::figures [all_points]] figures]
    lmap name {unit_fo4_rise_ps unit_fo4_fall_ps} {format %.3f [dict get $figures $name]}
} -result {133.245 120.555}

# Make every case's points at fanouts 1, 2 and 4, the slice from given delays
proc three_points {rises falls} {
    set fanout::fanouts {1 2 4}
    set points [all_points]
    set all {}
    foreach h {1 2 4} rise $rises fall $falls {
        set all [dict merge $all [values $h 1.8 20.0 20.0 $rise $fall]]
    }
    dict set points slice [fanout::points slice $all 1.8]
    return $points
}

# By hand, about h = 7/3: rising 100, 130, 200 ps give a slope of
# 156.667 / 4.6667 = 33.5714 ps and an intercept of 143.333 - 78.333 = 65.0 ps,
# falling 80, 110, 160 ps give 123.333 / 4.6667 = 26.4286 ps and 55.0 ps.
test fanout-figures-edges {the slice's rising and falling lines match a hand fit of three points} -body {
    set figures [dict get [fanout::figures [three_points {100 130 200} {80 110 160}]] figures]
    lmap name {slice_tau_rise_ps slice_intercept_rise_ps slice_tau_fall_ps slice_intercept_fall_ps} {
        format %.4f [dict get $figures $name]
    }
} -cleanup {
    set fanout::fanouts {1 2 3 4 6 8}
} -result {33.5714 65.0000 26.4286 55.0000}

test fanout-figures-edges-swapped {swapping the slice's edges swaps its lines} -body {
    set figures [dict get [fanout::figures [three_points {80 110 160} {100 130 200}]] figures]
    lmap name {slice_tau_rise_ps slice_tau_fall_ps} {format %.4f [dict get $figures $name]}
} -cleanup {
    set fanout::fanouts {1 2 3 4 6 8}
} -result {26.4286 33.5714}

test fanout-figures-edge-flat {a slice edge whose delay falls with h fails} -body {
    fanout::figures [three_points {100 130 200} {160 150 140}]
} -cleanup {
    set fanout::fanouts {1 2 3 4 6 8}
} -returnCodes error -match glob -result {the slice's fall delay does not rise with h*}

# Bend one point of one case off its line, so that case's fit is the worst
proc bent {case factor} {
    set points [all_points]
    set list [dict get $points $case]
    set point [lindex $list 2]
    foreach name {rise_ps fall_ps delay_ps} {
        dict set point $name [expr {[dict get $point $name] * $factor}]
    }
    dict set points $case [lreplace $list 2 2 $point]
    return $points
}

test fanout-worst-first {the largest residual is found in the first case} -body {
    set points [bent unit 1.08]
    set list [dict get [bent nor2_B 1.04] nor2_B]
    dict set points nor2_B $list
    set figures [dict get [fanout::figures $points] figures]
    expr {[dict get $figures fit_residual_pct] == [dict get $figures unit_fit_residual_pct]
        && [dict get $figures unit_fit_residual_pct] > [dict get $figures nor2_B_fit_residual_pct]}
} -result 1

test fanout-worst-last {the largest residual is found in the last case} -body {
    set points [bent unit 1.04]
    set list [dict get [bent nor2_B 1.08] nor2_B]
    dict set points nor2_B $list
    set figures [dict get [fanout::figures $points] figures]
    expr {[dict get $figures fit_residual_pct] == [dict get $figures nor2_B_fit_residual_pct]
        && [dict get $figures nor2_fit_residual_pct] == [dict get $figures nor2_B_fit_residual_pct]
        && [dict get $figures nor2_B_fit_residual_pct] > [dict get $figures unit_fit_residual_pct]}
} -result 1

test fanout-worst-pin-order {a gate's residual is its worse pin, A or B} -body {
    set first [dict get [fanout::figures [bent nand2_A 1.06]] figures]
    set second [dict get [fanout::figures [bent nand2_B 1.06]] figures]
    list [expr {[dict get $first nand2_fit_residual_pct] == [dict get $first nand2_A_fit_residual_pct]}] \
        [expr {[dict get $second nand2_fit_residual_pct] == [dict get $second nand2_B_fit_residual_pct]}] \
        [expr {[dict get $first nand2_fit_residual_pct] > 0}]
} -result {1 1 1}

test fanout-figures-missing-case {a case without points fails} -body {
    set points [all_points]
    dict unset points nor2_A
    fanout::figures $points
} -returnCodes error -result {no points for case nor2_A}

test fanout-figures-flat {an inverter whose delay does not rise with h fails} -body {
    fanout::figures [all_points {unit {-5 1 -20}}]
} -returnCodes error -match glob -result {the unit inverter's delay does not rise with h*}

test fanout-table {the points table has a header and a row per point} -setup {
    set folder [makeDirectory fanout_table]
} -body {
    fanout::table [file join $folder points.tsv] [all_points]
    set lines [split [string trim [bench::slurp [file join $folder points.tsv]]] \n]
    list [llength $lines] [lindex $lines 0] [llength [split [lindex $lines 1] \t]]
} -cleanup {
    removeDirectory fanout_table
} -result [list 37 [join {case copies h pin_fF load_fF rise_ps fall_ps delay_ps pin_rise_ps pin_fall_ps} \t] 10]

# Write a points table and change one of its lines
proc table_with {folder change} {
    set path [file join $folder points.tsv]
    fanout::table $path [all_points]
    set lines [split [string trim [bench::slurp $path]] \n]
    set lines [{*}$change $lines]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test fanout-read-table {a written table reads back to the same points} -setup {
    set folder [makeDirectory fanout_read]
} -body {
    set points [fanout::read_table [table_with $folder {apply {lines {set lines}}}]]
    set first [lindex [dict get $points nor2_B] end]
    list [dict keys $points] [llength [dict get $points unit]] [dict get $first copies] \
        [format %.3f [dict get $first h]]
} -cleanup {
    removeDirectory fanout_read
} -result {{unit slice nand2_A nand2_B nor2_A nor2_B} 6 8 8.000}

test fanout-read-missing {a missing table is refused} -body {
    fanout::read_table [file join [temporaryDirectory] no_such_points.tsv]
} -returnCodes error -match glob -result {no fanout points at *}

test fanout-read-column {a table without the pin's falling transition is refused} -setup {
    set folder [makeDirectory fanout_read]
} -body {
    fanout::read_table [table_with $folder {apply {lines {
        lmap line $lines {join [lrange [split $line \t] 0 end-1] \t}
    }}}]
} -cleanup {
    removeDirectory fanout_read
} -returnCodes error -match glob -result {* has no column pin_fall_ps}

test fanout-read-short {a short row is refused} -setup {
    set folder [makeDirectory fanout_read]
} -body {
    fanout::read_table [table_with $folder {apply {lines {
        lreplace $lines 3 3 [join [lrange [split [lindex $lines 3] \t] 0 end-1] \t]
    }}}]
} -cleanup {
    removeDirectory fanout_read
} -returnCodes error -match glob -result {* line 4 has 9 fields, not 10}

test fanout-read-garbled {nan in place of h is refused} -setup {
    set folder [makeDirectory fanout_read]
} -body {
    fanout::read_table [table_with $folder {apply {lines {
        set fields [split [lindex $lines 2] \t]
        lreplace $lines 2 2 [join [lreplace $fields 2 2 nan] \t]
    }}}]
} -cleanup {
    removeDirectory fanout_read
} -returnCodes error -match glob -result {* line 3 h is 'nan', which is not a finite number}

test fanout-read-text {a word in place of a delay is refused} -setup {
    set folder [makeDirectory fanout_read]
} -body {
    fanout::read_table [table_with $folder {apply {lines {
        set fields [split [lindex $lines 2] \t]
        lreplace $lines 2 2 [join [lreplace $fields 5 5 slow] \t]
    }}}]
} -cleanup {
    removeDirectory fanout_read
} -returnCodes error -match glob -result {* line 3 rise_ps is 'slow', which is not a finite number}

test fanout-read-repeat {a case and copy count given twice are refused} -setup {
    set folder [makeDirectory fanout_read]
} -body {
    fanout::read_table [table_with $folder {apply {lines {
        linsert $lines 2 [lindex $lines 1]
    }}}]
} -cleanup {
    removeDirectory fanout_read
} -returnCodes error -match glob -result {* line 3 repeats case unit with 1 copies}

test fanout-read-empty {a table with a header only is refused} -setup {
    set folder [makeDirectory fanout_read]
} -body {
    fanout::read_table [table_with $folder {apply {lines {lrange $lines 0 0}}}]
} -cleanup {
    removeDirectory fanout_read
} -returnCodes error -match glob -result {* holds no points}

cleanupTests
