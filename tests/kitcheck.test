# Kit cells with resistance against the kit's tables

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
set script [file join $project checks kitcheck.tcl]
set limits [file join $project signoff spine.limits.toml]
source $script

set saved_cells $kitcheck::cells
set saved_corners $kitcheck::corners
set saved_libraries $kitcheck::libraries
set saved_points $kitcheck::points

# Run the simulations only where the kit and a build's netlists are there
# A clean clone has no build/ folder, so those tests are skipped there.
set real_extracted [file join $project build extracted]
set real_kit [file join $project build kit]
set clock_buffer sky130_fd_sc_hd__clkbuf_16
testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint built [expr {[file isfile [file join $real_extracted $clock_buffer.spice]]
    && [file isfile [file join $real_kit $clock_buffer.spice]]}]

# Compare numbers to a relative tolerance
proc near {want got tolerance} {
    if {![string is double -strict $got]} {
        return 0
    }
    return [expr {abs($got - $want) <= $tolerance * abs($want)}]
}

# Compare numbers to a relative 1e-9
proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![near $want $got 1e-9]} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

proc case_netlist {name} {
    kitcheck::netlist [file join $::cases $name] $::clock_buffer
}

proc tiny {cell} {
    kitcheck::liberty [file join $::cases kitcheck_tiny.lib] $cell
}

# Give each edge's verdict
proc verdicts {corner table_rise table_fall rc_rise rc_fall} {
    lmap row [kitcheck::compare $corner $table_rise $table_fall $rc_rise $rc_fall] {
        list [dict get $row edge] [dict get $row verdict]
    }
}

# Lay out netlist folders for clkbuf_16 from two netlists
proc netlist_folders {reference rc} {
    set top [makeDirectory kitcheck_netlists]
    foreach {folder path} [list extracted $reference kit $rc] {
        file mkdir [file join $top $folder]
        file copy -force $path [file join $top $folder $::clock_buffer.spice]
    }
    return $top
}

# Check only clkbuf_16 at tt, reading the Liberty file from the cases when one is named
# The case file's tables have three entries, so its middle point is taken.
proc narrow {{library ""}} {
    set kitcheck::cells [dict create $::clock_buffer [dict get $::saved_cells $::clock_buffer]]
    set kitcheck::corners tt
    if {$library ne ""} {
        set kitcheck::liberty_folder $::cases
        set kitcheck::libraries [list tt $library]
        dict set kitcheck::points $::clock_buffer tt {2 2}
    }
}

proc widen {} {
    set kitcheck::cells $::saved_cells
    set kitcheck::corners $::saved_corners
    set kitcheck::libraries $::saved_libraries
    set kitcheck::points $::saved_points
    set kitcheck::liberty_folder ""
}

# Run the check from a scratch folder, so that the session log stays out of build/
proc run_in_scratch {args} {
    set start [pwd]
    cd [makeDirectory kitcheck_scratch]
    try {
        return [kitcheck::run {*}$args]
    } finally {
        cd $start
    }
}

puts "kitcheck tests: bands, devices, netlists, Liberty files, waveforms and the command line from $cases"
foreach {constraint text} {pdk "PDK_ROOT names no sky130A" ngspice "ngspice is not on the PATH"
        built "$real_extracted or $real_kit lacks $clock_buffer.spice"} {
    if {![testConstraint $constraint]} {
        puts "kitcheck tests: [subst $text], so the tests that need it are skipped"
    }
}

# Judge each edge just past each end of its band
# The other edge stays at 1.0, so only the edge under test can fail.
foreach {corner ratio} {tt 0.8999 tt 1.1001 ss 0.7999 ss 1.2001} {
    foreach edge {rise fall} {
        set rc [expr {$edge eq "rise" ? [list [expr {$ratio * 1000.0}] 1000.0] : [list 1000.0 [expr {$ratio * 1000.0}]]}]
        set expected [list [list cell_rise [expr {$edge eq "rise" ? "fail" : "pass"}]] \
            [list cell_fall [expr {$edge eq "fall" ? "fail" : "pass"}]]]
        test band-$corner-$edge-$ratio "a $edge edge at $ratio of the table fails at $corner" -body {
            verdicts $corner 1000.0 1000.0 {*}$rc
        } -result $expected
    }
}

test band-ends {ratios exactly at each end of each band pass} -body {
    concat [verdicts tt 1000.0 1000.0 900.0 1100.0] [verdicts ff 1000.0 1000.0 800.0 1200.0]
} -result {{cell_rise pass} {cell_fall pass} {cell_rise pass} {cell_fall pass}}

test band-outside-tt {ratios that pass at ss and ff fail at tt} -body {
    concat [verdicts ss 1000.0 1000.0 850.0 1150.0] [verdicts tt 1000.0 1000.0 850.0 1150.0]
} -result {{cell_rise pass} {cell_fall pass} {cell_rise fail} {cell_fall fail}}

# Swap the edges with the hand simulation of clkbuf_16 at tt
test swap-hand {the rc figures of the hand simulation pass at tt} -body {
    set rows [kitcheck::compare tt 421.5 359.6 387.1 341.6]
    lmap row $rows {list [dict get $row edge] [format %.4f [dict get $row ratio]] [dict get $row verdict]}
} -result {{cell_rise 0.9184 pass} {cell_fall 0.9499 pass}}

test swap-edges {the same rc figures swapped fail at tt on the rise} -body {
    set rows [kitcheck::compare tt 421.5 359.6 341.6 387.1]
    lmap row $rows {list [dict get $row edge] [format %.4f [dict get $row ratio]] [dict get $row verdict]}
} -result {{cell_rise 0.8104 fail} {cell_fall 1.0765 pass}}

test swap-table {the table's edges swapped fail at tt on the fall} -body {
    set rows [kitcheck::compare tt 359.6 421.5 387.1 341.6]
    lmap row $rows {list [dict get $row edge] [format %.4f [dict get $row ratio]] [dict get $row verdict]}
} -result {{cell_rise 1.0765 pass} {cell_fall 0.8104 fail}}

test compare-row {a row carries the table, the rc figure and the band} -body {
    set row [lindex [kitcheck::compare ss 409.4 400.0 339.8 340.0] 0]
    list [dict get $row table_ps] [dict get $row rc_ps] [dict get $row low] [dict get $row high] \
        [format %.4f [dict get $row ratio]]
} -result {409.4 339.8 0.8 1.2 0.8300}

# Refuse figures that are not there
test compare-bad {a missing, non-finite, zero or negative figure fails in each place} -body {
    lmap inputs {{"" 359.6 387.1 341.6} {421.5 nan 387.1 341.6} {421.5 359.6 inf 341.6}
            {421.5 359.6 387.1 0} {-421.5 359.6 387.1 341.6}} {
        list [catch {kitcheck::compare tt {*}$inputs} message] $message
    }
} -result {{1 {the table's cell_rise is '', which is not a finite number}} {1 {the table's cell_fall is 'nan', which is not a finite number}} {1 {the rc netlist's cell_rise is 'inf', which is not a finite number}} {1 {the rc netlist's cell_fall is 0, which is not above zero}} {1 {the table's cell_rise is -421.5, which is not above zero}}}

test compare-corner {a corner without a band fails} -body {
    kitcheck::compare sf 421.5 359.6 387.1 341.6
} -returnCodes error -result {no band is given for the corner sf}

# Count the devices
test devices-same {the rc case holds the devices of signoff's case in another order} -body {
    kitcheck::same_devices [case_netlist kitcheck_signoff.spice] [case_netlist kitcheck_rc.spice]
} -result 6

test devices-census {devices are counted by model, w and l} -body {
    kitcheck::census [case_netlist kitcheck_rc.spice]
} -result {{sky130_fd_pr__pfet_01v8_hvt 1 0.15} 3 {sky130_fd_pr__nfet_01v8 0.42 0.15} 3}

test devices-missing {an rc netlist that lacks an nfet fails naming it} -body {
    kitcheck::same_devices [case_netlist kitcheck_signoff.spice] [case_netlist kitcheck_rc_missing.spice]
} -returnCodes error -match glob -result {*kitcheck_rc_missing.spice lacks a sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 of *kitcheck_signoff.spice (2 against 3)}

test devices-extra {with the netlists the other way round, the same nfet is an extra one} -body {
    kitcheck::same_devices [case_netlist kitcheck_rc_missing.spice] [case_netlist kitcheck_signoff.spice]
} -returnCodes error -match glob -result {*kitcheck_signoff.spice has an extra sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 that *kitcheck_rc_missing.spice lacks (3 against 2)}

test devices-extra-pfet {an rc netlist with a pfet more fails naming it} -body {
    kitcheck::same_devices [case_netlist kitcheck_signoff.spice] [case_netlist kitcheck_rc_extra.spice]
} -returnCodes error -match glob -result {*kitcheck_rc_extra.spice has an extra sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 that *kitcheck_signoff.spice lacks (4 against 3)}

test devices-size {an nfet of another width fails naming both sizes} -body {
    kitcheck::same_devices [case_netlist kitcheck_signoff.spice] [case_netlist kitcheck_rc_size.spice]
} -returnCodes error -match glob -result {*kitcheck_rc_size.spice has a sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 where *kitcheck_signoff.spice has a sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}

test devices-code {a difference of devices fails with its own error code} -body {
    catch {kitcheck::same_devices [case_netlist kitcheck_signoff.spice] [case_netlist kitcheck_rc_size.spice]} message options
    dict get $options -errorcode
} -result {KITCHECK DEVICES}

# Refuse bad netlists
test netlist-missing {a netlist that does not exist fails} -body {
    case_netlist kitcheck_no_such_netlist.spice
} -returnCodes error -match glob -result {no netlist at *kitcheck_no_such_netlist.spice}

test netlist-empty {an empty netlist fails} -body {
    case_netlist kitcheck_empty.spice
} -returnCodes error -match glob -result {the netlist *kitcheck_empty.spice is empty}

test netlist-garbled {a resistor without a value fails naming its line} -body {
    case_netlist kitcheck_garbled.spice
} -returnCodes error -match glob -result {*kitcheck_garbled.spice:13: cannot read 'R2 X.n0 X.t1 twelve ohms'}

test netlist-unknown {an element that is no device, resistor or capacitor fails} -body {
    case_netlist kitcheck_unknown.spice
} -returnCodes error -match glob -result {*kitcheck_unknown.spice:15: cannot read 'L1 a_110_47.t5 a_110_47.n0 1n'}

test netlist-truncated {a netlist cut off before its .ends fails} -body {
    case_netlist kitcheck_truncated.spice
} -returnCodes error -match glob -result {no .ends for sky130_fd_sc_hd__clkbuf_16 in *kitcheck_truncated.spice}

test netlist-multiplier {a device with m=2 fails} -body {
    case_netlist kitcheck_multiplier.spice
} -returnCodes error -match glob -result {*kitcheck_multiplier.spice:8: device X3 has m=2, which the kit's models ignore}

test netlist-other-cell {a netlist of another cell fails} -body {
    kitcheck::netlist [file join $cases kitcheck_rc.spice] sky130_fd_sc_hd__buf_16
} -returnCodes error -match glob -result {*kitcheck_rc.spice holds sky130_fd_sc_hd__clkbuf_16, not sky130_fd_sc_hd__buf_16}

test netlist-continued {a device continued on a second line is read whole} -body {
    set device [lindex [dict get [case_netlist kitcheck_rc.spice] devices] 2]
    list [dict get $device name] [dict get $device w] [dict get $device l]
} -result {X2 1 0.15}

# Read the Liberty file
test liberty-point {the tiny table gives clkbuf_16's tt figures at entries 2, 2} -body {
    set point [kitcheck::point [tiny $clock_buffer] $clock_buffer X A {2 2}]
    list [dict get $point transition] [dict get $point load] [dict get $point cell_rise] [dict get $point cell_fall]
} -match approx -result {0.1224745 0.4019172 0.4215236 0.3596272}

test liberty-point-corner {entry 1, 3 reads the first row and the last column} -body {
    set point [kitcheck::point [tiny $clock_buffer] $clock_buffer X A {1 3}]
    list [dict get $point transition] [dict get $point load] [dict get $point cell_rise] [dict get $point cell_fall]
} -match approx -result {0.05 1.0 0.7 0.55}

test liberty-point-outside {an entry past the table's end fails} -body {
    kitcheck::point [tiny $clock_buffer] $clock_buffer X A {4 2}
} -returnCodes error -match glob -result {entry '4' of index_1 lies outside the cell_rise table of sky130_fd_sc_hd__clkbuf_16 in *kitcheck_tiny.lib, which has 3}

test liberty-point-indices {rise and fall tables with other loads fail} -body {
    kitcheck::point [tiny sky130_fd_sc_hd__clkbuf_8] sky130_fd_sc_hd__clkbuf_8 X A {2 2}
} -returnCodes error -match glob -result {the cell_rise and cell_fall tables of sky130_fd_sc_hd__clkbuf_8 in *kitcheck_tiny.lib have other indices}

test liberty-thresholds {each threshold is read by its own name} -body {
    dict values [kitcheck::thresholds [tiny $clock_buffer]]
} -match approx -result {45 40 20 80 55 60 10 90 0.5}

test liberty-thresholds-names {the thresholds come in a fixed order of names} -body {
    dict keys [kitcheck::thresholds [tiny $clock_buffer]]
} -result {input_threshold_pct_rise output_threshold_pct_rise slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_fall slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall slew_derate_from_library}

test liberty-corner {the tiny library matches tt and not ss} -body {
    set tree [tiny $clock_buffer]
    list [kitcheck::library $tree [corners::find $limits tt]] \
        [catch {kitcheck::library $tree [corners::find $limits ss]} message] $message
} -match glob -result {{} 1 {*kitcheck_tiny.lib has nom_voltage 1.8000000000, but the corner ss is at 1.60 V}}

test liberty-sense {a negative unate arc fails} -body {
    kitcheck::sense [tiny sky130_fd_sc_hd__clkinv_1] sky130_fd_sc_hd__clkinv_1 Y A
} -returnCodes error -match glob -result {the A to Y arc of sky130_fd_sc_hd__clkinv_1 in *kitcheck_tiny.lib has the timing sense 'negative_unate', but the decks need positive_unate}

test liberty-sense-positive {a positive unate arc passes} -body {
    kitcheck::sense [tiny $clock_buffer] $clock_buffer X A
} -result {}

test liberty-missing {a Liberty file that does not exist fails} -body {
    kitcheck::liberty [file join $cases kitcheck_no_such.lib] $clock_buffer
} -returnCodes error -match glob -result {no Liberty file at *kitcheck_no_such.lib}

test liberty-empty {an empty Liberty file fails} -body {
    kitcheck::liberty [file join $cases kitcheck_empty.lib] $clock_buffer
} -returnCodes error -match glob -result {the Liberty file *kitcheck_empty.lib is empty}

test liberty-garbled {a garbled line fails with its own line number, past another cell} -body {
    kitcheck::liberty [file join $cases kitcheck_garbled.lib] $clock_buffer
} -returnCodes error -match glob -result {*kitcheck_garbled.lib:60: attribute timing_sense has no value}

test liberty-no-cell {a cell that the Liberty file lacks fails} -body {
    kitcheck::liberty [file join $cases kitcheck_tiny.lib] sky130_fd_sc_hd__buf_16
} -returnCodes error -match glob -result {*kitcheck_tiny.lib holds 0 cell groups of sky130_fd_sc_hd__buf_16, not one}

test liberty-path {the kit's file of a corner is looked for under PDK_ROOT} -constraints pdk -body {
    kitcheck::library_path ss
} -result [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v60.lib]

test liberty-path-no-pdk {without PDK_ROOT the kit's file cannot be found} -setup {
    set saved_root [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    kitcheck::library_path tt
} -cleanup {
    array set env $saved_root
} -returnCodes error -result {PDK_ROOT does not name a folder that holds sky130A}

test liberty-path-corner {a corner with no kit file fails} -body {
    kitcheck::library_path nokit
} -returnCodes error -result {no kit Liberty file is named for the corner nokit}

# Work out the ramp and the schedule
test ramp-kit {0.1224745 ns between 20 % and 80 % with derate 1 is a 0.2041 ns ramp} -body {
    kitcheck::ramp 0.1224745 20.0 80.0 1.0
} -match approx -result 0.20412416666666667

test ramp-derate {0.1 ns between 10 % and 90 % with derate 0.5 is a 0.25 ns ramp} -body {
    kitcheck::ramp 0.1 10.0 90.0 0.5
} -match approx -result 0.25

test schedule-fall-longer {the longer ramp and the delay set the hold, the fall ramp longer} -body {
    dict values [kitcheck::schedule 0.2e-9 0.25e-9 0.5e-9 4]
} -match approx -result {0.25e-9 0.2e-9 3.45e-9 0.25e-9 6.7e-9}

test schedule-rise-longer {the same with the rise ramp longer} -body {
    dict values [kitcheck::schedule 0.25e-9 0.2e-9 0.5e-9 4]
} -match approx -result {0.25e-9 0.25e-9 3.5e-9 0.2e-9 6.7e-9}

test schedule-bad {a ramp that is not a positive number fails} -body {
    kitcheck::schedule 0.2e-9 nan 0.5e-9 4
} -returnCodes error -result {a schedule figure is 'nan', which is not a finite number}

# Write the deck
test nodes-gate {dlclkp_4's GATE is held at the supply and CLK takes the ramp} -body {
    kitcheck::nodes {CLK GATE VGND VNB VPB VPWR GCLK} CLK GCLK GATE rc
} -result {in vdd 0 0 vdd vdd out_rc}

test nodes-buffer {a buffer's ports map to the ramp, the rails and its own output} -body {
    kitcheck::nodes {A VGND VNB VPB VPWR X} A X {} signoff
} -result {in 0 0 vdd vdd out_signoff}

test nodes-unknown {a port that the deck does not know fails} -body {
    kitcheck::nodes {A VGND VNB VPB VPWR X SLEEP} A X {} rc
} -returnCodes error -result {the deck has no node for the port SLEEP}

test nodes-missing {an arc pin that the subcircuit lacks fails} -body {
    kitcheck::nodes {A VGND VNB VPB VPWR Y} A X {} rc
} -returnCodes error -result {the deck has no node for the port Y}

test deck-lines {the deck holds both copies, one thread, the ramp and the loads} -setup {
    set folder [makeDirectory kitcheck_deck]
} -body {
    set schedule [kitcheck::schedule 0.2e-9 0.25e-9 0.5e-9 4]
    set path [kitcheck::deck $folder /h.spice /signoff.spice /rc.spice sky130_fd_sc_hd__dlclkp_4 \
        {CLK GATE VGND VNB VPB VPWR GCLK} {input CLK output GCLK held GATE} 1.6 1.8146e-13 $schedule 1]
    set lines [split [string trim [bench::slurp $path]] \n]
    lrange $lines 4 end-9
} -cleanup {
    removeDirectory kitcheck_deck
} -result {{Vdd vdd 0 1.6} {Vin in 0 PWL(0 0 2.5e-10 0 4.5e-10 1.6 3.45e-09 1.6 3.7e-09 0 6.7e-09 0)} {Xrc in vdd 0 0 vdd vdd out_rc sky130_fd_sc_hd__dlclkp_4_rc} {Xsignoff in vdd 0 0 vdd vdd out_signoff sky130_fd_sc_hd__dlclkp_4} {Crc out_rc 0 1.8146e-13} {Csignoff out_signoff 0 1.8146e-13}}

test deck-control {the deck runs one thread and writes the three waveforms} -setup {
    set folder [makeDirectory kitcheck_deck]
} -body {
    set schedule [kitcheck::schedule 0.2e-9 0.25e-9 0.5e-9 4]
    set path [kitcheck::deck $folder /h.spice /signoff.spice /rc.spice $clock_buffer \
        {A VGND VNB VPB VPWR X} {input A output X held {}} 1.8 4.019172e-13 $schedule 1]
    set lines [split [string trim [bench::slurp $path]] \n]
    list [lindex $lines 0] [lrange $lines end-8 end-6] [lindex $lines end-2]
} -cleanup {
    removeDirectory kitcheck_deck
} -match glob -result {{* sky130_fd_sc_hd__clkbuf_16, rc and signoff's netlists side by side} {.control {set num_threads=1} {set numdgt=12}} {wrdata */kitcheck_deck/wave.txt v(in) v(out_rc) v(out_signoff)}}

# Measure the waveforms
set case_schedule {rise_start 1e-9 rise_ramp 0.2e-9 fall_start 5e-9 fall_ramp 0.2e-9 stop 9e-9}
set half_thresholds {input_threshold_pct_rise 50 output_threshold_pct_rise 50
    input_threshold_pct_fall 50 output_threshold_pct_fall 50}

test wave-half {at half rail the case gives rc 300 and 250 ps, signoff's 200 and 150 ps} -body {
    set found [kitcheck::measure_wave [file join $cases kitcheck_wave.txt] 1.8 $half_thresholds $case_schedule 0.05]
    list {*}[dict values [dict get $found rc]] {*}[dict values [dict get $found signoff]]
} -match approx -result {300 250 200 150}

test wave-thresholds {rise thresholds of 25 % in and 75 % out give 400 and 300 ps} -body {
    set thresholds [dict merge $half_thresholds {input_threshold_pct_rise 25 output_threshold_pct_rise 75}]
    set found [kitcheck::measure_wave [file join $cases kitcheck_wave.txt] 1.8 $thresholds $case_schedule 0.05]
    list [dict get $found rc cell_rise] [dict get $found rc cell_fall] \
        [dict get $found signoff cell_rise] [dict get $found signoff cell_fall]
} -match approx -result {400 250 300 150}

test wave-missing {a waveform file that ngspice did not write fails} -body {
    kitcheck::measure_wave [file join $cases kitcheck_no_wave.txt] 1.8 $half_thresholds $case_schedule 0.05
} -returnCodes error -match glob -result {no waveform file at *kitcheck_no_wave.txt}

test wave-nan {a nan in signoff's waveform fails} -body {
    kitcheck::measure_wave [file join $cases kitcheck_wave_nan.txt] 1.8 $half_thresholds $case_schedule 0.05
} -returnCodes error -match glob -result {field 4 on line 6 of *kitcheck_wave_nan.txt is 'nan', which is not a finite number}

test wave-stuck {signoff's output that never rises fails, though it is not judged} -body {
    kitcheck::measure_wave [file join $cases kitcheck_wave_stuck.txt] 1.8 $half_thresholds $case_schedule 0.05
} -returnCodes error -match glob -result {the signoff output in *kitcheck_wave_stuck.txt: the waveform is at 0.0 at time 5e-9, more than 0.09* from its level 1.8}

test delay-past {an output already past its threshold when the input crosses fails} -body {
    kitcheck::delay {0 1 2 3} {0 0 1.8 1.8} {0 1.8 1.8 1.8} 0.9 0.9 rise 0
} -returnCodes error -result {the output is already at 1.8, past 0.9, when the input crosses at 1.5}

test delay-order {the delay is measured from the input to the output crossing} -body {
    list [kitcheck::delay {0 1 2 3 4} {0 0 1.8 1.8 1.8} {0 0 0 1.8 1.8} 0.9 0.9 rise 0] \
        [kitcheck::delay {0 1 2 3 4} {1.8 1.8 0 0 0} {1.8 1.8 1.8 1.8 0} 0.9 0.9 fall 0]
} -match approx -result {1.0 2.0}

# Write the table
test table-file {the table has a header line and one line a row} -setup {
    set folder [makeDirectory kitcheck_table]
} -body {
    set row [lindex [kitcheck::compare tt 421.5236 359.6272 387.128 341.571] 1]
    dict set row cell $clock_buffer
    dict set row corner tt
    dict set row transition_ps 122.4745
    dict set row load_fF 401.9172
    dict set row signoff_ps 308.9
    kitcheck::write_table [file join $folder kitcheck.tsv] [list $row]
    split [string trim [bench::slurp [file join $folder kitcheck.tsv]]] \n
} -cleanup {
    removeDirectory kitcheck_table
} -result [list "cell\tcorner\tedge\ttransition_ps\tload_fF\ttable_ps\trc_ps\tsignoff_ps\tratio\tverdict" \
    "sky130_fd_sc_hd__clkbuf_16\ttt\tcell_fall\t122.47\t401.917\t359.6\t341.6\t308.9\t0.9498\tpass"]

test cpu-sum {the CPU seconds are the user and system times of every session} -setup {
    set folder [makeDirectory kitcheck_cpu]
    foreach {name text} {one "1.50 1.25 0.25 80000" two "Command exited with non-zero status 1\n2.00 1.75 0.50 90000"} {
        file mkdir [file join $folder $name]
        set channel [open [file join $folder $name time.txt] w]
        puts $channel $text
        close $channel
    }
} -body {
    kitcheck::cpu [list [file join $folder one] [file join $folder two]]
} -cleanup {
    removeDirectory kitcheck_cpu
} -match approx -result 3.75

test cpu-missing {a session without its time fails} -body {
    kitcheck::cpu [list [file join $cases kitcheck_no_session]]
} -returnCodes error -match glob -result {no session time at *kitcheck_no_session*time.txt}

# Refuse a run without its tools
test tools-none {a PATH without ngspice fails} -setup {
    set saved_path $env(PATH)
    set env(PATH) [makeDirectory kitcheck_empty_path]
    array unset ::auto_execs
} -body {
    kitcheck::tools
} -cleanup {
    set env(PATH) $saved_path
    array unset ::auto_execs
    removeDirectory kitcheck_empty_path
} -returnCodes error -result {no ngspice on the PATH}

test run-crash {an ngspice that crashes fails the run} -constraints pdk -setup {
    set saved_path $env(PATH)
    set env(PATH) [file join $cases kitcheck_crash]:$saved_path
    array unset ::auto_execs
    narrow kitcheck_tiny.lib
    set top [netlist_folders [file join $cases kitcheck_signoff.spice] [file join $cases kitcheck_rc.spice]]
} -body {
    run_in_scratch $limits [file join $top extracted] [file join $top kit] [file join $top out]
} -cleanup {
    set env(PATH) $saved_path
    array unset ::auto_execs
    widen
    removeDirectory kitcheck_netlists
    removeDirectory kitcheck_scratch
} -returnCodes error -match glob -result {1 of 1 sessions failed:*kitcheck/tt/sky130_fd_sc_hd__clkbuf_16: ngspice failed on *kitcheck.spice*}

test run-silent {an ngspice that writes no waveform fails the run and leaves no table} -constraints pdk -setup {
    set saved_path $env(PATH)
    set env(PATH) [file join $cases kitcheck_silent]:$saved_path
    array unset ::auto_execs
    narrow kitcheck_tiny.lib
    set top [netlist_folders [file join $cases kitcheck_signoff.spice] [file join $cases kitcheck_rc.spice]]
    file mkdir [file join $top out]
    close [open [file join $top out kitcheck.tsv] w]
} -body {
    list [catch {run_in_scratch $limits [file join $top extracted] [file join $top kit] [file join $top out]} message] \
        $message [file exists [file join $top out kitcheck.tsv]]
} -cleanup {
    set env(PATH) $saved_path
    array unset ::auto_execs
    widen
    removeDirectory kitcheck_netlists
    removeDirectory kitcheck_scratch
} -match glob -result {1 {no waveform file at *wave.txt} 0}

test run-devices {a device of another size is reported and the sessions still run} -constraints pdk -setup {
    set saved_path $env(PATH)
    set env(PATH) [file join $cases kitcheck_crash]:$saved_path
    array unset ::auto_execs
    narrow kitcheck_tiny.lib
    set top [netlist_folders [file join $cases kitcheck_signoff.spice] [file join $cases kitcheck_rc_size.spice]]
} -body {
    list [catch {run_in_scratch $limits [file join $top extracted] [file join $top kit] [file join $top out]} message] $message
} -cleanup {
    set env(PATH) $saved_path
    array unset ::auto_execs
    widen
    removeDirectory kitcheck_netlists
    removeDirectory kitcheck_scratch
} -match glob -result {1 {1 of 1 sessions failed:*}} -errorOutput {kitcheck: FAIL sky130_fd_sc_hd__clkbuf_16 devices: */kit/sky130_fd_sc_hd__clkbuf_16.spice has a sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 where *}

# Run the command line
test command-usage {a wrong argument count gives the usage line and exit code 2} -body {
    list [run_script $script] [run_script $script a b c d]
} -result {{2 {usage: tclsh checks/kitcheck.tcl LIMITS EXTRACTED KIT_RC OUT PENDING}} {2 {usage: tclsh checks/kitcheck.tcl LIMITS EXTRACTED KIT_RC OUT PENDING}}}

test command-no-limits {a missing limits file gives exit code 1} -body {
    set out [file join [temporaryDirectory] kitcheck_command]
    run_script $script [file join $cases kitcheck_no_limits.toml] $cases $cases $out [file join $cases kitcheck_pending]
} -cleanup {
    file delete -force [file join [temporaryDirectory] kitcheck_command]
} -match glob -result {1 {kitcheck: no corner file at *kitcheck_no_limits.toml}}

test command-no-netlist {a folder without the netlists gives exit code 1} -body {
    set out [file join [temporaryDirectory] kitcheck_command]
    run_script $script $limits [file join $cases kitcheck_no_folder] $cases $out [file join $cases kitcheck_pending]
} -cleanup {
    file delete -force [file join [temporaryDirectory] kitcheck_command]
} -match glob -result {1 {kitcheck: no netlist at *kitcheck_no_folder/sky130_fd_sc_hd__clkbuf_16.spice}}

# Check the real netlists
test real-devices {every rc netlist of the build holds signoff's devices} -constraints built -body {
    lmap cell [dict keys $saved_cells] {
        kitcheck::same_devices [kitcheck::netlist [file join $real_extracted $cell.spice] $cell] \
            [kitcheck::netlist [file join $real_kit $cell.spice] $cell]
    }
} -result {40 44 26}

test real-rc {clkbuf_16's rc netlist at tt repeats the hand simulation and passes} -constraints {pdk ngspice built} -setup {
    narrow
    set out [makeDirectory kitcheck_real]
} -body {
    set failed [run_in_scratch $limits $real_extracted $real_kit $out]
    set lines [split [string trim [bench::slurp [file join $out kitcheck.tsv]]] \n]
    set found [list $failed [llength $lines]]
    foreach line [lrange $lines 1 end] want {{421.5 387.1 321.4} {359.6 341.6 308.9}} {
        lassign [split $line \t] cell corner edge transition load table rc signoff ratio verdict
        lappend found $edge [near [lindex $want 0] $table 1e-3] [near [lindex $want 1] $rc 5e-3] \
            [near [lindex $want 2] $signoff 5e-3] $verdict
    }
    set found
} -cleanup {
    widen
    removeDirectory kitcheck_real
    removeDirectory kitcheck_scratch
} -result {{} 3 cell_rise 1 1 1 pass cell_fall 1 1 1 pass}

test real-capacitance-only {signoff's netlist offered as the rc one fails both edges at tt} -constraints {pdk ngspice built} -setup {
    narrow
    set top [netlist_folders [file join $real_extracted $clock_buffer.spice] [file join $real_extracted $clock_buffer.spice]]
} -body {
    set failed [run_in_scratch $limits [file join $top extracted] [file join $top kit] [file join $top out]]
    set found [list $failed]
    foreach line [lrange [split [string trim [bench::slurp [file join $top out kitcheck.tsv]]] \n] 1 end] {
        lassign [split $line \t] cell corner edge transition load table rc signoff ratio verdict
        lappend found $edge [near $signoff $rc 1e-3] [format %.2f $ratio] $verdict
    }
    set found
} -cleanup {
    widen
    removeDirectory kitcheck_netlists
    removeDirectory kitcheck_scratch
} -result {{sky130_fd_sc_hd__clkbuf_16/tt/cell_rise sky130_fd_sc_hd__clkbuf_16/tt/cell_fall} cell_rise 1 0.76 fail cell_fall 1 0.86 fail}

# Items held open by the pending list
test open-items {the kitcheck rows of a pending list give their items, other rows are left alone} -body {
    kitcheck::open_items [file join $cases kitcheck_pending]
} -result {sky130_fd_sc_hd__buf_16/tt/cell_rise sky130_fd_sc_hd__dlclkp_4/devices}

test open-items-missing {a missing pending list fails} -body {
    kitcheck::open_items [file join $cases kitcheck_nowhere]
} -returnCodes error -match glob -result {no pending list at *kitcheck_nowhere}

test open-items-garbled {a kitcheck row that names no item fails} -setup {
    set path [makeFile "study:kitcheck:sky130_fd_sc_hd__buf_16/tt/cell_up  missed: a reason\n" kitcheck_pending_garbled]
} -body {
    kitcheck::open_items $path
} -cleanup {
    removeFile kitcheck_pending_garbled
} -returnCodes error -match glob -result {*holds the row study:kitcheck:sky130_fd_sc_hd__buf_16/tt/cell_up, which names no item of kitcheck}

test open-items-no-reason {a kitcheck row with no reason fails} -setup {
    set path [makeFile "study:kitcheck:sky130_fd_sc_hd__buf_16/tt/cell_rise\n" kitcheck_pending_bare]
} -body {
    kitcheck::open_items $path
} -cleanup {
    removeFile kitcheck_pending_bare
} -returnCodes error -match glob -result {*has a kitcheck row with no item or no reason: 'study:kitcheck:sky130_fd_sc_hd__buf_16/tt/cell_rise'}

test settle-listed {a failed item that the list holds is open, one that it does not hold fails} -body {
    list [kitcheck::settle {a/tt/cell_rise b/ss/cell_fall} {a/tt/cell_rise}] \
        [kitcheck::settle {b/ss/cell_fall a/tt/cell_rise} {a/tt/cell_rise}]
} -result {{open a/tt/cell_rise failed b/ss/cell_fall stale {}} {open a/tt/cell_rise failed b/ss/cell_fall stale {}}}

test settle-stale {a listed item that passed must leave the list} -body {
    kitcheck::settle {a/tt/cell_rise} {a/tt/cell_rise a/tt/cell_fall}
} -result {open a/tt/cell_rise failed {} stale a/tt/cell_fall}

test settle-clean {nothing failed and nothing listed passes} -body {
    kitcheck::settle {} {}
} -result {open {} failed {} stale {}}

cleanupTests
