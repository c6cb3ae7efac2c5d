# Column bench against hand figures

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] checks crosscheck.tcl]

# Lay out a fake run folder and extracted netlists
# Both edges take the larger figure's value unless edges gives their own.
proc fake_run {load kit height {edges {}}} {
    set top [makeDirectory crosscheck_run]
    file mkdir [file join $top run spec column tt] [file join $top extracted]
    foreach cell {spine_column64 sky130_fd_sc_hd__clkbuf_16} {
        file copy -force [file join $::here cases inverter_split.spice] [file join $top extracted $cell.spice]
    }
    set figures [dict merge [dict create \
        load_rise_fF $load load_fall_fF $load load_fF $load \
        cin_kit_rise_fF $kit cin_kit_fall_fF $kit cin_kit_fF $kit H $height] $edges]
    set channel [open [file join $top run spec column tt command.log] w]
    dict for {name value} $figures {
        puts $channel "$name = $value"
    }
    close $channel
    return $top
}

# Remove one figure from a fake run's log
proc drop_figure {top name} {
    set log [file join $top run spec column tt command.log]
    set lines [lsearch -all -inline -not [split [string trim [bench::slurp $log]] \n] "$name = *"]
    set channel [open $log w]
    puts $channel [join $lines \n]
    close $channel
}

# Run the cross-check on a fake run
proc check_run {top} {
    crosscheck::rows [file join $top run] [file join $top extracted]
}

# Hand figure of the case netlist, the same for both cells
set hand [dict get [handcalc::net_load [handcalc::read_netlist [file join $here cases inverter_split.spice]] A] total_fF]
puts "crosscheck tests: hand figure of the case is [format %.4f $hand] fF"

test crosscheck-equal {figures equal to the hand ones pass} -body {
    set top [fake_run $hand $hand 1.0]
    set rows [lindex [crosscheck::rows [file join $top run] [file join $top extracted]] 1]
    lmap row $rows {format %.3f [dict get $row ratio]}
} -cleanup {
    removeDirectory crosscheck_run
} -result {1.000 1.000 1.000 1.000 1.000 1.000 1.000}

test crosscheck-order {rows come in a fixed order and hand figures per cell} -body {
    lassign [check_run [fake_run $hand $hand 1.0]] hand_figures rows
    list [lmap row $rows {dict get $row figure}] [dict keys $hand_figures] \
        [lsort [dict keys [dict get $hand_figures load_fF]]] [lsort [dict keys [lindex $rows 0]]]
} -cleanup {
    removeDirectory crosscheck_run
} -result {{load_rise_fF load_fall_fF load_fF cin_kit_rise_fF cin_kit_fall_fF cin_kit_fF H} {load_fF cin_kit_fF} {gate_fF total_fF wiring_fF} {figure hand measured ratio}}

test crosscheck-load-high {a load just past 1.3 times the hand figure fails} -body {
    set top [fake_run [expr {$hand * 1.301}] $hand 1.0]
    crosscheck::rows [file join $top run] [file join $top extracted]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {*outside 0.7 to 1.3*}

test crosscheck-load-inside {a load just inside 1.3 passes} -body {
    set top [fake_run [expr {$hand * 1.299}] $hand 1.0]
    format %.3f [dict get [lindex [crosscheck::rows [file join $top run] [file join $top extracted]] 1 2] ratio]
} -cleanup {
    removeDirectory crosscheck_run
} -result 1.299

test crosscheck-kit-low {a kit capacitance just under 0.7 times fails} -body {
    set top [fake_run $hand [expr {$hand * 0.699}] 1.0]
    crosscheck::rows [file join $top run] [file join $top extracted]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {*outside 0.7 to 1.3*}

test crosscheck-ratio-half {an H off by a factor of 2 fails} -body {
    set top [fake_run $hand $hand 0.5]
    crosscheck::rows [file join $top run] [file join $top extracted]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {*outside 0.7 to 1.3*}

# Each edge on its own
test crosscheck-load-rise-broken {a broken rising load behind a right falling one fails} -body {
    check_run [fake_run $hand $hand 1.0 [list load_rise_fF 1e-27]]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {load_rise_fF: *outside 0.7 to 1.3*}

test crosscheck-load-fall-broken {a broken falling load behind a right rising one fails} -body {
    check_run [fake_run $hand $hand 1.0 [list load_fall_fF 1e-27]]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {load_fall_fF: *outside 0.7 to 1.3*}

test crosscheck-kit-rise-broken {a broken rising clkbuf_16 input behind a right falling one fails} -body {
    check_run [fake_run $hand $hand 1.0 [list cin_kit_rise_fF 1e-27]]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {cin_kit_rise_fF: *outside 0.7 to 1.3*}

test crosscheck-kit-fall-broken {a broken falling clkbuf_16 input behind a right rising one fails} -body {
    check_run [fake_run $hand $hand 1.0 [list cin_kit_fall_fF 1e-27]]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {cin_kit_fall_fF: *outside 0.7 to 1.3*}

test crosscheck-load-fall-low {a falling load just under 0.7 times fails} -body {
    check_run [fake_run $hand $hand 1.0 [list load_fall_fF [expr {$hand * 0.699}]]]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {load_fall_fF: *outside 0.7 to 1.3*}

test crosscheck-load-rise-inside {a rising load just inside 0.7 passes} -body {
    set rows [lindex [check_run [fake_run $hand $hand 1.0 [list load_rise_fF [expr {$hand * 0.701}]]]] 1]
    lmap row $rows {format %.3f [dict get $row ratio]}
} -cleanup {
    removeDirectory crosscheck_run
} -result {0.701 1.000 1.000 1.000 1.000 1.000 1.000}

test crosscheck-kit-rise-high {a rising clkbuf_16 input just past 1.3 times fails} -body {
    check_run [fake_run $hand $hand 1.0 [list cin_kit_rise_fF [expr {$hand * 1.301}]]]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {cin_kit_rise_fF: *outside 0.7 to 1.3*}

test crosscheck-edge-garbled {a rising load of nan fails} -body {
    check_run [fake_run $hand $hand 1.0 [list load_rise_fF nan]]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {load_rise_fF in *command.log is 'nan', which is not a finite number}

test crosscheck-missing-load-edge {a run without the falling load fails} -body {
    set top [fake_run $hand $hand 1.0]
    drop_figure $top load_fall_fF
    check_run $top
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {*command.log has no figure load_fall_fF}

test crosscheck-missing-kit-edge {a run without the rising clkbuf_16 input fails} -body {
    set top [fake_run $hand $hand 1.0]
    drop_figure $top cin_kit_rise_fF
    check_run $top
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {*command.log has no figure cin_kit_rise_fF}

test crosscheck-missing-figure {a run without H fails} -body {
    set top [fake_run $hand $hand 1.0]
    drop_figure $top H
    crosscheck::rows [file join $top run] [file join $top extracted]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {*command.log has no figure H}

test crosscheck-missing-netlist {a missing extracted netlist fails} -body {
    set top [fake_run $hand $hand 1.0]
    file delete [file join $top extracted sky130_fd_sc_hd__clkbuf_16.spice]
    crosscheck::rows [file join $top run] [file join $top extracted]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {*clkbuf_16*}

test crosscheck-missing-corner {a corner that was not run fails} -body {
    set top [fake_run $hand $hand 1.0]
    crosscheck::rows [file join $top run] [file join $top extracted] ss
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {*no output of bench column at ss*}

# Run the command line that make check uses
proc run_crosscheck {top} {
    set script [file join [file dirname $::here] checks crosscheck.tcl]
    set code [catch {exec [info nameofexecutable] $script [file join $top run] [file join $top extracted] 2>@1} output]
    return [list $code $output]
}

test crosscheck-script-pass {the command line prints seven ratios and exits 0} -body {
    lassign [run_crosscheck [fake_run $hand $hand 1.0]] code output
    list $code [regexp -all -line {^crosscheck: \S+ measured .* ratio 1\.000 } $output]
} -cleanup {
    removeDirectory crosscheck_run
} -result {0 7}

test crosscheck-script-edge {the command line exits 1 on one broken edge} -body {
    lassign [run_crosscheck [fake_run $hand $hand 1.0 [list cin_kit_fall_fF 1e-27]]] code output
    list $code [string match {*cin_kit_fall_fF: *outside 0.7 to 1.3*} $output]
} -cleanup {
    removeDirectory crosscheck_run
} -result {1 1}

test crosscheck-script-fail {the command line exits 1 outside the band} -body {
    lassign [run_crosscheck [fake_run [expr {$hand * 2}] $hand 1.0]] code output
    list $code [string match {*outside 0.7 to 1.3*} $output]
} -cleanup {
    removeDirectory crosscheck_run
} -result {1 1}

cleanupTests
