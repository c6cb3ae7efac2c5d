# Liberty writer

namespace eval liberty {}

# Format a list of numbers as one quoted Liberty row
proc liberty::row {values} {
    return "\"[join [lmap value $values {format %.6g $value}] {, }]\""
}

# Write one table group at the given indent
proc liberty::table {kind template slews loads rows indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{" \
        "$pad  index_1 ([liberty::row $slews]);" \
        "$pad  index_2 ([liberty::row $loads]);"]
    set body [lmap row $rows {liberty::row $row}]
    lappend lines "$pad  values ([join $body ", \\\n$pad          "]);" "$pad\}"
    return $lines
}

# Give the Liberty `when` of one static state
proc liberty::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Give the text of one corner's library
# Each cell in cells is a dict with area, function, output, sense, inputs,
# slews, loads, capacitance (pin -> {rise fall}), arcs (pin -> tables) and
# leakage (a list of {state watts}). A clock-gated cell adds gate (its
# clock, enable and node names) and constraints (slews, then rise and fall,
# each with setup and hold rows in ns).
proc liberty::text {library corner cells} {
    dict with corner {}
    set lines [list "/* $library: written by char/char.tcl from ngspice runs on the netlists that signoff extract wrote */" \
        "library ($library) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1mA\";" \
        "  leakage_power_unit : \"1nW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  capacitive_load_unit (1, pf);" \
        "  nom_process : 1.0;" \
        "  nom_temperature : [format %.1f $temp];" \
        "  nom_voltage : [format %.2f $vdd];" \
        "  operating_conditions ($name) \{" \
        "    process : 1.0;" \
        "    temperature : [format %.1f $temp];" \
        "    voltage : [format %.2f $vdd];" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  voltage_map (VDD, [format %.2f $vdd]);" \
        "  voltage_map (VSS, 0.0);"]
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : 50.0;" \
            "  output_threshold_pct_$edge : 50.0;" \
            "  slew_lower_threshold_pct_$edge : 20.0;" \
            "  slew_upper_threshold_pct_$edge : 80.0;"
    }
    lappend lines "  slew_derate_from_library : 1.0;" \
        "  default_cell_leakage_power : 0.0;" \
        "  default_fanout_load : 1.0;" \
        "  default_inout_pin_cap : 0.0;" \
        "  default_input_pin_cap : 0.0;" \
        "  default_output_pin_cap : 0.0;" \
        "  default_leakage_power_density : 0.0;"

    # one template pair a cell, since every cell has its own load axis
    dict for {cell entry} $cells {
        set slews [dict get $entry slews]
        set loads [dict get $entry loads]
        foreach {group suffix} {lu_table_template delay power_lut_template energy} {
            lappend lines "  $group (${cell}_$suffix) \{" \
                "    variable_1 : input_net_transition;" \
                "    variable_2 : total_output_net_capacitance;" \
                "    index_1 ([liberty::row $slews]);" \
                "    index_2 ([liberty::row $loads]);" \
                "  \}"
        }
        if {[dict exists $entry constraints]} {
            set grid [dict get $entry constraints slews]
            lappend lines "  lu_table_template (${cell}_constraint) \{" \
                "    variable_1 : related_pin_transition;" \
                "    variable_2 : constrained_pin_transition;" \
                "    index_1 ([liberty::row $grid]);" \
                "    index_2 ([liberty::row $grid]);" \
                "  \}"
        }
    }

    dict for {cell entry} $cells {
        lappend lines {*}[liberty::cell $cell $entry $vdd]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Give the lines of one cell group
proc liberty::cell {cell entry vdd} {
    dict with entry {}
    set total 0.0
    foreach item $leakage {
        set total [expr {$total + [lindex $item 1]}]
    }
    set lines [list "  cell ($cell) \{" \
        "    area : [format %.4f $area];" \
        "    cell_leakage_power : [format %.6g [expr {$total / [llength $leakage] * 1e9}]];"]
    if {[info exists gate]} {
        lappend lines "    clock_gating_integrated_cell : \"latch_posedge\";"
    }
    lappend lines \
        "    pg_pin (VDD) \{" \
        "      pg_type : primary_power;" \
        "      voltage_name : VDD;" \
        "    \}" \
        "    pg_pin (VSS) \{" \
        "      pg_type : primary_ground;" \
        "      voltage_name : VSS;" \
        "    \}"
    foreach item $leakage {
        lassign $item state watts
        lappend lines "    leakage_power () \{" \
            "      when : \"[liberty::when $state]\";" \
            "      value : [format %.6g [expr {$watts * 1e9}]];" \
            "      related_pg_pin : VDD;" \
            "    \}"
    }
    foreach pin $inputs {
        lassign [dict get $capacitance $pin] rise fall
        lappend lines "    pin ($pin) \{" \
            "      direction : input;"
        if {[info exists gate] && $pin eq [dict get $gate clock]} {
            lappend lines "      clock : true;" "      clock_gate_clock_pin : true;"
        }
        if {[info exists gate] && $pin eq [dict get $gate enable]} {
            lappend lines "      clock_gate_enable_pin : true;"
        }
        lappend lines \
            "      related_power_pin : VDD;" \
            "      related_ground_pin : VSS;" \
            "      capacitance : [format %.6g [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [format %.6g $rise];" \
            "      fall_capacitance : [format %.6g $fall];"
        if {[info exists gate] && $pin eq [dict get $gate enable]} {
            lappend lines {*}[liberty::constraints $cell [dict get $gate clock] $constraints]
        }
        lappend lines "    \}"
    }
    lappend lines "    pin ($output) \{" \
        "      direction : output;"
    if {[info exists gate]} {
        lappend lines "      clock_gate_out_pin : true;" "      state_function : \"$function\";"
    } else {
        lappend lines "      function : \"$function\";"
    }
    lappend lines \
        "      related_power_pin : VDD;" \
        "      related_ground_pin : VSS;" \
        "      max_capacitance : [format %.6g [lindex $loads end]];"
    foreach pin [dict keys $arcs] {
        set tables [dict get $arcs $pin]
        lappend lines "      timing () \{" \
            "        related_pin : \"$pin\";" \
            "        timing_sense : $sense;" \
            "        timing_type : combinational;"
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            lappend lines {*}[liberty::table $kind ${cell}_delay $slews $loads [dict get $tables $kind] 8]
        }
        lappend lines "      \}" \
            "      internal_power () \{" \
            "        related_pin : \"$pin\";"
        foreach kind {rise_power fall_power} {
            lappend lines {*}[liberty::table $kind ${cell}_energy $slews $loads [dict get $tables $kind] 8]
        }
        lappend lines "      \}"
    }
    lappend lines "    \}"
    if {[info exists gate]} {
        lappend lines {*}[liberty::latch $gate]
    }
    lappend lines "  \}"
    return $lines
}

# Give the setup and hold groups of a clock-gated cell's enable pin
# A rising GATE gives the rise_constraint tables and a falling one the
# fall_constraint tables.
proc liberty::constraints {cell clock constraints} {
    set slews [dict get $constraints slews]
    set lines {}
    foreach {type kind} {setup_rising setup hold_rising hold} {
        lappend lines "      timing () \{" \
            "        related_pin : \"$clock\";" \
            "        timing_type : $type;"
        foreach edge {rise fall} {
            lappend lines {*}[liberty::table ${edge}_constraint ${cell}_constraint $slews $slews \
                [dict get $constraints $edge $kind] 8]
        }
        lappend lines "      \}"
    }
    return $lines
}

# Give the internal pin and statetable of a latch that is open while the clock is low
proc liberty::latch {gate} {
    dict with gate {}
    return [list "    pin ($node) \{" \
        "      direction : internal;" \
        "      internal_node : \"$node\";" \
        "    \}" \
        "    statetable (\"$clock $enable\", \"$node\") \{" \
        "      table : \"L L : - : L, L H : - : H, H - : - : N\";" \
        "    \}"]
}
