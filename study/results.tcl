# Study results page
source [file join [file dirname [info script]] .. checks crosscheck.tcl]
source [file join [file dirname [info script]] sessions.tcl]
source [file join [file dirname [info script]] fits.tcl]
source [file join [file dirname [info script]] area.tcl]
source [file join [file dirname [info script]] sizing.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char reader.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char header.tcl]

namespace eval results {
    variable corners {tt ss ff}
    variable kit_cell sky130_fd_sc_hd__clkbuf_16

    # the driver whose input capacitance is held to the hand formula
    variable hand_driver spine_chain4

    # tau in ps and p_inv of the schematic-level probe in "Spine driver study:
    # architecture", section "Fitting p_inv, g and tau"
    variable probe {tt {16.1 0.67} ss {23.2 0.72} ff {12.2 0.62}}
}

# Say which run made the figures
proc results::run_line {run} {
    set report [sizing::report [file join $run report.json]]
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

# Give the kit's tt Liberty file and its LEF file
proc results::kit_views {} {
    set library [file join [header::pdk_root] sky130A libs.ref sky130_fd_sc_hd]
    return [list [file join $library lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
        [file join $library lef sky130_fd_sc_hd.lef]]
}

# Write every drawn cell's area on both terms beside clkbuf_16's
proc results::area {run lefs} {
    variable kit_cell
    set report [sizing::report [file join $run report.json]]
    if {![dict exists $report figures]} {
        error "[file join $run report.json] has no figures"
    }
    set measured {}
    dict for {name value} [dict get $report figures] {
        if {[regexp {^(\w+)\.area_um2$} $name -> cell]} {
            dict set measured $cell $value
        }
    }
    if {![dict size $measured]} {
        error "[file join $run report.json] gives no area_um2 figure"
    }

    # Order the cells with logic first, as the Liberty file lists them
    set order [reader::cells [reader::read lib/spine_tt.lib]]
    foreach cell [lsort [dict keys $measured]] {
        if {$cell ni $order} {
            lappend order $cell
        }
    }

    set lines [list "" "Area" "----" ""]
    lappend lines "signoff reports the area of a cell (CELL.area_um2) as its LEF width times its height.\
        The height of a drawn cell includes half a rail at each edge, so one slice is 3.20 um tall,\
        while the kit's Liberty files give the area of a kit cell on its 2.72 um row. The area on the\
        kit's terms is the width times 2.72 um for each slice, and only that column compares a drawn\
        cell with $kit_cell like for like. For $kit_cell the area with half rails is its LEF width\
        times 3.20 um, and the area on the kit's terms is read from the kit's tt Liberty file, which\
        must agree with its LEF width times 2.72 um. The Liberty and LEF views of this library stay on\
        signoff's terms, because signoff's liberty check holds the Liberty area to the LEF."
    lappend lines "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - cell" "     - slices" "     - width (um)" "     - area_um2, with half rails (um2)" \
        "     - area on the kit's terms (um2)"
    foreach cell $order {
        if {![dict exists $measured $cell]} {
            error "[file join $run report.json] gives no area_um2 of $cell"
        }
        set drawn [area::cell [file join $lefs $cell.lef] $cell]
        set figure [area::same [dict get $measured $cell] [dict get $drawn signoff_um2] $cell]
        lappend lines "   * - $cell" "     - [dict get $drawn slices]" "     - [format %.2f [dict get $drawn width]]" \
            "     - [format %.3f $figure]" "     - [format %.3f [dict get $drawn kit_um2]]"
    }
    set kit [area::kit_cell {*}[results::kit_views] $kit_cell]
    lappend lines "   * - $kit_cell" "     - [dict get $kit slices]" "     - [format %.2f [dict get $kit width]]" \
        "     - [format %.3f [dict get $kit signoff_um2]]" "     - [format %.3f [dict get $kit kit_um2]]"
    return $lines
}

# Write the templates' Liberty figures at each corner
# The delay is read from the tables at an input transition of 60 ps and a
# load of four times the driven pin's capacitance, as the Verilog models are.
proc results::templates {libraries run} {
    variable corners

    # Name the characterisation, which the run's rebuilt check repeated
    set report [sizing::report [file join $run report.json]]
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
    lappend lines "   * - cell" "     - pin" "     - corner" \
        "     - capacitance (fF)" "     - FO4 delay, rise (ps)" "     - FO4 delay, fall (ps)" \
        "     - mean leakage (pW)"
    set trees {}
    foreach corner $corners {
        dict set trees $corner [reader::read [file join $libraries spine_$corner.lib]]
    }
    set drivers [dict keys [sizing::read layout/sizes.tcl]]
    foreach cell [reader::cells [dict get $trees tt]] {
        if {$cell in $drivers} {
            continue
        }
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
                    "     - [format %.3f [expr {$capacitance * 1e3}]]" \
                    "     - [lindex $delays 0]" "     - [lindex $delays 1]" \
                    "     - [format %.1f [expr {[reader::cell_attribute $tree $cell cell_leakage_power] * 1e3}]]"
            }
        }
    }
    return $lines
}

# Write the drivers' sizes, area and input capacitance beside clkbuf_16's
proc results::drivers {run libraries extracted} {
    variable kit_cell
    variable hand_driver
    set sizes [sizing::read layout/sizes.tcl]
    set tree [reader::read [file join $libraries spine_tt.lib]]
    set report [sizing::report [file join $run report.json]]

    set lines [list "" "Drivers" "-------" ""]
    lappend lines "Each driver was sized by the path method from the column's load, clkbuf_16's input\
        capacitance and the 8-pair slice's capacitance a finger pair, all measured at tt, and its\
        sizes are in layout/sizes.tcl. Stage 1 rounds down, so that the input capacitance stays\
        within clkbuf_16's, and every later stage rounds to the nearest pair. spine_inv_large is one\
        stage of chain2's last stage and lies outside that budget by design. Every driver is three\
        slices tall. The area is signoff's area_um2 of the run named above, with half rails, and on\
        the kit's terms (the width times 2.72 um a slice). The input capacitance is that of pin A in\
        lib/spine_tt.lib, charge over swing with the output loaded, averaged over the grid."
    lappend lines "" ".. list-table:: Drivers at tt" "   :header-rows: 1" ""
    lappend lines "   * - driver" "     - N" "     - polarity" "     - stage effort" \
        "     - real pairs" "     - drawn pairs" "     - area_um2 (um2)" "     - kit's terms (um2)" \
        "     - C_in rise (fF)" "     - C_in fall (fF)" "     - C_in (fF)"
    dict for {cell sized} $sizes {
        set name $cell.area_um2
        if {![dict exists $report figures $name]} {
            error "[file join $run report.json] gives no $name"
        }
        set drawn [area::cell [file join lef $cell.lef] $cell]
        set capacitance [lmap attribute {rise_capacitance fall_capacitance capacitance} {
            format %.3f [expr {1e3 * [reader::attribute $tree $cell A $attribute]}]
        }]
        lappend lines "   * - $cell" "     - [dict get $sized N]" \
            "     - [expr {[dict get $sized N] % 2 ? "inverting" : "non-inverting"}]" \
            "     - [format %.3f [dict get $sized h]]" \
            "     - [join [lmap value [dict get $sized real] {format %.2f $value}] {, }]" \
            "     - [join [dict get $sized pairs] {, }]" \
            "     - [format %.3f [area::same [dict get $report figures $name] [dict get $drawn signoff_um2] $cell]]" \
            "     - [format %.3f [dict get $drawn kit_um2]]"
        foreach value $capacitance {
            lappend lines "     - $value"
        }
    }
    set kit [area::kit_cell {*}[results::kit_views] $kit_cell]
    lappend lines "   * - $kit_cell" "     - 2" "     - non-inverting" "     -" "     -" "     -" \
        "     - [format %.3f [dict get $kit signoff_um2]]" "     - [format %.3f [dict get $kit kit_um2]]"
    foreach name {cin_kit_rise_fF cin_kit_fall_fF cin_kit_fF} {
        lappend lines "     - [figure::read $run column.$name tt]"
    }
    lappend lines "" "clkbuf_16's input capacitance is that of the column bench, whose cin_kit_fF is the\
        larger of its two edges. make check fails when any edge of spine_inv1, chain2, chain3 or chain4\
        exceeds it."

    # Hold one driver's input capacitance to the hand formula
    set hand [handcalc::net_load [handcalc::read_netlist [file join $extracted $hand_driver.spice]] A]
    set measured [expr {1e3 * [reader::attribute $tree $hand_driver A capacitance]}]
    set ratio [handcalc::compare $measured [dict get $hand total_fF]]
    lappend lines "" [format "As a hand check, checks/handcalc.tcl sums over the net A of %s's extracted\
        netlist %.2f fF of gate capacitance and %.2f fF of wiring, %.2f fF in all, against %.3f fF in the\
        Liberty file (a ratio of %.3f). make study fails outside 0.7 to 1.3, so a factor of 2 cannot\
        pass." $hand_driver [dict get $hand gate_fF] [dict get $hand wiring_fF] [dict get $hand total_fF] \
        $measured $ratio]
    return $lines
}

# Write the fanout fits, the stage-count table and the H = 64 example
proc results::fits {run} {
    variable corners
    set lines [list "" "Fanout fits" "-----------" ""]
    lappend lines "The fanout bench drives each template from two earlier stages of the same cell, each\
        driving the next and as many further copies of its own pin as the driven stage has load copies,\
        and loads it with 1, 2, 3, 4, 6 and 8 copies of spine_inv_unit (of spine_inv_slice for the\
        8-pair slice). h is the measured load over the measured capacitance of the driven pin, both\
        charge over swing, and the delay is the mean of the rising and falling 50 % delays. A\
        least-squares line d = tau (g h + p) is fitted to the six points. For an inverter g is 1, so\
        tau is the slope and p_inv the intercept over tau. The NAND2 and NOR2 slopes and intercepts\
        are divided by the unit inverter's tau at the same corner, and g and p are the means over\
        pins A and B. The residual is the largest distance of a point from its line, as a share of\
        its delay, and the specification holds it at most 5 %. FO4 delays are read from separate\
        lines through the rising and the falling delays at h = 4. rho is the best stage effort,\
        from p_inv + rho (1 - ln rho) = 0. The figures come from the fanout bench of the run named\
        above, and ``make study`` plots each fit in build/study/."
    lappend lines "" ".. list-table:: Inverter templates" "   :header-rows: 1" ""
    lappend lines "   * - template" "     - corner" "     - C_in (fF)" "     - tau (ps)" "     - p_inv" \
        "     - rho" "     - FO4 rise (ps)" "     - FO4 fall (ps)" "     - residual (%)"
    foreach row [fits::inverter_rows $run] {
        lassign $row case corner capacitance tau p_inv rho rise fall residual
        lappend lines "   * - spine_inv_$case" "     - $corner"
        foreach value [list $capacitance $tau $p_inv $rho $rise $fall $residual] \
                format {%.3f %.2f %.3f %.3f %.1f %.1f %.2f} {
            lappend lines "     - [format $format $value]"
        }
    }

    # Set the slice beside the schematic-level probe
    variable probe
    lappend lines "" "The design document \"Spine driver study: architecture\" (section \"Fitting p_inv, g\
        and tau\") expected extraction to raise p_inv above its schematic-level probe. The table sets\
        that probe beside the extracted 8-pair slice. tau p_inv is the parasitic delay in ps, the\
        intercept of the line."
    lappend lines "" ".. list-table:: 8-pair slice against the schematic-level probe" "   :header-rows: 1" ""
    lappend lines "   * - corner" "     - probe tau (ps)" "     - probe p_inv" "     - probe tau p_inv (ps)" \
        "     - slice tau (ps)" "     - slice p_inv" "     - slice tau p_inv (ps)"
    foreach corner $corners {
        lassign [dict get $probe $corner] probe_tau probe_p
        set tau [figure::read $run fanout.slice_tau_ps $corner]
        set p_inv [figure::read $run fanout.slice_p_inv $corner]
        lappend lines "   * - $corner" "     - $probe_tau" "     - $probe_p" \
            "     - [format %.1f [expr {$probe_tau * $probe_p}]]" "     - [format %.2f $tau]" \
            "     - [format %.3f $p_inv]" "     - [format %.1f [expr {$tau * $p_inv}]]"
    }
    lappend lines "" "Note that h counts the wiring of the driven pin into its capacitance, so wiring on the\
        input raises tau, and p_inv is the parasitic delay over that larger tau."

    lappend lines "" ".. list-table:: NAND2 and NOR2 templates" "   :header-rows: 1" ""
    lappend lines "   * - template" "     - pin" "     - corner" "     - C_in (fF)" "     - g" "     - p" \
        "     - FO4 rise (ps)" "     - FO4 fall (ps)" "     - residual (%)"
    foreach row [fits::gate_rows $run] {
        lassign $row gate pin corner capacitance g p rise fall residual
        lappend lines "   * - spine_${gate}_unit" "     - $pin" "     - $corner"
        foreach value [list $capacitance $g $p $rise $fall $residual] format {%.3f %.3f %.3f %.1f %.1f %.2f} {
            lappend lines [string trimright "     - [fits::cell $format $value]"]
        }
    }

    # Tabulate the best stage count against path effort
    set fitted {}
    foreach corner $corners {
        lappend fitted [figure::read $run fanout.slice_p_inv $corner]
    }
    set columns [concat $solver::columns $fitted]
    lappend lines "" "Best number of stages" "---------------------" ""
    lappend lines "Each entry is the path effort H at which N and N + 1 inverters give the same delay,\
        N (H^(1/N) + p_inv) = (N + 1) (H^(1/(N + 1)) + p_inv), so N stages are best from the entry\
        above up to this one. The first four columns are the p_inv of the table on the slide\
        \"Pragmatic aspects\" of the lecture notes \"Logic Gate Sizing: the method of logical effort\",\
        whose legible first row (4.0, 5.13, 5.48, 5.83) this one matches. The last three use the\
        8-pair slice's fitted p_inv, because the rivals are built from it. The last row gives\
        the best stage effort rho at each column's p_inv."
    lappend lines "" ".. list-table:: Path effort at the boundary from N to N + 1 stages" "   :header-rows: 1" ""
    lappend lines "   * - N"
    foreach value $solver::columns {
        lappend lines "     - p_inv $value"
    }
    foreach corner $corners value $fitted {
        lappend lines "     - $corner, p_inv [format %.3f $value]"
    }
    foreach row [solver::table $columns] {
        lappend lines "   * - [lindex $row 0]"
        foreach value [lrange $row 1 end] {
            lappend lines "     - [format [expr {$value < 100 ? "%.2f" : "%.0f"}] $value]"
        }
    }
    lappend lines "   * - rho"
    foreach value $columns {
        lappend lines "     - [format %.3f [solver::rho $value]]"
    }

    # Recompute the H = 64 example
    lappend lines "" "Driving H = 64" "--------------" ""
    lappend lines "The chapter \"CMOS VLSI Design, chapter 16: Logical Effort & Gate Sizing\" (section\
        \"Driving a Big Load: the Path Method\") and the lecture notes size a chain of inverters for an\
        electrical effort of 64 and find N = 3, a stage effort of 4 and a delay of 15 tau with\
        p_inv = 1. The table repeats that case beside the 8-pair slice's fitted p_inv and tau at\
        each corner, so the delay in ps is a prediction for a chain of slices on an ideal load.\
        The column's own H is [format %.1f [figure::read $run column.H tt]] at tt."
    lappend lines "" ".. list-table:: Chains of N inverters for H = 64" "   :header-rows: 1" ""
    lappend lines "   * - N" "     - stage effort" "     - delay, p_inv 1 (tau)"
    set examples [fits::examples $run]
    dict for {corner example} $examples {
        lappend lines "     - $corner, p_inv [format %.3f [dict get $example p_inv]] (tau)" \
            "     - $corner, tau [format %.2f [dict get $example tau_ps]] ps (ps)"
    }
    set notes [solver::example 64 1 1]
    for {set index 0} {$index < 6} {incr index} {
        set row [lindex $notes $index]
        lappend lines "   * - [dict get $row n]" "     - [format %.3f [dict get $row effort]]" \
            "     - [format %.2f [dict get $row delay_tau]]"
        foreach corner $corners {
            set fitted_row [lindex [dict get $examples $corner rows] $index]
            lappend lines "     - [format %.2f [dict get $fitted_row delay_tau]]" \
                "     - [format %.1f [dict get $fitted_row delay_ps]]"
        }
    }
    lappend lines "   * - best N" "     -" "     - [solver::best $notes]"
    foreach corner $corners {
        set best [solver::best [dict get $examples $corner rows]]
        lappend lines "     - $best" "     - $best"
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
    lappend lines "The column, area and fanout figures below were made by [results::run_line $run]."
    lappend lines "The column bench drives the spine of spine_column64 and the input A of\
        sky130_fd_sc_hd__clkbuf_16 with ideal 100 ps ramps and integrates each source's current\
        between settled states, so the load is charge over swing with the receivers switching."
    lappend lines "load_fF and cin_kit_fF are each the larger of the rising and the falling edge, and H\
        is load_fF over cin_kit_fF."
    lappend lines "" "Column load" "-----------" ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - corner" "     - load, rising (fF)" "     - load, falling (fF)" \
        "     - load_fF" "     - clkbuf_16, rising (fF)" "     - clkbuf_16, falling (fF)" \
        "     - cin_kit_fF" "     - H"
    foreach corner $corners {
        lappend lines "   * - $corner"
        foreach name {load_rise_fF load_fall_fF load_fF cin_kit_rise_fF cin_kit_fall_fF cin_kit_fF H} {
            lappend lines "     - [figure::read $run column.$name $corner]"
        }
    }

    # Compare with the hand calculation at tt
    lassign [crosscheck::rows $run build/extracted tt] hand rows
    lappend lines "" "Hand calculation" "----------------" ""
    lappend lines "checks/handcalc.tcl sums, over the net A of each extracted netlist, the gate\
        capacitance of every device whose gate is on it (oxide plus overlaps, the drain overlap\
        counted twice) and the wiring capacitance that leaves the net. make check fails when a\
        measured figure, each edge on its own or the larger of the two, lies outside 0.7 to 1.3 times\
        the hand figure, so a factor of 2 on either edge cannot pass."
    lappend lines "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - figure at tt" "     - gate (fF)" "     - wiring (fF)" "     - hand" \
        "     - measured" "     - measured / hand"
    foreach row $rows {
        set figure [dict get $row figure]
        set cell [regsub {_(rise|fall)_fF$} $figure _fF]
        if {[dict exists $hand $cell]} {
            set gate [format %.1f [dict get $hand $cell gate_fF]]
            set wiring [format %.1f [dict get $hand $cell wiring_fF]]
        } else {
            lassign {"" ""} gate wiring
        }
        lappend lines "   * - $figure" "     - $gate" "     - $wiring" \
            [format "     - %.4g" [dict get $row hand]] "     - [dict get $row measured]" \
            [format "     - %.3f" [dict get $row ratio]]
    }

    lappend lines {*}[results::area $run lef]
    lappend lines {*}[results::drivers $run lib build/extracted]
    lappend lines {*}[results::templates lib $run]
    lappend lines {*}[results::fits $run]
    lappend lines {*}[results::gatefeed $gatefeed_run $base]

    # Report the simulation cost
    # The characteriser runs in make study only when make lib is out of date
    set cost [sessions::summary build/sessions.tsv]
    set characteriser [llength [lsearch -all -regexp [split [bench::slurp build/sessions.tsv] \n] {^char/}]]
    lappend lines "" "Simulation cost" "---------------" ""
    lappend lines [format "In the make study run that wrote this page, the project's own code ran %d ngspice\
        sessions (%d of them the characteriser's, the rest the benches') in %.1f CPU seconds, and the\
        largest session (%s) peaked at %.0f MB. signoff's own sessions are not counted here." \
        [dict get $cost count] $characteriser [dict get $cost cpu_s] \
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
