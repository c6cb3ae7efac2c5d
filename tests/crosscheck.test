# Column bench against hand figures

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] checks crosscheck.tcl]

# Lay out a fake run folder and extracted netlists
proc fake_run {load kit height} {
    set top [makeDirectory crosscheck_run]
    file mkdir [file join $top run spec column tt] [file join $top extracted]
    foreach cell {spine_column64 sky130_fd_sc_hd__clkbuf_16} {
        file copy -force [file join $::here cases inverter_split.spice] [file join $top extracted $cell.spice]
    }
    set channel [open [file join $top run spec column tt command.log] w]
    puts $channel "load_fF = $load\ncin_kit_fF = $kit\nH = $height"
    close $channel
    return $top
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
} -result {1.000 1.000 1.000}

test crosscheck-load-high {a load just past 1.3 times the hand figure fails} -body {
    set top [fake_run [expr {$hand * 1.301}] $hand 1.0]
    crosscheck::rows [file join $top run] [file join $top extracted]
} -cleanup {
    removeDirectory crosscheck_run
} -returnCodes error -match glob -result {*outside 0.7 to 1.3*}

test crosscheck-load-inside {a load just inside 1.3 passes} -body {
    set top [fake_run [expr {$hand * 1.299}] $hand 1.0]
    format %.3f [dict get [lindex [crosscheck::rows [file join $top run] [file join $top extracted]] 1 0] ratio]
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

test crosscheck-missing-figure {a run without H fails} -body {
    set top [fake_run $hand $hand 1.0]
    set channel [open [file join $top run spec column tt command.log] w]
    puts $channel "load_fF = $hand\ncin_kit_fF = $hand"
    close $channel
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

test crosscheck-script-pass {the command line prints three ratios and exits 0} -body {
    lassign [run_crosscheck [fake_run $hand $hand 1.0]] code output
    list $code [regexp -all -line {^crosscheck: \S+ measured .* ratio 1\.000 } $output]
} -cleanup {
    removeDirectory crosscheck_run
} -result {0 3}

test crosscheck-script-fail {the command line exits 1 outside the band} -body {
    lassign [run_crosscheck [fake_run [expr {$hand * 2}] $hand 1.0]] code output
    list $code [string match {*outside 0.7 to 1.3*} $output]
} -cleanup {
    removeDirectory crosscheck_run
} -result {1 1}

cleanupTests
