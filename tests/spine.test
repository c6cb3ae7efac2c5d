# Spine bench tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches spine.tcl]

# Compare numbers to an absolute 1e-6 of their unit
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-6} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Give the breakpoints of a signal that starts at a level and toggles
# Each toggle is {middle full}: a straight ramp of full ns centred on middle ns.
proc toggles {vdd start list} {
    set level [expr {$start ? $vdd : 0.0}]
    set points [list 0.0 $level]
    foreach toggle $list {
        lassign $toggle middle full
        set next [expr {$level > 0 ? 0.0 : $vdd}]
        lappend points [expr {($middle - $full / 2.0) * 1e-9}] $level [expr {($middle + $full / 2.0) * 1e-9}] $next
        set level $next
    }
    lappend points 8e-9 $level
    return $points
}

# Give the breakpoints of a current that flows at a level between two times, in ns
proc pulses {list} {
    set points [list 0.0 0.0]
    foreach pulse $list {
        lassign $pulse from to level
        lappend points [expr {$from * 1e-9}] 0.0 [expr {($from + 0.005) * 1e-9}] $level \
            [expr {$to * 1e-9}] $level [expr {($to + 0.005) * 1e-9}] 0.0
    }
    lappend points 8e-9 0.0
    return $points
}

# Sample breakpoints on a 5 ps grid, where every breakpoint lies
proc sample {points time} {
    foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
        if {$t2 eq ""} {
            break
        }
        if {$time >= $t1 - 1e-18 && $time <= $t2 + 1e-18} {
            if {$t2 == $t1} {
                return $v2
            }
            return [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
        }
    }
    return [lindex $points end]
}

# Write a wrdata file of named columns
proc write_wave {path columns} {
    set channel [open $path w]
    puts $channel "time [join [dict keys $columns]]"
    for {set step 0} {$step <= 1600} {incr step} {
        set time [expr {$step * 5e-12}]
        set row [list [format %.9e $time]]
        dict for {name points} $columns {
            lappend row [format %.9e [sample $points $time]]
        }
        puts $channel [join $row]
    }
    close $channel
}

set vdd 1.8
set probes {row0 xcolumn.row0_out row63 xcolumn.row63_out gates {xcolumn.g1 xcolumn.g2}}

# Lay out one drive of a driver
# The driver's input crosses half rail at 0.275 and 4.275 ns. An inverting
# driver sends the spine the other way, so its rows follow its input.
# Arrivals are given by the spine's edge: row0 and row63 in ps for the edge
# in each half of the window, and the far gates' full ramps in ns.
proc drive_columns {first_input inverting arrivals gate_ramps {charges {1e-3 0.4e-3}}} {
    global vdd
    set input_start [expr {$first_input eq "fall"}]
    set spine_first [expr {$inverting ? ($first_input eq "rise" ? "fall" : "rise") : $first_input}]
    set rows_start [expr {$spine_first eq "rise"}]
    lassign $arrivals first second
    lassign $first row0_a row63_a
    lassign $second row0_b row63_b
    set columns [dict create]
    dict set columns v(in) [toggles $vdd [expr {!$input_start}] {{0.225 0.05} {4.225 0.05}}]
    dict set columns v(a) [toggles $vdd $input_start {{0.275 0.05} {4.275 0.05}}]
    dict set columns v(xcolumn.row0_out) [toggles $vdd $rows_start \
        [list [list [expr {0.275 + $row0_a / 1000.0}] 0.05] [list [expr {4.275 + $row0_b / 1000.0}] 0.05]]]
    dict set columns v(xcolumn.row63_out) [toggles $vdd $rows_start \
        [list [list [expr {0.275 + $row63_a / 1000.0}] 0.05] [list [expr {4.275 + $row63_b / 1000.0}] 0.05]]]
    foreach name {g1 g2} ramps $gate_ramps {
        lassign $ramps full_a full_b
        dict set columns v(xcolumn.$name) [toggles $vdd [expr {!$rows_start}] \
            [list [list 0.43 $full_a] [list 4.43 $full_b]]]
    }
    lassign $charges first_current second_current
    dict set columns i(vdrv) [pulses [list [list 0.3 1.3 [expr {-$first_current}]] [list 4.3 5.3 [expr {-$second_current}]]]]
    dict set columns i(vramp) [pulses {{0.25 0.3 -0.16e-3} {4.25 4.3 0.16e-3}}]
    return $columns
}

proc session_folder {name upstream ramp} {
    set folder [makeDirectory $name]
    write_wave [file join $folder upstream.txt] $upstream
    write_wave [file join $folder ramp.txt] $ramp
    return $folder
}

puts "spine: measuring laid-out waveforms"

# Measure one drive
# Non-inverting from the upstream stage, the input falls first, so the
# spine falls in the first half: fall row0 200, row63 210, rise row0 300,
# row63 330 ps. The gates ramp over 100 and 150 ps on the fall (slews 60
# and 90 ps) and 200 and 150 ps on the rise (120 and 90 ps).
test edges-non-inverting {a non-inverting driver's figures follow the spine's edges} -body {
    set columns [drive_columns fall 0 {{200 210} {300 330}} {{0.10 0.20} {0.15 0.15}}]
    set path [makeFile "" edges_wave.txt]
    write_wave $path $columns
    set edges [spine::edges [measure::read $path [dict keys $columns]] $vdd $probes 1]
    list [dict get $edges inverting] \
        {*}[lmap key {row0_ps row63_ps skew_ps slew_far_ps tree63_ps} {dict get $edges fall $key}] \
        {*}[lmap key {row0_ps row63_ps skew_ps slew_far_ps tree63_ps} {dict get $edges rise $key}]
} -match near -result {0 200 210 10 90 260 300 330 30 120 380}

# Inverting from the ramp, the input rises first and the spine falls, so
# the first half's arrivals belong to the spine's falling edge.
test edges-inverting {an inverting driver's first edge is the spine's fall} -body {
    set columns [drive_columns rise 1 {{400 450} {250 260}} {{0.10 0.20} {0.15 0.15}}]
    set path [makeFile "" edges_wave.txt]
    write_wave $path $columns
    set edges [spine::edges [measure::read $path [dict keys $columns]] $vdd $probes]
    list [dict get $edges inverting] [dict get $edges fall input] [format %.3f [dict get $edges fall row63_ps]] \
        [dict get $edges rise input] [format %.3f [dict get $edges rise row63_ps]] [dict exists $edges rise tree63_ps]
} -result {1 rise 450.000 fall 260.000 0}

test edges-unsettled {a row that has not settled by the middle of the window fails} -body {
    set columns [drive_columns fall 0 {{200 210} {300 330}} {{0.10 0.20} {0.15 0.15}}]
    dict set columns v(xcolumn.row63_out) [toggles $vdd 0 {{4.2 0.4} {4.5 0.05}}]
    set path [makeFile "" edges_wave.txt]
    write_wave $path $columns
    spine::edges [measure::read $path [dict keys $columns]] $vdd $probes
} -returnCodes error -result {row63_out at the middle sits at 0.900 V, not settled at either rail of 1.8 V}

test edges-stuck-input {an input that never switches fails} -body {
    set columns [drive_columns fall 0 {{200 210} {300 330}} {{0.10 0.20} {0.15 0.15}}]
    dict set columns v(a) [list 0.0 1.8 8e-9 1.8]
    set path [makeFile "" edges_wave.txt]
    write_wave $path $columns
    spine::edges [measure::read $path [dict keys $columns]] $vdd $probes
} -returnCodes error -result {the polarity at the middle differs from that at the start}

test level-edges {levels just inside and just outside the settled band} -body {
    list [spine::level 0.179 1.8 x] [spine::level 1.621 1.8 x] \
        [catch {spine::level 0.181 1.8 x}] [catch {spine::level 1.619 1.8 x}]
} -result {0 1 1 1}

# Charge and input capacitance
# 1 mA for 1 ns is 1 pC, and 0.4 mA for 1 ns is 0.4 pC. The ramp source
# sinks 0.16 mA for 0.05 ns on the rise, 8 fC or 4.444 fF at 1.8 V, and
# gives the same back on the fall.
test charge-per-edge {the first half's charge belongs to the spine's first edge} -body {
    set columns [drive_columns fall 0 {{200 210} {300 330}} {{0.10 0.20} {0.15 0.15}}]
    set path [makeFile "" charge_wave.txt]
    write_wave $path $columns
    set wave [measure::read $path [dict keys $columns]]
    set charge [spine::charge $wave [spine::edges $wave $vdd $probes]]
    list [dict get $charge fall] [dict get $charge rise]
} -match near -result {1.0 0.4}

test charge-order {with the spine rising first the halves swap} -body {
    set columns [drive_columns rise 0 {{300 330} {200 210}} {{0.20 0.10} {0.15 0.15}}]
    set path [makeFile "" charge_wave.txt]
    write_wave $path $columns
    set wave [measure::read $path [dict keys $columns]]
    set charge [spine::charge $wave [spine::edges $wave $vdd $probes]]
    list [dict get $charge rise] [dict get $charge fall]
} -match near -result {1.0 0.4}

# -1 + 0.4 pC is -0.6 pC over the cycle, and 1 - 0.02 pC is 0.98 pC
test charge-negative {a supply that takes charge back over the cycle fails} -body {
    set columns [drive_columns fall 0 {{200 210} {300 330}} {{0.10 0.20} {0.15 0.15}} {-1e-3 0.4e-3}]
    set path [makeFile "" charge_wave.txt]
    write_wave $path $columns
    set wave [measure::read $path [dict keys $columns]]
    spine::charge $wave [spine::edges $wave $vdd $probes]
} -returnCodes error -result {the driver's supply delivered -0.6 pC over the cycle, not a positive charge}

test charge-coupled-back {a few fC back on one edge pass when the cycle is positive} -body {
    set columns [drive_columns fall 0 {{200 210} {300 330}} {{0.10 0.20} {0.15 0.15}} {1e-3 -0.02e-3}]
    set path [makeFile "" charge_wave.txt]
    write_wave $path $columns
    set wave [measure::read $path [dict keys $columns]]
    set charge [spine::charge $wave [spine::edges $wave $vdd $probes]]
    list [dict get $charge fall] [dict get $charge rise]
} -match near -result {1.0 -0.02}

test cin-edges {the ramp source's charge gives the input capacitance on each edge} -body {
    set columns [drive_columns rise 0 {{300 330} {200 210}} {{0.20 0.10} {0.15 0.15}}]
    set path [makeFile "" cin_wave.txt]
    write_wave $path $columns
    set cin [spine::cin [measure::read $path [dict keys $columns]] $vdd]
    list [dict get $cin rise] [dict get $cin fall]
} -match near -result {4.444444 4.444444}

# Judge a driver against the reference
proc measured {rise fall {skews {10 10}} {slews {100 100}}} {
    set result [dict create inverting 0]
    foreach drive {upstream ramp} {
        foreach edge {rise fall} arrival [list $rise $fall] skew $skews slew $slews {
            dict set result $drive $edge [dict create row0_ps [expr {$arrival - $skew}] row63_ps $arrival \
                skew_ps $skew slew_far_ps $slew]
        }
    }
    return $result
}
set kit [measured 400 300]

# 320/400 = 0.8 on the rise and 285/300 = 0.95 on the fall, then the other way
test judge-fall-worse {the ratio is the worse like edge when the fall is worse} -body {
    dict get [spine::judge [measured 320 285] $kit {}] kit_ratio
} -match near -result 0.95

test judge-rise-worse {the ratio is the worse like edge when the rise is worse} -body {
    dict get [spine::judge [measured 380 240] $kit {}] kit_ratio
} -match near -result 0.95

test judge-skew-edges {skew and slew take the worse edge, in either order} -body {
    list [dict get [spine::judge [measured 300 300 {12 30} {90 140}] $kit {}] skew_ps] \
        [dict get [spine::judge [measured 300 300 {30 12} {140 90}] $kit {}] skew_ps] \
        [dict get [spine::judge [measured 300 300 {12 30} {90 140}] $kit {}] slew_far_ps] \
        [dict get [spine::judge [measured 300 300 {30 12} {140 90}] $kit {}] slew_far_ps]
} -match near -result {30 30 140 140}

test judge-tile-worse {a tile worse than the joined netlist sets skew and slew} -body {
    set judged [spine::judge [measured 300 300 {2 2} {100 100}] $kit [list [measured 310 310 {22 17} {104 80}]]]
    list [dict get $judged skew_ps] [dict get $judged slew_far_ps] [dict get $judged kit_ratio]
} -match near -result {22 104 1.0}

test judge-joined-worse {a joined netlist worse than the tile sets skew and slew} -body {
    set judged [spine::judge [measured 300 300 {25 2} {120 100}] $kit [list [measured 310 310 {22 17} {104 80}]]]
    list [dict get $judged skew_ps] [dict get $judged slew_far_ps]
} -match near -result {25 120}

test judge-negative-skew {a far row that arrives first gives a negative skew of the larger size} -body {
    dict get [spine::judge [measured 300 300 {-21 2} {100 100}] $kit {}] skew_ps
} -match near -result -21

# |300 - 330| / 315 = 9.524 %, either way round
test judge-duty {the duty figure is an absolute value} -body {
    list [dict get [spine::judge [measured 300 330] $kit {}] duty_pct] \
        [dict get [spine::judge [measured 330 300] $kit {}] duty_pct]
} -match near -result {9.523810 9.523810}

# Polarity and sessions
proc polar {inverting {rise 300} {fall 300}} {
    set result [measured $rise $fall]
    dict set result inverting $inverting
    return $result
}

set references [dict create sky130_fd_sc_hd__clkbuf_16 [polar 0] sky130_fd_sc_hd__clkbuf_16_rc [polar 0]]

test polarity-differs {the chosen driver inverting while the reference does not fails} -body {
    spine::verdicts spine spine_chain3 [dict merge [dict create spine_chain3 [polar 1] spine_tile_chain3 [polar 1]] \
        $references]
} -returnCodes error -result {spine_chain3 inverts but sky130_fd_sc_hd__clkbuf_16 does not}

test polarity-same {a non-inverting chosen driver gives the judged figures, both ratios among them} -body {
    dict keys [spine::verdicts spine spine_chain4 [dict merge [dict create spine_chain4 [polar 0] \
        spine_tile_chain4 [polar 0]] $references]]
} -result {kit_ratio kit_ratio_rc skew_ps slew_far_ps duty_pct}

test spine-without-tile {the spine bench without the chosen driver's tile fails} -body {
    spine::verdicts spine spine_chain4 [dict merge [dict create spine_chain4 [polar 0]] $references]
} -returnCodes error -result {the spine bench has no tile of spine_chain4}

# 300/400 and 225/300 are 0.75 on like edges, where unlike ones would give
# 300/300 = 1.0 and 225/400 = 0.5625.
test rivals-inverting {an inverting rival is judged on like edges and reported as inverting} -body {
    set figures [spine::verdicts rivals spine_chain4 [dict create spine_chain3 [polar 1 300 225] \
        sky130_fd_sc_hd__clkbuf_16 [polar 0 400 300] sky130_fd_sc_hd__clkbuf_16_rc [polar 0 400 300]]]
    list [dict get [spine::session_figures chain3 [dict merge [polar 1] {cin_fF {rise 8 fall 8}}]] chain3_inverting] \
        [dict get $figures chain3_kit_ratio]
} -match glob -result {1 0.75*}

test sessions-spine {the spine bench runs the chosen driver, clkbuf_16 on both netlists and the tile} -body {
    lmap session [spine::sessions spine spine_chain4 {spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large}] {
        list [spine::name $session] [dict get $session kind]
    }
} -result {{spine_chain4 driver} {sky130_fd_sc_hd__clkbuf_16 kit} {sky130_fd_sc_hd__clkbuf_16_rc kit} {spine_tile_chain4 tile}}

test sessions-rivals {the rivals bench runs every driver, both kit cells on both netlists and every tile} -body {
    lmap session [spine::sessions rivals spine_chain4 {spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large}] {
        spine::name $session
    }
} -result {spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__buf_16_rc sky130_fd_sc_hd__clkbuf_16 sky130_fd_sc_hd__clkbuf_16_rc spine_tile_inv1 spine_tile_chain2 spine_tile_chain3 spine_tile_chain4}

test sessions-kit-netlists {each kit cell runs once on each netlist} -body {
    lmap session [lrange [spine::sessions spine spine_chain4 {spine_chain4}] 1 2] {
        list [dict get $session cell] [dict get $session netlist]
    }
} -result {{sky130_fd_sc_hd__clkbuf_16 signoff} {sky130_fd_sc_hd__clkbuf_16 rc}}

test sessions-unknown-top {a chosen driver that is not drawn fails} -body {
    spine::sessions spine spine_chain5 {spine_inv1 spine_chain4}
} -returnCodes error -result {the chosen driver spine_chain5 is not one of spine_inv1, spine_chain4}

test sessions-unknown-bench {a bench other than spine and rivals fails} -body {
    spine::sessions gating spine_chain4 {spine_chain4}
} -returnCodes error -result {bench 'gating' is neither spine nor rivals}

# The deck
test deck-upstream {the upstream stage is four instances, both drives in one 8 ns session} -body {
    set text [spine::deck {cell spine_chain4 kind driver} tt header.spice cells.spice $probes]
    list [regexp -all -line {^Xup[1-4] in up up_vdd 0 spine_inv_unit$} $text] [regexp {m=} $text] \
        [regexp -all -line {^tran 1p 8.0n 0 0.1n$} $text] [regexp -line {^alter rup = 1e12$} $text] \
        [regexp -line {^Xcolumn spine col_vdd 0 spine_column64$} $text] \
        [regexp -line {^Xdriver a spine drv_vdd 0 spine_chain4$} $text]
} -result {4 0 2 1 1 1}

test deck-kit {clkbuf_16 takes its own port order on the same column} -body {
    set text [spine::deck {cell sky130_fd_sc_hd__clkbuf_16 kind kit} tt header.spice cells.spice $probes]
    regexp -line {^Xdriver a 0 0 drv_vdd drv_vdd spine sky130_fd_sc_hd__clkbuf_16$} $text
} -result 1

test deck-kit-rc {the netlist with resistance is included and instantiated under its own name} -body {
    set text [spine::deck {name sky130_fd_sc_hd__clkbuf_16_rc cell sky130_fd_sc_hd__clkbuf_16 kind kit netlist rc
        include run/kit_rc.spice} tt header.spice cells.spice $probes]
    list [regexp -line {^\.include "run/kit_rc.spice"$} $text] [regexp -line {^\.include "cells.spice"$} $text] \
        [regexp -line {^Xdriver a 0 0 drv_vdd drv_vdd spine sky130_fd_sc_hd__clkbuf_16_rc$} $text]
} -result {1 1 1}

test deck-kit-rc-missing {a session on the netlist with resistance and no file to include fails} -body {
    spine::deck {name sky130_fd_sc_hd__clkbuf_16_rc cell sky130_fd_sc_hd__clkbuf_16 kind kit netlist rc} \
        tt header.spice cells.spice $probes
} -returnCodes error -result {sky130_fd_sc_hd__clkbuf_16_rc has no netlist with resistance to include}

test deck-tile {a tile is one instance on the driver's supply} -body {
    set text [spine::deck {cell spine_tile_chain4 kind tile} tt header.spice cells.spice $probes]
    list [regexp -line {^Xtile a drv_vdd 0 spine_tile_chain4$} $text] [regexp {Xcolumn} $text]
} -result {1 0}

# A failed measure
test report-tile-fails {a tile that cannot be measured fails the spine bench} -setup {
    set good [drive_columns fall 0 {{200 210} {300 330}} {{0.10 0.20} {0.15 0.15}}]
    set ramp [drive_columns rise 0 {{300 330} {200 210}} {{0.20 0.10} {0.15 0.15}}]
    set driver [session_folder report_driver $good $ramp]
    set reference [session_folder report_kit $good $ramp]
    set tile [makeDirectory report_tile]
    write_wave [file join $tile upstream.txt] $good
} -body {
    spine::report spine spine_chain4 [list \
        [dict create cell spine_chain4 kind driver run $driver probes $probes] \
        [dict create cell sky130_fd_sc_hd__clkbuf_16 kind kit run $reference probes $probes] \
        [dict create name sky130_fd_sc_hd__clkbuf_16_rc cell sky130_fd_sc_hd__clkbuf_16 kind kit run $reference \
            probes $probes] \
        [dict create cell spine_tile_chain4 kind tile run $tile probes $probes]] $vdd
} -cleanup {
    foreach name {report_driver report_kit report_tile} {
        removeDirectory $name
    }
} -returnCodes error -match glob -result {spine_tile_chain4: no waveform file at *ramp.txt}

test report-rival-noted {a rival without a tile that cannot be measured is noted and the others reported} -setup {
    set good [drive_columns fall 0 {{200 210} {300 330}} {{0.10 0.20} {0.15 0.15}}]
    set ramp [drive_columns rise 0 {{300 330} {200 210}} {{0.20 0.10} {0.15 0.15}}]
    set reference [session_folder report_kit $good $ramp]
    set rival [session_folder report_rival $good $ramp]
    set broken [makeDirectory report_broken]
} -body {
    set lines [spine::report rivals spine_chain4 [list \
        [dict create cell spine_inv_large kind driver run $broken probes $probes] \
        [dict create cell spine_chain2 kind driver run $rival probes $probes] \
        [dict create cell sky130_fd_sc_hd__clkbuf_16 kind kit run $reference probes $probes] \
        [dict create name sky130_fd_sc_hd__clkbuf_16_rc cell sky130_fd_sc_hd__clkbuf_16 kind kit run $reference \
            probes $probes]] $vdd]
    list [llength [lsearch -all -glob $lines {note: spine_inv_large not measured: *}]] \
        [lsearch -inline -glob $lines {chain2_kit_ratio = *}] [lsearch -inline -glob $lines {chain2_kit_ratio_rc = *}] \
        [llength [lsearch -all -glob $lines inv_large_*]]
} -cleanup {
    foreach name {report_kit report_rival report_broken} {
        removeDirectory $name
    }
} -result {1 {chain2_kit_ratio = 1.0000} {chain2_kit_ratio_rc = 1.0000} 0}

# The rivals bench with every tile
# Each session folder holds both drives of one laid-out driver. The tile
# reaches row 63 10 ps later than its driver on each edge: 220/210 and
# 340/330. chain2 against clkbuf_16 with resistance is 330/420 on the rise
# and 210/350 on the fall.
proc rivals_sessions {{skip ""}} {
    global probes
    set sessions {}
    foreach {name cell kind arrivals} {
        spine_chain2 spine_chain2 driver {{200 210} {300 330}}
        spine_chain4 spine_chain4 driver {{200 210} {300 330}}
        sky130_fd_sc_hd__clkbuf_16 sky130_fd_sc_hd__clkbuf_16 kit {{300 300} {400 400}}
        sky130_fd_sc_hd__clkbuf_16_rc sky130_fd_sc_hd__clkbuf_16 kit {{300 350} {400 420}}
        spine_tile_chain2 spine_tile_chain2 tile {{200 220} {300 340}}
        spine_tile_chain4 spine_tile_chain4 tile {{200 220} {300 340}}
    } {
        if {$name eq $skip} {
            set folder [makeDirectory rivals_$name]
            write_wave [file join $folder upstream.txt] \
                [drive_columns fall 0 $arrivals {{0.10 0.20} {0.15 0.15}}]
        } else {
            set reversed [list [lindex $arrivals 1] [lindex $arrivals 0]]
            set folder [session_folder rivals_$name [drive_columns fall 0 $arrivals {{0.10 0.20} {0.15 0.15}}] \
                [drive_columns rise 0 $reversed {{0.20 0.10} {0.15 0.15}}]]
        }
        lappend sessions [dict create name $name cell $cell kind $kind run $folder probes $probes]
    }
    return $sessions
}

proc rivals_cleanup {} {
    foreach name {spine_chain2 spine_chain4 sky130_fd_sc_hd__clkbuf_16 sky130_fd_sc_hd__clkbuf_16_rc
            spine_tile_chain2 spine_tile_chain4} {
        removeDirectory rivals_$name
    }
}

test rivals-tile-ratio {every tile, the chosen driver's included, gets its ratio on each edge} -body {
    set lines [spine::report rivals spine_chain4 [rivals_sessions] $vdd]
    list [lsearch -all -inline -regexp $lines {^tile_(\w+_)?ratio}] [lsearch -all -inline -glob $lines chain4_kit_ratio*] \
        [lsearch -inline -glob $lines {chain2_kit_ratio_rc = *}]
} -cleanup {
    rivals_cleanup
} -result [list [list "tile_chain2_rise_ratio = 1.0303" "tile_ratio = 1.0303" \
    "tile_chain2_fall_ratio = 1.0476" "tile_ratio = 1.0476" \
    "tile_chain4_rise_ratio = 1.0303" "tile_ratio = 1.0303" \
    "tile_chain4_fall_ratio = 1.0476" "tile_ratio = 1.0476"] {} {chain2_kit_ratio_rc = 0.7857}]

test rivals-tile-log-missing {a tile whose log is missing fails the rivals bench} -body {
    spine::report rivals spine_chain4 [rivals_sessions spine_tile_chain2] $vdd
} -cleanup {
    rivals_cleanup
} -returnCodes error -match glob -result {spine_tile_chain2: no waveform file at *ramp.txt}

test rivals-driver-log-missing {a tile's driver whose log is missing fails the rivals bench} -body {
    spine::report rivals spine_chain4 [rivals_sessions spine_chain4] $vdd
} -cleanup {
    rivals_cleanup
} -returnCodes error -match glob -result {spine_chain4: no waveform file at *ramp.txt}

test rivals-reference-rc-missing {the rivals bench without clkbuf_16 on the netlist with resistance fails} -body {
    spine::report rivals spine_chain4 [rivals_sessions sky130_fd_sc_hd__clkbuf_16_rc] $vdd
} -cleanup {
    rivals_cleanup
} -returnCodes error -result {the reference sky130_fd_sc_hd__clkbuf_16_rc was not measured}

# Tile ratios on their own
test tile-ratio-edges {each edge's ratio is the tile's arrival over its driver's, in either order} -body {
    set ratios [spine::tile_ratios [dict create spine_chain3 [polar 1 300 200] spine_tile_chain3 [polar 1 330 190]]]
    set swapped [spine::tile_ratios [dict create spine_chain3 [polar 1 200 300] spine_tile_chain3 [polar 1 190 330]]]
    list [dict get $ratios spine_tile_chain3 rise] [dict get $ratios spine_tile_chain3 fall] \
        [dict get $swapped spine_tile_chain3 rise] [dict get $swapped spine_tile_chain3 fall]
} -match near -result {1.1 0.95 0.95 1.1}

test tile-ratio-polarity {a tile that moves the spine unlike its driver fails} -body {
    spine::tile_ratios [dict create spine_chain3 [polar 1] spine_tile_chain3 [polar 0]]
} -returnCodes error -result {spine_tile_chain3 does not invert but spine_chain3 does}

test tile-ratio-no-driver {a tile whose driver was not measured fails} -body {
    spine::tile_ratios [dict create spine_chain2 [polar 0] spine_tile_chain3 [polar 1]]
} -returnCodes error -result {spine_tile_chain3 has no measured driver spine_chain3 to compare with}

# 350/300 = 1.1667 on the fall against 420/400 = 1.05 on the rise, and the other way
test judge-rc-worse-edge {a kit cell on the netlist with resistance is judged against clkbuf_16's own, the worse edge} -body {
    set rise_worse [spine::verdicts rivals spine_chain4 [dict create sky130_fd_sc_hd__clkbuf_16 [polar 0 400 300] \
        sky130_fd_sc_hd__clkbuf_16_rc [polar 0 400 300] sky130_fd_sc_hd__buf_16_rc [polar 0 480 330]]]
    set fall_worse [spine::verdicts rivals spine_chain4 [dict create sky130_fd_sc_hd__clkbuf_16 [polar 0 400 300] \
        sky130_fd_sc_hd__clkbuf_16_rc [polar 0 400 300] sky130_fd_sc_hd__buf_16_rc [polar 0 420 350]]]
    list [dict keys $rise_worse] [dict get $rise_worse buf_16_kit_ratio_rc] [dict get $fall_worse buf_16_kit_ratio_rc]
} -match glob -result {buf_16_kit_ratio_rc 1.2 1.1666*}

cleanupTests
