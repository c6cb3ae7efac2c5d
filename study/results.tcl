# Study results page
package require json
source [file join [file dirname [info script]] crosscheck.tcl]
source [file join [file dirname [info script]] sessions.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char reader.tcl]

namespace eval results {
    variable corners {tt ss ff}
}

# Say which run made the figures
proc results::run_line {run} {
    set report [json::json2dict [bench::slurp [file join $run report.json]]]
    foreach key {version name verdict} {
        if {![dict exists $report $key]} {
            error "[file join $run report.json] has no $key"
        }
    }
    set commit [results::commit]
    set stamp [clock format [file mtime [file join $run report.json]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return "`signoff run signoff/spine.toml` (signoff [dict get $report version],\
        verdict [dict get $report verdict]) on commit $commit, finished $stamp"
}

# Say which commit the working tree is
proc results::commit {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Write the templates' Liberty figures at each corner
# The delay is read from the tables at an input transition of 60 ps and a
# load of four times the driven pin's capacitance, as the Verilog models are.
proc results::templates {libraries run} {
    variable corners

    # Name the characterisation, which the run's rebuilt check repeated
    set report [json::json2dict [bench::slurp [file join $run report.json]]]
    if {![dict exists $report checks rebuilt status] || [dict get $report checks rebuilt status] ne "pass"} {
        error "the run in $run did not pass its rebuilt check, so the Liberty files may be stale"
    }
    # git refuses a path outside the work tree, which no commit holds either
    if {[catch {exec git log -1 --format=%h -- $libraries} commit]} {
        set commit ""
    }
    if {[string trim $commit] eq ""} {
        error "no commit holds the Liberty files in $libraries"
    }

    set lines [list "" "Templates" "---------" ""]
    lappend lines "These figures are read from the Liberty files in $libraries, which `make lib`\
        wrote from the netlists that signoff extract gives and commit $commit holds. In the run named\
        above, signoff's rebuilt check found them equal to the files that make lib had built in\
        build/lib, and its arcs check simulated one grid point of every table again. The delay is at an input transition of 60 ps into four times the pin's own\
        capacitance (FO4), rising and falling output."
    lappend lines "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - cell" "     - pin" "     - corner" "     - area (um2)" \
        "     - capacitance (fF)" "     - FO4 delay, rise (ps)" "     - FO4 delay, fall (ps)" \
        "     - mean leakage (pW)"
    set trees {}
    foreach corner $corners {
        dict set trees $corner [reader::read [file join $libraries spine_$corner.lib]]
    }
    foreach cell [reader::cells [dict get $trees tt]] {
        set output [lindex [reader::pins [dict get $trees tt] $cell] end]
        foreach pin [reader::arcs [dict get $trees tt] $cell $output] {
            foreach corner $corners {
                set tree [dict get $trees $corner]
                set capacitance [reader::attribute $tree $cell $pin capacitance]
                set delays {}
                foreach kind {cell_rise cell_fall} {
                    set table [reader::table $tree $cell $output $pin $kind]
                    lappend delays [format %.1f [expr {1e3 * [reader::lookup $table 0.06 [expr {4 * $capacitance}]]}]]
                }
                lappend lines "   * - $cell" "     - $pin" "     - $corner" \
                    "     - [format %.3f [reader::cell_attribute $tree $cell area]]" \
                    "     - [format %.3f [expr {$capacitance * 1e3}]]" \
                    "     - [lindex $delays 0]" "     - [lindex $delays 1]" \
                    "     - [format %.1f [expr {[reader::cell_attribute $tree $cell cell_leakage_power] * 1e3}]]"
            }
        }
    }
    return $lines
}

# Write the gate feed comparison
proc results::gatefeed {run base} {
    set log [file join $run spec gatefeed tt command.log]
    if {![file exists $log]} {
        error "the gate feed run in $run has no output at tt"
    }
    set stamp [clock format [file mtime $log] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set lines {}
    lappend lines "" "Gate feed of a wide slice" "-------------------------" ""
    lappend lines "A scratch slice of 25 finger pairs was drawn with the gate feed of commit $base\
        (a poly bar fed by one contact at the input end) and with the current one (a met1 gate strap\
        with a poly contact every two fingers), and both were extracted with resistance. The ideal\
        row is the old drawing with every resistor of its gate net shorted. Each input is a 100 ps\
        ramp and each output drives 200 fF. The figures were made by ``make gatefeed`` (``signoff\
        sim`` of the scratch configuration at tt) on commit [results::commit], finished $stamp."
    lappend lines "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - drawing at tt" "     - A to Y, Y rising (ps)" "     - A to Y, Y falling (ps)"
    foreach variant {old new ideal} {
        lappend lines "   * - $variant"
        foreach edge {rise fall} {
            lappend lines "     - [figure::read $run gatefeed.${variant}_out_${edge}_ps tt]"
        }
    }
    set cost {}
    set left {}
    foreach edge {rise fall} {
        set ideal [figure::read $run gatefeed.ideal_out_${edge}_ps tt]
        lappend cost [format %.1f [expr {[figure::read $run gatefeed.old_out_${edge}_ps tt] - $ideal}]]
        lappend left [format %.1f [expr {[figure::read $run gatefeed.new_out_${edge}_ps tt] - $ideal}]]
    }
    lappend lines "" "The poly bar cost [join $cost { and }] ps on the rising and falling output, and the\
        strap leaves [join $left { and }] ps of it. As a hand check, the bar's Elmore delay of about 66 ps\
        (327 ohm to the first gate and 64 ohm a pair, from the stage floorplan review, T1) reaches\
        50 % after 0.69 times that, about 46 ps."
    return $lines
}

# Write the page
proc results::write {run gatefeed_run base target} {
    variable corners
    set lines {}
    lappend lines ".. Generated by study/results.tcl from the run folders $run and $gatefeed_run. Do not edit."
    lappend lines "" "Results" "=======" ""
    lappend lines "The column figures below were made by [results::run_line $run]."
    lappend lines "The column bench drives the spine of spine_column64 and the input A of\
        sky130_fd_sc_hd__clkbuf_16 with ideal 100 ps ramps and integrates each source's current\
        between settled states, so the load is charge over swing with the receivers switching."
    lappend lines "Each figure is the larger of the rising and the falling edge, and H is the load\
        over clkbuf_16's input capacitance."
    lappend lines "" "Column load" "-----------" ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - corner" "     - load, rising (fF)" "     - load, falling (fF)" \
        "     - load_fF" "     - cin_kit_fF" "     - H"
    foreach corner $corners {
        lappend lines "   * - $corner"
        foreach name {load_rise_fF load_fall_fF load_fF cin_kit_fF H} {
            lappend lines "     - [figure::read $run column.$name $corner]"
        }
    }

    # Compare with the hand calculation at tt
    lassign [crosscheck::rows $run build/extracted tt] hand rows
    lappend lines "" "Hand calculation" "----------------" ""
    lappend lines "study/handcalc.tcl sums, over the net A of each extracted netlist, the gate\
        capacitance of every device whose gate is on it (oxide plus overlaps, the drain overlap\
        counted twice) and the wiring capacitance that leaves the net. make check fails when a\
        measured figure lies outside 0.7 to 1.3 times the hand figure, so a factor of 2 cannot pass."
    lappend lines "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - figure at tt" "     - gate (fF)" "     - wiring (fF)" "     - hand" \
        "     - measured" "     - measured / hand"
    foreach row $rows {
        set figure [dict get $row figure]
        if {[dict exists $hand $figure]} {
            set gate [format %.1f [dict get $hand $figure gate_fF]]
            set wiring [format %.1f [dict get $hand $figure wiring_fF]]
        } else {
            lassign {"" ""} gate wiring
        }
        lappend lines "   * - $figure" "     - $gate" "     - $wiring" \
            [format "     - %.4g" [dict get $row hand]] "     - [dict get $row measured]" \
            [format "     - %.3f" [dict get $row ratio]]
    }

    lappend lines {*}[results::templates lib $run]
    lappend lines {*}[results::gatefeed $gatefeed_run $base]

    # Report the simulation cost
    set cost [sessions::summary build/sessions.tsv]
    lappend lines "" "Simulation cost" "---------------" ""
    lappend lines [format "The project's own benches ran %d ngspice sessions in %.1f CPU seconds,\
        and the largest session (%s) peaked at %.0f MB." [dict get $cost count] [dict get $cost cpu_s] \
        [dict get $cost largest] [expr {[dict get $cost peak_kB] / 1024.0}]]
    lappend lines ""

    set channel [open $target w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    puts "results: wrote $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh study/results.tcl RUN_FOLDER GATEFEED_RUN_FOLDER GATEFEED_BASE TARGET"
        exit 2
    }
    if {[catch {results::write {*}$argv} message]} {
        puts stderr "results: $message"
        exit 1
    }
}
