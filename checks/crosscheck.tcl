# Column bench against the hand calculation
source [file join [file dirname [info script]] .. study figure.tcl]
source [file join [file dirname [info script]] handcalc.tcl]

namespace eval crosscheck {}

# Compare the column's figures at one corner with hand figures from the netlists
# Each edge is judged on its own as well as the larger of the two, because
# load_fF and cin_kit_fF would hide a broken edge behind the other one.
proc crosscheck::rows {run extracted {corner tt}} {
    set hand {}
    foreach {cell figure} {spine_column64 load_fF sky130_fd_sc_hd__clkbuf_16 cin_kit_fF} {
        set load [handcalc::net_load [handcalc::read_netlist [file join $extracted $cell.spice]] A]
        dict set hand $figure $load
    }
    set hand_load [dict get $hand load_fF total_fF]
    set hand_kit [dict get $hand cin_kit_fF total_fF]

    set rows {}
    foreach {figure hand_value} [list \
            load_rise_fF $hand_load load_fall_fF $hand_load load_fF $hand_load \
            cin_kit_rise_fF $hand_kit cin_kit_fall_fF $hand_kit cin_kit_fF $hand_kit \
            H [expr {$hand_load / $hand_kit}]] {
        set measured [figure::read $run column.$figure $corner]
        if {[catch {handcalc::compare $measured $hand_value} ratio]} {
            error "$figure: $ratio"
        }
        lappend rows [dict create figure $figure hand $hand_value measured $measured ratio $ratio]
    }
    return [list $hand $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/crosscheck.tcl RUN_FOLDER EXTRACTED_FOLDER"
        exit 2
    }
    if {[catch {crosscheck::rows {*}$argv} found]} {
        puts stderr "crosscheck: $found"
        exit 1
    }
    foreach row [lindex $found 1] {
        dict with row {
            puts [format "crosscheck: %s measured %g, hand %.4g, ratio %.3f (within 0.7 to 1.3)" $figure $measured $hand $ratio]
        }
    }
}
