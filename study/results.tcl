# Study results page
source [file join [file dirname [info script]] .. checks crosscheck.tcl]
source [file join [file dirname [info script]] sessions.tcl]
source [file join [file dirname [info script]] fits.tcl]
source [file join [file dirname [info script]] area.tcl]
source [file join [file dirname [info script]] sizing.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char reader.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char header.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char corners.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches spine.tcl]
source [file join [file dirname [file normalize [info script]]] pathmethod.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] checks kitcheck.tcl]

namespace eval results {
    variable corners {tt ss ff}
    variable kit_cell sky130_fd_sc_hd__clkbuf_16

    # the driver whose input capacitance is held to the hand formula
    variable hand_driver spine_chain4

    # tau in ps and p_inv of the schematic-level probe in "Spine driver study:
    # architecture", section "Fitting p_inv, g and tau"
    variable probe {tt {16.1 0.67} ss {23.2 0.72} ff {12.2 0.62}}

    # the kit's clock gate, which drives clkbuf_16 where a team gates a column
    variable kit_gate sky130_fd_sc_hd__dlclkp_4

    # input transition of the gated driver's and the kit pair's delays, in ns
    variable gated_slew 0.06

    # kit cells on the column, and their stage counts
    variable kit_stages {sky130_fd_sc_hd__clkbuf_16 2 sky130_fd_sc_hd__buf_16 2}

    # kitcheck's table, written by make check and make study
    variable kitcheck_table build/kitcheck/kitcheck.tsv

    variable config signoff/spine.toml
    variable limits signoff/spine.limits.toml

    # Largest gap between a judged figure that a bench printed and the one
    # recomputed here from its rounded session figures
    variable slack {ratio 2e-4 ps 2e-3 pct 2e-3}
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
    set drivers [concat [dict keys [sizing::read layout/sizes.tcl]] [dict keys [sizing::read_skewed layout/sizes.tcl]] \
        [dict keys [sizing::read_gated layout/sizes.tcl]]]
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

# Give the kit pair's CLK to X delay on each edge from the kit's Liberty file
# dlclkp_4 drives clkbuf_16's pin A, and its output transition is clkbuf_16's
# input transition. Both cells are positive unate, so each edge stays itself.
proc results::kit_pair {path slew load} {
    variable kit_cell
    variable kit_gate
    set gate [kitcheck::liberty $path $kit_gate]
    set buffer [kitcheck::liberty $path $kit_cell]
    set pin_pF [reader::attribute $buffer $kit_cell A capacitance]
    set result [dict create pin_pF $pin_pF]
    foreach edge {rise fall} {
        set first [reader::lookup [reader::table $gate $kit_gate GCLK CLK cell_$edge] $slew $pin_pF]
        set between [reader::lookup [reader::table $gate $kit_gate GCLK CLK ${edge}_transition] $slew $pin_pF]
        set second [reader::lookup [reader::table $buffer $kit_cell X A cell_$edge] $between $load]
        dict set result $edge [dict create gate $first slew $between buffer $second total [expr {$first + $second}]]
    }
    return $result
}

# Write the clock-gated driver's area, input capacitance and delay beside the kit pair's
proc results::gated {run libraries lefs} {
    variable corners
    variable kit_cell
    variable kit_gate
    variable gated_slew
    set gated [sizing::read_gated layout/sizes.tcl]
    set report [sizing::report [file join $run report.json]]

    set lines [list "" "Clock-gated driver" "------------------" ""]
    lappend lines "spine_gated_chain4 folds the clock gate into the spine driver. A latch that is transparent\
        while CLK is low holds GATE, its output drives input B of a NAND2 template whose input A is CLK,\
        and three inverters follow, so GCLK is CLK while the latched GATE is high. A team that gates a\
        column today places $kit_gate ahead of $kit_cell, and that pair is its reference here.\
        Stages 2 to 4 are sized by the path method with G = g_nand2 and H the column's load over the\
        NAND2's A pin, from the figures of layout/sizes.tcl."

    # Sizes and area
    lappend lines "" ".. list-table:: Sizes and area" "   :header-rows: 1" ""
    lappend lines "   * - cell" "     - stage effort" "     - drawn size (pairs)" \
        "     - area_um2 (um2)" "     - kit's terms (um2)"
    dict for {cell sized} $gated {
        set name $cell.area_um2
        if {![dict exists $report figures $name]} {
            error "[file join $run report.json] gives no $name"
        }
        set drawn [area::cell [file join $lefs $cell.lef] $cell]
        lappend lines "   * - $cell" "     - [format %.3f [dict get $sized f]]" \
            "     - NAND2, [join [dict get $sized pairs] {, }]" \
            "     - [format %.3f [area::same [dict get $report figures $name] [dict get $drawn signoff_um2] $cell]]" \
            "     - [format %.3f [dict get $drawn kit_um2]]"
    }
    set kit_um2 0.0
    set kit_signoff_um2 0.0
    foreach cell [list $kit_gate $kit_cell] {
        set kit [area::kit_cell {*}[results::kit_views] $cell]
        lappend lines "   * - $cell" "     -" "     -" "     - [format %.3f [dict get $kit signoff_um2]]" \
            "     - [format %.3f [dict get $kit kit_um2]]"
        set kit_um2 [expr {$kit_um2 + [dict get $kit kit_um2]}]
        set kit_signoff_um2 [expr {$kit_signoff_um2 + [dict get $kit signoff_um2]}]
    }
    lappend lines "   * - the kit pair" "     -" "     -" "     - [format %.3f $kit_signoff_um2]" \
        "     - [format %.3f $kit_um2]"

    # Input capacitance and delay at each corner
    lappend lines "" "The input capacitance is that of each pin in the Liberty file of each corner, charge over\
        swing. The delay is read from the Liberty files at an input transition of\
        [format %.0f [expr {$gated_slew * 1e3}]] ps into the column's load of the run named above\
        (column.load_fF of that corner). The kit pair's delay is the sum of two lookups in the kit's\
        Liberty file of the same corner: $kit_gate from CLK into the capacitance of $kit_cell's pin A,\
        then $kit_cell at $kit_gate's output transition into the column's load. Neither side has the\
        spine's resistance here. The gating bench, which joins both to the column, is a later issue."
    lappend lines "" ".. list-table:: CLK to GCLK into the column's load" "   :header-rows: 1" ""
    lappend lines "   * - cell" "     - corner" "     - C_in CLK (fF)" "     - C_in GATE (fF)" \
        "     - load (fF)" "     - delay, rise (ps)" "     - delay, fall (ps)" "     - ratio to the kit pair, rise" \
        "     - ratio to the kit pair, fall"
    foreach corner $corners {
        set tree [reader::read [file join $libraries spine_$corner.lib]]
        set load_fF [figure::read $run column.load_fF $corner]
        set load [expr {$load_fF / 1e3}]
        set path [kitcheck::library_path $corner]
        set pair [results::kit_pair $path $gated_slew $load]
        set kit_tree [kitcheck::liberty $path $kit_gate]
        dict for {cell sized} $gated {
            set delays {}
            set ratios {}
            foreach edge {rise fall} {
                set delay [reader::lookup [reader::table $tree $cell GCLK CLK cell_$edge] $gated_slew $load]
                lappend delays [format %.1f [expr {$delay * 1e3}]]
                lappend ratios [format %.3f [expr {$delay / [dict get $pair $edge total]}]]
            }
            lappend lines "   * - $cell" "     - $corner" \
                "     - [format %.3f [expr {1e3 * [reader::attribute $tree $cell CLK capacitance]}]]" \
                "     - [format %.3f [expr {1e3 * [reader::attribute $tree $cell GATE capacitance]}]]" \
                "     - [format %.1f $load_fF]" "     - [lindex $delays 0]" "     - [lindex $delays 1]" \
                "     - [lindex $ratios 0]" "     - [lindex $ratios 1]"
        }
        lappend lines "   * - $kit_gate and $kit_cell" "     - $corner" \
            "     - [format %.3f [expr {1e3 * [reader::attribute $kit_tree $kit_gate CLK capacitance]}]]" \
            "     - [format %.3f [expr {1e3 * [reader::attribute $kit_tree $kit_gate GATE capacitance]}]]" \
            "     - [format %.1f $load_fF]" \
            "     - [format %.1f [expr {[dict get $pair rise total] * 1e3}]]" \
            "     - [format %.1f [expr {[dict get $pair fall total] * 1e3}]]" "     -" "     -"
    }

    # Setup and hold beside dlclkp_4's
    lappend lines "" "The setup and hold of GATE against the rising edge of CLK are read from the same Liberty\
        files at two points that both grids hold, with CLK and GATE both at 10 ps and both at 500 ps.\
        A negative setup lets GATE arrive after CLK rises, and a negative hold lets it change before.\
        The characteriser found each by a pass and fail search of GATE's edge against CLK's on the\
        extracted netlist at a light load, and signoff's arcs check simulated one point of each table\
        again in the run named above. Note that the two cells' limits are defined differently, so the\
        columns do not compare like for like. $kit_gate's limits are the kit's, at 10 % of delay\
        degradation, while spine_gated_chain4's are where the latch stops storing the new value, and\
        close to them GCLK is far later than its Liberty delay, as the README describes."
    lappend lines "" ".. list-table:: Setup and hold of GATE (ps)" "   :header-rows: 1" ""
    lappend lines "   * - corner" "     - constraint" "     - GATE edge" \
        "     - spine_gated_chain4, 10 ps" "     - $kit_gate, 10 ps" \
        "     - spine_gated_chain4, 500 ps" "     - $kit_gate, 500 ps"
    foreach corner $corners {
        set tree [reader::read [file join $libraries spine_$corner.lib]]
        set kit_tree [kitcheck::liberty [kitcheck::library_path $corner] $kit_gate]
        foreach type {setup_rising hold_rising} {
            foreach edge {rise fall} {
                set values {}
                foreach slew {0.01 0.5} {
                    dict for {cell sized} $gated {
                        lappend values [reader::lookup [reader::constraint $tree $cell GATE CLK $type ${edge}_constraint] $slew $slew]
                    }
                    lappend values [reader::lookup [reader::constraint $kit_tree $kit_gate GATE CLK $type ${edge}_constraint] $slew $slew]
                }
                lappend lines "   * - $corner" "     - [lindex [split $type _] 0]" "     - $edge"
                foreach value $values {
                    lappend lines "     - [format %.1f [expr {$value * 1e3}]]"
                }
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
    set skewed [sizing::read_skewed layout/sizes.tcl]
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
    lappend lines "" "spine_skew4 gives each stage its own nfet and pfet finger counts, so its sizes are\
        fingers, written n/p for each stage, where a rival's are finger pairs. Its stage effort is the\
        f = (G H)^(1/4) of its sizing, in which G counts each stage's logical effort on the spine's\
        falling edge."
    lappend lines "" ".. list-table:: Drivers at tt" "   :header-rows: 1" ""
    lappend lines "   * - driver" "     - N" "     - polarity" "     - stage effort" \
        "     - real size (pairs, or n/p fingers)" "     - drawn size (pairs, or n/p fingers)" \
        "     - area_um2 (um2)" "     - kit's terms (um2)" \
        "     - C_in rise (fF)" "     - C_in fall (fF)" "     - C_in (fF)"
    set rows {}
    dict for {cell sized} $sizes {
        lappend rows $cell [dict get $sized N] [dict get $sized h] \
            [join [lmap value [dict get $sized real] {format %.2f $value}] {, }] [join [dict get $sized pairs] {, }]
    }
    dict for {cell sized} $skewed {
        foreach key {f real_nfet real_pfet} {
            results::skewed_key $sized $key $cell
        }
        lappend rows $cell [dict get $sized N] [dict get $sized f] \
            [join [lmap n [dict get $sized real_nfet] p [dict get $sized real_pfet] {format %.2f/%.2f $n $p}] {, }] \
            [join [lmap n [dict get $sized nfet] p [dict get $sized pfet] {string cat $n / $p}] {, }]
    }
    foreach {cell count effort real drawn_size} $rows {
        set name $cell.area_um2
        if {![dict exists $report figures $name]} {
            error "[file join $run report.json] gives no $name"
        }
        set drawn [area::cell [file join lef $cell.lef] $cell]
        set capacitance [lmap attribute {rise_capacitance fall_capacitance capacitance} {
            format %.3f [expr {1e3 * [reader::attribute $tree $cell A $attribute]}]
        }]
        lappend lines "   * - $cell" "     - $count" \
            "     - [expr {$count % 2 ? "inverting" : "non-inverting"}]" \
            "     - [format %.3f $effort]" "     - $real" "     - $drawn_size" \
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
        larger of its two edges. make check fails when any edge of [results::series [results::budget]]\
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

# Give one figure of a skewed driver's sizing, which must be there and be numbers
proc results::skewed_key {sized key cell {path layout/sizes.tcl}} {
    if {![dict exists $sized $key]} {
        error "$path: skewed driver $cell has no $key"
    }
    set value [dict get $sized $key]
    if {![llength $value]} {
        error "$path: skewed driver $cell has an empty $key"
    }
    foreach number $value {
        if {![bench::number $number]} {
            error "$path: skewed driver $cell has $key '$value', not numbers"
        }
    }
    return $value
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

# Read the chosen driver from the sign-off configuration's [vars] table
proc results::top {path} {
    return [figure::top $path]
}

# Find the binding spec row of one figure in the limits file
# Only the keys that the page quotes are read, and a stretch row is skipped.
proc results::bar {path figure} {
    variable corners
    set rows {}
    set current {}
    set inside 0
    foreach line [concat [split [bench::slurp $path] \n] {{[end]}}] {
        set line [string trim [regsub {\s+#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend rows $current
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            regexp {^"(.*)"$} $value -> value
            dict set current $key $value
        }
    }
    foreach row $rows {
        if {![dict exists $row figure] || [dict get $row figure] ne $figure
                || ([dict exists $row stretch] && [dict get $row stretch] eq "true")} {
            continue
        }
        if {![dict exists $row name] || ![dict exists $row max] || ![bench::number [dict get $row max]]} {
            error "$path: the spec row of $figure has no name or no numeric max"
        }
        set judged $corners
        if {[dict exists $row corners]} {
            set judged [regexp -all -inline {[a-z]+} [dict get $row corners]]
        }
        return [dict create name [dict get $row name] max [dict get $row max] corners $judged]
    }
    error "$path has no binding spec row of $figure"
}

# Give the bench that measured a cell
# The chosen driver, its tile and clkbuf_16 are taken from the spine bench,
# although the rivals bench runs them too, and every other cell from the
# rivals bench.
proc results::bench_of {cell top} {
    variable kit_cell
    if {$cell in [list $top [spine::tile $top] $kit_cell]} {
        return spine
    }
    return rivals
}

# Give the larger of a rising and a falling figure and its edge
proc results::worse {rise fall} {
    if {$fall > $rise} {
        return [list fall $fall]
    }
    return [list rise $rise]
}

# Give the worse like-edge ratio of two sessions' arrivals at row 63, with its edge
proc results::ratio {own reference} {
    set ratios {}
    foreach edge {rise fall} {
        lappend ratios [expr {double([dict get $own upstream $edge row63_ps])
            / [dict get $reference upstream $edge row63_ps]}]
    }
    return [results::worse {*}$ratios]
}

# Read one session's figures in the shape that spine::judge takes
# A rival that the bench could not measure leaves only a note, which is
# passed on with the error.
proc results::session {run bench short corner} {
    if {[catch {figure::read $run $bench.${short}_inverting $corner} inverting options]} {
        set log [file join $run spec $bench $corner command.log]
        if {[file exists $log]} {
            foreach {-> cell reason} [regexp -all -inline -line {^note: (\S+) not measured: (.*)$} [bench::slurp $log]] {
                if {![catch {spine::short $cell} name] && $name eq $short} {
                    append inverting " ($cell was not measured: $reason)"
                }
            }
        }
        return -options $options $inverting
    }
    if {$inverting ni {0 1}} {
        error "$bench.${short}_inverting at $corner is '$inverting', not 0 or 1"
    }
    set session [dict create inverting $inverting]
    foreach drive $spine::drives {
        set quantities {row0_ps row63_ps skew_ps slew_far_ps}
        if {$drive eq "upstream"} {
            lappend quantities tree63_ps
        }
        foreach edge {rise fall} {
            foreach quantity $quantities {
                dict set session $drive $edge $quantity \
                    [figure::read $run $bench.${short}_${drive}_${edge}_$quantity $corner]
            }
        }
    }
    foreach edge {rise fall} {
        dict set session cin_fF $edge [figure::read $run $bench.${short}_cin_${edge}_fF $corner]
    }
    return $session
}

# Gather what every row of the comparison needs from one run
# The area does not depend on the corner, so it is taken here once.
proc results::context {run extracted {sizes layout/sizes.tcl}} {
    variable config
    variable kit_stages
    set drivers [sizing::read $sizes]
    set skewed [sizing::read_skewed $sizes]
    set report [sizing::report [file join $run report.json]]
    set areas {}
    foreach cell [concat [dict keys $drivers] [dict keys $skewed]] {
        set drawn [area::cell [file join lef $cell.lef] $cell]
        if {[dict exists $report figures $cell.area_um2]} {
            area::same [dict get $report figures $cell.area_um2] [dict get $drawn signoff_um2] $cell
        }
        dict set areas $cell [dict get $drawn kit_um2]
    }
    foreach cell [dict keys $kit_stages] {
        dict set areas $cell [results::kit_area $cell]
    }
    return [dict create run $run top [results::top $config] sizes_path $sizes sizes $drivers \
        skewed $skewed netlist [file join $extracted spine_column64.spice] areas $areas]
}

# Give a kit cell's area on the kit's terms, read once a process
# Cutting a cell out of the kit's Liberty file takes about 0.4 s, and the
# kit's views do not change while the page is written.
proc results::kit_area {cell} {
    variable kit_areas
    if {![info exists kit_areas] || ![dict exists $kit_areas $cell]} {
        dict set kit_areas $cell [dict get [area::kit_cell {*}[results::kit_views] $cell] kit_um2]
    }
    return [dict get $kit_areas $cell]
}

# Read a session once for all the rows of one corner
proc results::cached {store run bench short corner} {
    upvar 1 $store sessions
    if {![dict exists $sessions $bench $short]} {
        dict set sessions $bench $short [results::session $run $bench $short $corner]
    }
    return [dict get $sessions $bench $short]
}

# Give one cell's figures on the column at one corner
proc results::row {context cell corner {store ""}} {
    variable kit_cell
    variable kit_stages
    variable slack
    if {$store eq ""} {
        set sessions {}
    } else {
        upvar 1 $store sessions
    }
    dict with context {}
    set short [spine::short $cell]
    set bench [results::bench_of $cell $top]

    # Judge the cell against the clkbuf_16 of its own bench
    set own [results::cached sessions $run $bench $short $corner]
    set reference [results::cached sessions $run $bench [spine::short $kit_cell] $corner]
    set others {}
    if {[string match spine_* $cell] && [spine::drawn_tile $cell]} {
        set tile [spine::tile $cell]
        lappend others [results::cached sessions $run [results::bench_of $tile $top] [spine::short $tile] $corner]
    }
    set judged [spine::judge $own $reference $others]
    set skew_from [expr {abs([dict get $judged skew_ps]) > abs([dict get [spine::judge $own $reference {}] skew_ps])
        ? "tile" : "joined"}]
    lassign [results::ratio $own $reference] ratio_edge ratio

    # Judge it against clkbuf_16 extracted with resistance, a kit cell on its own such netlist
    set reference_rc [results::cached sessions $run $bench [spine::short $kit_cell]_rc $corner]
    set own_rc $own
    if {[dict exists $kit_stages $cell]} {
        set own_rc [results::cached sessions $run $bench ${short}_rc $corner]
    }
    lassign [results::ratio $own_rc $reference_rc] ratio_rc_edge ratio_rc

    # Hold the figures that the bench judged to the ones recomputed here
    if {$cell ne $kit_cell} {
        set prefix [expr {$cell eq $top ? "" : "${short}_"}]
        foreach {name value unit} [list kit_ratio $ratio ratio kit_ratio_rc $ratio_rc ratio \
                skew_ps [dict get $judged skew_ps] ps slew_far_ps [dict get $judged slew_far_ps] ps \
                duty_pct [dict get $judged duty_pct] pct] {
            set printed [figure::read $run $bench.$prefix$name $corner]
            if {abs($printed - $value) > [dict get $slack $unit]} {
                error "$bench.$prefix$name at $corner is $printed, but the session figures give [format %.4f $value]"
            }
        }
    }

    # Count the stages
    if {[dict exists $sizes $cell]} {
        set stages [dict get $sizes $cell N]
    } elseif {[dict exists $skewed $cell]} {
        set stages [dict get $skewed $cell N]
    } elseif {[dict exists $kit_stages $cell]} {
        set stages [dict get $kit_stages $cell]
    } else {
        error "[dict get $context sizes_path] has no driver $cell"
    }

    # Predict a rival's arrival against the ramp drive's mean
    set ramp [expr {([dict get $own ramp rise row63_ps] + [dict get $own ramp fall row63_ps]) / 2.0}]
    set predicted ""
    set error ""
    if {[dict exists $sizes $cell]} {
        set predicted [dict get [pathmethod::predict $run $cell $corner $sizes_path $netlist] delay_ps]
        set error [expr {100.0 * ($predicted / $ramp - 1.0)}]
    }

    # Predict a skewed driver edge by edge against the ramp drive's own edge
    set edges {}
    if {[dict exists $skewed $cell]} {
        set prediction [pathmethod::skew_predict $run $cell $corner $sizes_path $netlist]
        foreach edge {rise fall} {
            set value [dict get $prediction ${edge}_ps]
            dict set edges $edge [dict create predicted $value \
                error [expr {100.0 * ($value / [dict get $own ramp $edge row63_ps] - 1.0)}]]
        }
    }

    lassign [results::worse [dict get $own upstream rise row63_ps] [dict get $own upstream fall row63_ps]] \
        arrival_edge arrival
    lassign [results::worse [dict get $own upstream rise tree63_ps] [dict get $own upstream fall tree63_ps]] \
        tree_edge tree
    return [dict create cell $cell short $short bench $bench stages $stages \
        inverting [dict get $own inverting] \
        cin [tcl::mathfunc::max [dict get $own cin_fF rise] [dict get $own cin_fF fall]] \
        area [dict get $areas $cell] \
        rise [dict get $own upstream rise row63_ps] fall [dict get $own upstream fall row63_ps] \
        arrival $arrival arrival_edge $arrival_edge tree $tree tree_edge $tree_edge \
        skew [dict get $judged skew_ps] skew_from $skew_from slew [dict get $judged slew_far_ps] \
        charge [figure::read $run $bench.${short}_charge_pC $corner] \
        ratio $ratio ratio_edge $ratio_edge ratio_rc $ratio_rc ratio_rc_edge $ratio_rc_edge \
        rc_rise [dict get $own_rc upstream rise row63_ps] rc_fall [dict get $own_rc upstream fall row63_ps] \
        duty [dict get $judged duty_pct] ramp $ramp predicted $predicted error $error edges $edges]
}

# Give every driver's row and the kit cells' at one corner
proc results::rows {context corner} {
    variable kit_stages
    set rows {}
    set sessions {}
    foreach cell [concat [dict keys [dict get $context sizes]] [dict keys [dict get $context skewed]] \
            [dict keys $kit_stages]] {
        lappend rows [results::row $context $cell $corner sessions]
    }
    return $rows
}

# Write one corner's comparison table
proc results::column_table {rows corner} {
    set lines [list "" ".. list-table:: Drivers on the column at $corner" "   :header-rows: 1" ""]
    lappend lines "   * - cell" "     - stages" "     - polarity" "     - C_in (fF)" \
        "     - area, kit's terms (um2)" "     - row 63, spine rising (ps)" \
        "     - row 63, spine falling (ps)" "     - from upstream input, worse edge (ps)" \
        "     - skew (ps)" "     - far-end slew (ps)" "     - charge per cycle (pC)" \
        "     - ratio to clkbuf_16" "     - ratio to clkbuf_16 with resistance" "     - duty (%)" \
        "     - path method (ps)" "     - path method error (%)"
    foreach row $rows {
        dict with row {}
        lappend lines "   * - $cell" "     - $stages" \
            "     - [expr {$inverting ? "inverting" : "non-inverting"}]" \
            "     - [format %.2f $cin]" "     - [format %.3f $area]" \
            "     - [format %.1f $rise]" "     - [format %.1f $fall]" \
            "     - [format %.1f $tree] ($tree_edge)" "     - [format %.1f $skew]" \
            "     - [format %.1f $slew]" "     - [format %.3f $charge]" \
            "     - [format %.3f $ratio] ($ratio_edge)" \
            "     - [format %.3f $ratio_rc] ($ratio_rc_edge)" "     - [format %.1f $duty]"
        if {[dict size $edges]} {
            lappend lines [format "     - %.1f / %.1f" [dict get $edges rise predicted] [dict get $edges fall predicted]] \
                [format "     - %+.1f / %+.1f" [dict get $edges rise error] [dict get $edges fall error]]
        } else {
            lappend lines [string trimright "     - [fits::cell %.1f $predicted]"] \
                [string trimright "     - [fits::cell %+.1f $error]"]
        }
    }
    return $lines
}

# Pick one cell's row
proc results::find {rows cell} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell} {
            return $row
        }
    }
    error "no row of $cell"
}

# Join words into a list that reads as English
proc results::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Give the drivers sized within clkbuf_16's input budget
proc results::budget {} {
    return [concat [dict keys $sizing::rivals] [dict keys $sizing::skewed]]
}

# State the study's answer from the rows at every corner
# Every driver is compared with clkbuf_16 extracted with resistance, as it
# is itself, and bar is the binding row of that ratio. signoff's bar is the
# row against its capacitance-only netlist of clkbuf_16.
proc results::answer {all bar signoff_bar top} {
    variable corners
    variable kit_cell

    # Find the fastest driver within the input budget at each corner
    set budget [results::budget]
    set winners {}
    foreach corner $corners {
        set best ""
        foreach row [dict get $all $corner] {
            if {[dict get $row cell] ni $budget} {
                continue
            }
            if {$best eq "" || [dict get $row ratio_rc] < [dict get $best ratio_rc]} {
                set best $row
            }
        }
        if {$best eq ""} {
            error "no driver of [join $budget {, }] was measured at $corner"
        }
        dict set winners $corner $best
    }
    set names [lsort -unique [lmap corner $corners {dict get $winners $corner cell}]]
    if {[llength $names] == 1} {
        set winner [lindex $names 0]
        set stages [dict get $winners tt stages]
        set first "Of the drivers within clkbuf_16's input budget, $winner has the lowest ratio\
            to clkbuf_16 with resistance at every corner, so [expr {$winner in [dict keys $sizing::skewed]
                ? "a chain of $stages stages skewed toward the spine's falling edge wins"
                : "$stages balanced stages win"}] on this column."
    } else {
        set first "Of the drivers within clkbuf_16's input budget, the lowest ratio to clkbuf_16 with resistance is\
            [results::series [lmap corner $corners {format "%s's at %s" [dict get $winners $corner cell] $corner}]]."
    }

    # Set the tt winner beside clkbuf_16 on its worse edge
    set best [dict get $winners tt]
    set kit [results::find [dict get $all tt] $kit_cell]
    set edge [dict get $best ratio_rc_edge]
    set own [dict get $best $edge]
    set theirs [dict get $kit rc_$edge]
    set gap [expr {$theirs - $own}]
    set spine_edge [expr {$edge eq "rise" ? "rising" : "falling"}]
    set second [format "At tt its worse edge is the spine's %s edge, where it reaches row 63 %.1f ps %s than\
        clkbuf_16 with resistance (%.1f against %.1f ps, a ratio of %.3f), for %.1f times clkbuf_16's area on the kit's terms\
        (%.1f against %.1f um2) and %.2f times its charge per cycle (%.3f against %.3f pC)." \
        $spine_edge [expr {abs($gap)}] [expr {$gap >= 0 ? "earlier" : "later"}] $own $theirs \
        [dict get $best ratio_rc] [expr {[dict get $best area] / [dict get $kit area]}] \
        [dict get $best area] [dict get $kit area] [expr {[dict get $best charge] / [dict get $kit charge]}] \
        [dict get $best charge] [dict get $kit charge]]

    # Name the best driver of clkbuf_16's polarity when the winner inverts
    set polarity {}
    if {[dict get $best inverting] != [dict get $kit inverting]} {
        set alike ""
        foreach row [dict get $all tt] {
            if {[dict get $row cell] in $budget && [dict get $row inverting] == [dict get $kit inverting]
                    && ($alike eq "" || [dict get $row ratio_rc] < [dict get $alike ratio_rc])} {
                set alike $row
            }
        }
        set polarity "[dict get $best cell] inverts and clkbuf_16 does not, so it can take clkbuf_16's place only\
            where the tree above can absorb the inversion."
        if {$alike ne ""} {
            append polarity [format " Of the drivers of clkbuf_16's polarity, %s has the lowest ratio at tt (%.3f)." \
                [dict get $alike cell] [dict get $alike ratio_rc]]
        }
    }

    # Note a driver outside the input budget that beats the winner at tt
    set outside {}
    foreach row [dict get $all tt] {
        if {[string match spine_* [dict get $row cell]] && [dict get $row cell] ni $budget
                && [dict get $row ratio_rc] < [dict get $best ratio_rc]} {
            lappend outside [format "%s has a lower ratio still (%.3f at tt), but its input of %.1f fF is %.1f\
                times clkbuf_16's, outside the budget that the drivers were sized to." [dict get $row cell] \
                [dict get $row ratio_rc] [dict get $row cin] [expr {[dict get $row cin] / [dict get $kit cin]}]]
        }
    }

    # Hold the chosen driver to the binding bar
    set met {}
    set missed {}
    set quoted {}
    foreach corner [dict get $bar corners] {
        set ratio [dict get [results::find [dict get $all $corner] $top] ratio_rc]
        lappend quoted [format "%.3f at %s" $ratio $corner]
        if {$ratio <= [dict get $bar max]} {
            lappend met $corner
        } else {
            lappend missed $corner
        }
    }
    if {![llength $missed]} {
        set verdict "meets the bar at every corner"
    } elseif {![llength $met]} {
        set verdict "misses the bar at every corner"
    } else {
        set verdict "meets the bar at [results::series $met] and misses it at [results::series $missed]"
    }
    set third "The specification's binding row [dict get $bar name] holds spine.kit_ratio_rc at most\
        [dict get $bar max] at [results::series [dict get $bar corners]]. The chosen driver $top has a ratio\
        of [results::series $quoted], so it $verdict."

    # Quote the row against signoff's netlist, which stands open
    set quoted [lmap corner [dict get $signoff_bar corners] {
        format "%.3f at %s" [dict get [results::find [dict get $all $corner] $top] ratio] $corner
    }]
    set fourth "Against signoff's netlist of clkbuf_16, which has no wire resistance, the same arrivals give\
        [results::series $quoted], held at most [dict get $signoff_bar max] by the binding row\
        [dict get $signoff_bar name]. That row stands open in signoff/pending, because signoff cannot extract\
        a kit cell with resistance, and the row above stands in for it."
    return [list $first $second {*}$polarity {*}$outside $third $fourth]
}

# Write clkbuf_16 three ways: the kit's table, signoff's netlist and the
# netlist with resistance, at one point of each corner's table and on the column
proc results::reference {run table_path} {
    variable corners
    variable kit_cell
    if {![file isfile $table_path]} {
        error "no kitcheck table at $table_path; run checks/kitcheck.tcl"
    }
    set lines [split [string trim [bench::slurp $table_path]] \n]
    set header [split [lindex $lines 0] \t]
    set points {}
    set missed {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "$table_path: the line '$line' does not have [llength $header] fields"
        }
        set row {}
        foreach name $header value $fields {
            dict set row $name $value
        }
        if {[dict get $row verdict] ne "pass"} {
            lappend missed [format "%s's %s at %s (%.3f)" [dict get $row cell] [dict get $row edge] \
                [dict get $row corner] [dict get $row ratio]]
        }
        if {[dict get $row cell] eq $kit_cell} {
            foreach name {transition_ps load_fF table_ps rc_ps signoff_ps ratio} {
                if {![bench::number [dict get $row $name]]} {
                    error "$table_path: $name of $kit_cell is '[dict get $row $name]', not a number"
                }
            }
            dict set points [dict get $row corner] [dict get $row edge] $row
        }
    }
    foreach corner $corners {
        foreach edge {cell_rise cell_fall} {
            if {![dict exists $points $corner $edge]} {
                error "$table_path has no $edge of $kit_cell at $corner"
            }
        }
    }
    set stamp [clock format [file mtime $table_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

    set lines [list "" "clkbuf_16 three ways" "--------------------" ""]
    lappend lines "signoff extracts the kit's cells with capacitance only, while every drawn cell is extracted\
        with resistance. The project therefore extracts clkbuf_16 itself from the kit's Magic view with the\
        commands that signoff runs on the drawn cells (layout/kit_rc.tcl), and the binding row against the\
        kit takes that netlist. The table sets it beside signoff's netlist and the kit's own Liberty\
        tables, at one point of each corner's table (checks/kitcheck.tcl, whose table was written at\
        $stamp in the make run that wrote this page) and on the column (arrival at row 63 from the\
        upstream stage, in the spine bench of the run named above). Rise and fall are the output's\
        edges at the table point and the spine's on the column."
    lappend lines "" ".. list-table:: clkbuf_16 at a table point and on the column" "   :header-rows: 1" ""
    lappend lines "   * - corner" "     - netlist" "     - table point" "     - rise (ps)" "     - fall (ps)" \
        "     - row 63, spine rising (ps)" "     - row 63, spine falling (ps)"
    set gaps {}
    foreach corner $corners {
        set rise [dict get $points $corner cell_rise]
        set fall [dict get $points $corner cell_fall]
        set point [format "%.1f ps, %.1f fF" [dict get $rise transition_ps] [dict get $rise load_fF]]
        foreach {netlist key short} [list "kit's Liberty table" table_ps "" "signoff's" signoff_ps clkbuf_16 \
                "with resistance" rc_ps clkbuf_16_rc] {
            lappend lines "   * - $corner" "     - $netlist" "     - $point" \
                "     - [format %.1f [dict get $rise $key]]" "     - [format %.1f [dict get $fall $key]]"
            if {$short eq ""} {
                lappend lines "     -" "     -"
            } else {
                foreach edge {rise fall} {
                    lappend lines "     - [format %.1f [figure::read $run spine.${short}_upstream_${edge}_row63_ps $corner]]"
                }
            }
        }
        dict set gaps $corner [list [dict get $rise ratio] [dict get $fall ratio]]
    }
    lassign [dict get $gaps ss] rise fall
    lappend lines "" [format "At ss the netlist with resistance is %.0f %% and %.0f %% faster than the kit's ss\
        table on the rising and falling output, a gap as large as the one for which signoff's netlist is set\
        aside, so ratios at ss are kinder to clkbuf_16 than those at tt and ff. checks/kitcheck.tcl holds each\
        edge within 0.9 to 1.1 of the table at tt and 0.8 to 1.2 at ss and ff." \
        [expr {100.0 * (1.0 - $rise)}] [expr {100.0 * (1.0 - $fall)}]]
    if {[llength $missed]} {
        lappend lines "" "The same check holds buf_16 and dlclkp_4 to their own tables. Outside their bands lie\
            [results::series $missed], each a row in signoff/pending."
    }
    return $lines
}

# Gather the context and every corner's rows once for the sections that share them
proc results::gather {run extracted} {
    variable corners
    set context [results::context $run $extracted]
    set all {}
    foreach corner $corners {
        dict set all $corner [results::rows $context $corner]
    }
    return [dict create context $context all $all]
}

# Write the drivers on the column, a table a corner, with the H = 64 example and the answer
proc results::column {run extracted {gathered {}}} {
    variable corners
    variable kit_cell
    variable limits
    if {![dict size $gathered]} {
        set gathered [results::gather $run $extracted]
    }
    set context [dict get $gathered context]
    set all [dict get $gathered all]
    set top [dict get $context top]
    set bar [results::bar $limits spine.kit_ratio_rc]
    set signoff_bar [results::bar $limits spine.kit_ratio]

    set lines [list "" "Drivers on the column" "---------------------" ""]
    lappend lines [format "The spine and rivals benches run one driver in each ngspice session, joined at A to\
        the same extracted netlist of spine_column64. Each session runs twice, with A driven first by an\
        upstream stage of %d %s in parallel and then by a %g ps ramp, over a window of %g ns that holds one\
        rising and one falling edge. The driver and the column are on separate supplies, so the driver's own\
        charge is measured apart from the receivers'. The tile of each rival (the driver abutted to the column\
        as drawn) runs as a session of its own. Every figure is named by the edge of the spine, and because\
        the receivers invert, each row's output moves the other way. The spine bench runs %s, its tile and\
        %s, and the rivals bench runs every driver, every tile, sky130_fd_sc_hd__buf_16 and %s again. Each\
        kit cell runs twice, on signoff's netlist and on the project's extraction with resistance, so every\
        ratio is taken against the %s sessions of the same bench. The figures were made by %s." \
        $spine::copies $spine::upstream [expr {$spine::ramp * 1e3}] $spine::window $top $kit_cell $kit_cell \
        $kit_cell [results::run_line $run]]
    set from_tile {}
    set from_joined {}
    foreach corner $corners {
        foreach row [dict get $all $corner] {
            if {[string match spine_* [dict get $row cell]] && [spine::drawn_tile [dict get $row cell]]} {
                lappend from_[dict get $row skew_from] "[dict get $row cell] at $corner"
            }
        }
    }
    set skew_text [expr {[llength $from_joined]
        ? "The skew of a driver that has a tile is its tile's, except for [results::series $from_joined]."
        : "In this run the skew of every driver that has a tile is its tile's."}]
    lappend lines "" "A tile feeds its receivers through the column's own rails from the driver's end, while the\
        joined netlist gives the column a supply of its own, so the far rows of a tile switch later. $skew_text\
        On the joined netlist the met2 spine adds tens of ohms to the hundreds of each receiver's own gate\
        feed, so there the far and near rows switch within a few ps of each other."
    lappend lines "" "Both kit cells are buffers of two stages. A drawn cell's area is given on the kit's terms\
        (the width times 2.72 um a slice) and a kit cell's is its Liberty area, so you can compare the two\
        like for like. The tables take their columns from the bench figures below, in which S is a cell's\
        short name (chain4, clkbuf_16), D the drive (upstream or ramp) and E the spine's edge (rise or fall)."
    lappend lines "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - column" "     - figure"
    foreach {column meaning} {
        "C_in" "the larger of S_cin_rise_fF and S_cin_fall_fF, the charge into A over the swing on the ramp drive"
        "row 63, spine rising and falling" "S_upstream_E_row63_ps, from 50 % of A to 50 % of row 63's receiver output on the upstream drive"
        "from upstream input" "S_upstream_E_tree63_ps on the edge where it is larger, measured from the upstream stage's own input, so it charges a driver for its input capacitance"
        "skew" "S_D_E_skew_ps (row 63 less row 0) of the largest size with its sign, over both edges, both drives and the tile, so a negative skew means that row 63 switches first"
        "far-end slew" "the largest S_D_E_slew_far_ps, 20 to 80 % at the gate of row 63's receiver, over the same sessions"
        "charge per cycle" "S_charge_pC, the charge of the driver's own supply over one rising and one falling edge, with the spine's charge and without the receivers'"
        "ratio to clkbuf_16" "the larger of the two like-edge ratios of S_upstream_E_row63_ps to clkbuf_16's on signoff's netlist, with the edge that sets it"
        "ratio to clkbuf_16 with resistance" "the same to clkbuf_16 extracted with resistance (S_kit_ratio_rc), where a kit cell is taken on its own such netlist"
        "duty" "S_duty_pct, the difference of S_upstream_rise_row63_ps and S_upstream_fall_row63_ps over their mean, as an absolute value in %"
        "path method" "pathmethod::predict from the drawn pairs and the 8-pair slice's fitted tau and p_inv at that corner, every stage tau (h + p_inv) and row 63's receiver one stage more. For spine_skew4 it is pathmethod::skew_predict from the drawn nfet and pfet fingers and the slice's rising and falling lines at that corner, one figure for each spine edge, written rising / falling"
        "path method error" "the prediction over the mean of S_ramp_rise_row63_ps and S_ramp_fall_row63_ps, less 1. For spine_skew4 each edge's prediction over S_ramp_E_row63_ps of the same edge, less 1, written rising / falling"
    } {
        lappend lines "   * - $column" "     - $meaning"
    }
    foreach corner $corners {
        lappend lines {*}[results::column_table [dict get $all $corner] $corner]
    }

    # Set the H = 64 example beside the measured chains
    set examples [fits::examples $run]
    set chains {}
    foreach {cell count} $sizing::rivals {
        if {$count in {3 4}} {
            dict set chains $count $cell
        }
    }
    lappend lines "" "The H = 64 example of the fanout fits predicts an ideal chain on an ideal load, while the\
        measured arrival also holds the extracted spine, row 63's receiver and the rounding of the drawn\
        sizes. The measured figure is the mean of the ramp drive's two row-63 arrivals."
    lappend lines "" ".. list-table:: H = 64 example against the measured chains" "   :header-rows: 1" ""
    lappend lines "   * - corner"
    dict for {count cell} $chains {
        lappend lines "     - N = $count, predicted (ps)" "     - $cell, measured (ps)"
    }
    foreach corner $corners {
        lappend lines "   * - $corner"
        dict for {count cell} $chains {
            set predicted ""
            foreach example [dict get $examples $corner rows] {
                if {[dict get $example n] == $count} {
                    set predicted [dict get $example delay_ps]
                }
            }
            if {$predicted eq ""} {
                error "the H = 64 example at $corner has no chain of $count stages"
            }
            set measured [dict get [results::find [dict get $all $corner] $cell] ramp]
            lappend lines "     - [format %.1f $predicted]" "     - [format %.1f $measured]"
        }
    }

    lappend lines "" [join [results::answer $all $bar $signoff_bar $top]]
    return $lines
}

# Name the run that a sizes file was written from, as its own header gives it
proc results::sizes_source {path} {
    if {[regexp -line {^# Generated by study/sizing\.tcl from (.+) \(make sizes\)\.$} [bench::slurp $path] -> source]} {
        return $source
    }
    return "a run that $path does not name"
}

# Write what the skew costs against the balanced chain of the same stage count
proc results::skew_cost {run extracted {gathered {}}} {
    variable corners
    variable kit_cell
    if {![dict size $gathered]} {
        set gathered [results::gather $run $extracted]
    }
    set context [dict get $gathered context]
    set all [dict get $gathered all]
    set skewed [dict get $context skewed]
    set path [dict get $context sizes_path]
    if {![dict size $skewed]} {
        error "$path has no skewed driver, so the cost of the skew cannot be given"
    }
    set kit_bench [results::bench_of $kit_cell [dict get $context top]]
    set kit_short [spine::short $kit_cell]_rc

    # Take clkbuf_16's charge from its session with resistance when the bench printed one
    set charges {}
    set fallback {}
    foreach corner $corners {
        if {[catch {figure::read $run $kit_bench.${kit_short}_charge_pC $corner} charge]} {
            if {![string match "*has no figure*" $charge]} {
                error $charge
            }
            set charge [dict get [results::find [dict get $all $corner] $kit_cell] charge]
            lappend fallback $corner
        }
        dict set charges $corner $charge
    }

    set lines [list "" "Cost of the skew" "----------------" ""]
    dict for {cell sized} $skewed {
        set count [dict get $sized N]
        set balanced ""
        foreach {rival stages} $sizing::rivals {
            if {$stages == $count} {
                set balanced $rival
            }
        }
        if {$balanced eq ""} {
            error "no balanced rival has the $count stages of $cell"
        }
        foreach key {factors real_nfet real_pfet rise_ps fall_ps duty_pct} {
            results::skewed_key $sized $key $cell $path
        }

        lappend lines "The stages of $cell are skewed toward the spine's falling edge, the edge on which a\
            balanced chain loses most to clkbuf_16, which trades duty for speed on that edge. The table sets\
            its duty, its area on the kit's terms and its charge per cycle beside those of $balanced, the\
            balanced chain of $count stages, and of clkbuf_16 extracted with resistance, at every corner. The\
            duty and both ratios are those of the tables above, and clkbuf_16 is the reference of both\
            ratios, so its row has none. The figures were made by [results::run_line $run]."
        if {[llength $fallback]} {
            lappend lines "" "The $kit_bench bench printed no charge for clkbuf_16 with resistance\
                ([results::series $fallback]), so its charge there is that of its session on signoff's netlist\
                (clkbuf_16_charge_pC)."
        } else {
            lappend lines "" "clkbuf_16's charge is that of its session with resistance in the $kit_bench bench\
                (clkbuf_16_rc_charge_pC)."
        }
        lappend lines "" ".. list-table:: $cell against $balanced and clkbuf_16 with resistance" "   :header-rows: 1" ""
        lappend lines "   * - corner" "     - cell" "     - duty (%)" "     - area, kit's terms (um2)" \
            "     - charge per cycle (pC)" "     - ratio to clkbuf_16" "     - ratio to clkbuf_16 with resistance"
        foreach corner $corners {
            set rows [dict get $all $corner]
            foreach name [list $cell $balanced] {
                set row [results::find $rows $name]
                lappend lines "   * - $corner" "     - $name" "     - [format %.1f [dict get $row duty]]" \
                    "     - [format %.3f [dict get $row area]]" "     - [format %.3f [dict get $row charge]]" \
                    "     - [format %.3f [dict get $row ratio]] ([dict get $row ratio_edge])" \
                    "     - [format %.3f [dict get $row ratio_rc]] ([dict get $row ratio_rc_edge])"
            }
            set kit [results::find $rows $kit_cell]
            lappend lines "   * - $corner" "     - $kit_cell with resistance" \
                "     - [format %.1f [sizing::duty [dict get $kit rc_rise] [dict get $kit rc_fall]]]" \
                "     - [format %.3f [dict get $kit area]]" "     - [format %.3f [dict get $charges $corner]]" \
                "     -" "     -"
        }

        # Sum up at tt
        set own [results::find [dict get $all tt] $cell]
        set other [results::find [dict get $all tt] $balanced]
        set kit [results::find [dict get $all tt] $kit_cell]
        lappend lines "" [format "At tt %s gives you a ratio to clkbuf_16 with resistance of %.3f against %.3f for\
            %s, and a ratio to signoff's netlist of %.3f against %.3f. For that it has a duty of %.1f %% against\
            %.1f %% (%.1f %% for clkbuf_16 with resistance), %.2f times the area of %s and %.2f times its charge\
            per cycle." $cell [dict get $own ratio_rc] [dict get $other ratio_rc] $balanced [dict get $own ratio] \
            [dict get $other ratio] [dict get $own duty] [dict get $other duty] \
            [sizing::duty [dict get $kit rc_rise] [dict get $kit rc_fall]] \
            [expr {[dict get $own area] / [dict get $other area]}] $balanced \
            [expr {[dict get $own charge] / [dict get $other charge]}]]

        # Set the committed sizing beside the run
        lappend lines "" "The skew factors (pfet over nfet fingers of each stage) are a design decision and are\
            committed in $path, which study/sizing.tcl wrote from [results::sizes_source $path]. `make sizes`\
            writes the finger counts from the committed factors, so if you change a factor, run it and redraw\
            the driver. Stage 1 rounds both counts down, to keep the input within clkbuf_16's, and the later\
            stages round to the nearest finger."
        lappend lines "" ".. list-table:: $cell in $path" "   :header-rows: 1" ""
        lappend lines "   * - stage" "     - skew factor" "     - nfet fingers, real" "     - nfet fingers, drawn" \
            "     - pfet fingers, real" "     - pfet fingers, drawn"
        set stage 0
        foreach factor [dict get $sized factors] real_n [dict get $sized real_nfet] n [dict get $sized nfet] \
                real_p [dict get $sized real_pfet] p [dict get $sized pfet] {
            incr stage
            lappend lines "   * - $stage" "     - $factor" "     - [format %.2f $real_n]" "     - $n" \
                "     - [format %.2f $real_p]" "     - $p"
        }
        lappend lines "" "The sizing predicts the driver's own stages up to the spine from the 8-pair slice's\
            rising and falling lines at tt, so its arrivals leave out the upstream stage's edge and row 63's\
            receiver, which the measured arrivals hold. It takes its ratio and duty from those arrivals against\
            the clkbuf_16 arrivals that it was given, and the measured ratio is that of the upstream arrivals at\
            row 63 against clkbuf_16 with resistance in this run."
        lappend lines "" ".. list-table:: $cell as sized against this run at tt" "   :header-rows: 1" ""
        lappend lines "   * - figure" "     - $path" "     - this run"
        set figures [list \
            "arrival, spine rising (ps)" [format %.1f [dict get $sized rise_ps]] [format %.1f [dict get $own rise]] \
            "arrival, spine falling (ps)" [format %.1f [dict get $sized fall_ps]] [format %.1f [dict get $own fall]]]
        foreach {edge name} {rise rising fall falling} {
            lappend figures "clkbuf_16 with resistance, spine $name (ps)" \
                [format %.1f [results::sizes_value $path kit_${edge}_ps]] [format %.1f [dict get $kit rc_$edge]]
        }
        lappend figures "larger ratio to clkbuf_16 with resistance" [format %.4f [dict get $sized ratio]] \
                [format %.4f [dict get $own ratio_rc]] \
            "duty (%)" [format %.1f [dict get $sized duty_pct]] [format %.1f [dict get $own duty]]
        foreach {name predicted measured} $figures {
            lappend lines "   * - $name" "     - $predicted" "     - $measured"
        }
    }
    return $lines
}

# Read one variable of a sizes file's namespace
proc results::sizes_value {path name} {
    set interpreter [interp create -safe]
    set status [catch {
        $interpreter eval [bench::slurp $path]
        $interpreter eval [list set sizes::$name]
    } value]
    interp delete $interpreter
    if {$status} {
        error "$path gives no $name: $value"
    }
    if {![bench::number $value]} {
        error "$path gives $name as '$value', not a number"
    }
    return $value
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
    set gathered [results::gather $run build/extracted]
    lappend lines {*}[results::column $run build/extracted $gathered]
    lappend lines {*}[results::skew_cost $run build/extracted $gathered]
    lappend lines {*}[results::gated $run lib lef]
    lappend lines {*}[results::reference $run $results::kitcheck_table]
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
