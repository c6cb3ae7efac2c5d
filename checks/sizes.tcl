# Committed sizes against the sign-off run
source [file join [file dirname [info script]] .. study sizing.tcl]

namespace eval sizes_check {}

# Recompute the sizes from a run and judge the committed ones
# Fails when any stage differs. A stage that passes only by the rounding-edge
# rule is listed, so that its size is seen to be one of two.
proc sizes_check::run {run committed} {
    set rows [sizing::compare [sizing::read $committed] [sizing::drivers [sizing::inputs $run]]]
    set failed 0
    foreach row $rows {
        dict with row {
            set text [format "%s stage %d: real %.4f pairs, committed %d, recomputed %d" $driver $stage $real $committed $recomputed]
            switch -- $verdict {
                same {puts "sizes: $text"}
                edge {puts "sizes: $text, accepted within [set sizing::edge_band] pairs of a rounding edge"}
                differs {
                    puts "sizes: $text, DIFFERS"
                    incr failed
                }
            }
        }
    }
    if {$failed} {
        error "$failed committed stages differ from the sizes of the run; run make sizes"
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/sizes.tcl RUN_FOLDER SIZES_FILE"
        exit 2
    }
    if {[catch {sizes_check::run {*}$argv} message]} {
        puts stderr "sizes: $message"
        exit 1
    }
}
