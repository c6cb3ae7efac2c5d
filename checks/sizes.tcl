# Committed sizes against the sign-off run
source [file join [file dirname [info script]] .. study sizing.tcl]

namespace eval sizes_check {}

# Recompute the sizes from a run and judge the committed ones
# Fails when any stage differs. A stage that passes only by the rounding-edge
# rule is listed, so that its size is seen to be one of two.
proc sizes_check::run {run path} {
    set rows [sizing::compare [sizing::read $path] [sizing::drivers [sizing::inputs $run]]]
    set failed [sizes_check::print $rows]
    incr failed [sizes_check::gated $run $path]
    incr failed [sizes_check::skewed $run $path]
    if {$failed} {
        error "$failed committed stages or skew factors differ from the sizes of the run; run make sizes"
    }
    return $rows
}

# Recompute the skewed drivers from their committed factors
# Gives the number of failures. The factors stand while their predicted
# ratio lies within the band of the grid's best in this run. Factors kept
# from an earlier run can overfill a slice in this one, and then they fail
# whatever their ratio.
proc sizes_check::skewed {run path} {
    set inputs [sizing::skew_inputs $run]
    set drawn [sizing::read_skewed $path]
    set sizes {}
    foreach {name count} $sizing::skewed {
        if {![dict exists $drawn $name]} {
            error "$path has no skewed driver $name"
        }
        dict set sizes $name [sizing::skew_candidate $inputs [dict get $drawn $name factors]]
    }

    # finger counts
    set failed 0
    foreach row [sizing::compare_skewed $drawn $sizes] {
        dict with row {
            set text [format "%s stage %d: real %.4f %ss, committed %d, recomputed %d" $driver $stage $real $kind $committed $recomputed]
            switch -- $verdict {
                same {puts "sizes: $text"}
                edge {puts "sizes: $text, accepted within [set sizing::edge_band] fingers of a rounding edge"}
                differs {
                    puts "sizes: $text, DIFFERS"
                    incr failed
                }
            }
        }
    }

    # factors against the grid's best
    dict for {name sized} $sizes {
        set best [sizing::skew_search $inputs [dict get $sized N]]
        set judged [sizing::skew_judge $sized $best]
        set text [format "%s factors %s predict a ratio of %.4f (%.4f when committed), duty %.1f %% (limit %.1f %%); the grid's best is %.4f at %s, margin %+.2f %% (band %.1f %%)" \
            $name [dict get $sized factors] [dict get $sized ratio] [dict get $drawn $name ratio] \
            [dict get $sized duty_pct] [dict get $sized limit_pct] [dict get $best ratio] [dict get $best factors] \
            [expr {100.0 * [dict get $judged margin]}] [expr {100.0 * $sizing::skew_band}]]
        switch -- [dict get $judged verdict] {
            within {puts "sizes: $text"}
            outside {
                puts "sizes: $text, OUTSIDE the band"
                incr failed
            }
            duty {
                puts "sizes: $text, DUTY over the limit"
                incr failed
            }
        }
        if {![sizing::skew_fits $sized]} {
            puts [format "sizes: %s factors %s give nfet %s and pfet %s, which OVERFILL their slices (%d fingers of a kind in stage 1, %d in a later stage)" \
                $name [dict get $sized factors] [dict get $sized nfet] [dict get $sized pfet] \
                $sizing::fingers_max [expr {$sizing::fingers_max * $sizing::slices}]]
            incr failed
        }
    }
    return $failed
}

# Recompute the clock-gated drivers' stages 2 on and judge the committed pairs
# Gives the number of failures.
proc sizes_check::gated {run path} {
    sizes_check::print [sizing::compare [sizing::read_gated $path] [sizing::gated [sizing::gated_inputs $run]]]
}

# Print one line a stage of pairs and give the number that differ
proc sizes_check::print {rows} {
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
    return $failed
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
