/* spine_ss: written by char/char.tcl from ngspice runs on the netlists that signoff extract wrote */
library (spine_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.60;
  operating_conditions (ss) {
    process : 1.0;
    temperature : 100.0;
    voltage : 1.60;
  }
  default_operating_conditions : ss;
  voltage_map (VDD, 1.60);
  voltage_map (VSS, 0.0);
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  lu_table_template (spine_gated_chain4_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
  }
  power_lut_template (spine_gated_chain4_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
  }
  lu_table_template (spine_gated_chain4_constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.12, 0.5");
    index_2 ("0.01, 0.12, 0.5");
  }
  cell (spine_gated_chain4) {
    area : 238.4640;
    cell_leakage_power : 175.458;
    clock_gating_integrated_cell : "latch_posedge";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!CLK&!GATE";
      value : 175.457;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 175.46;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0048497;
      rise_capacitance : 0.00487485;
      fall_capacitance : 0.00482455;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004787;
      rise_capacitance : 0.00478618;
      fall_capacitance : 0.00478783;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("-0.014259, 0.031713, 0.142188", \
                  "-0.054274, -0.011349, 0.096527", \
                  "-0.134199, -0.097966, 0.010775");
        }
        fall_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("0.009375, 0.0503, 0.12786", \
                  "-0.015495, 0.024741, 0.095136", \
                  "-0.064394, -0.017623, 0.072378");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("0.014454, -0.031555, -0.14203", \
                  "0.054432, 0.011506, -0.096369", \
                  "0.134356, 0.098124, -0.010617");
        }
        fall_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("-0.009179, -0.050142, -0.127703", \
                  "0.015653, -0.024583, -0.094978", \
                  "0.064552, 0.017781, -0.072221");
        }
      }
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK&M0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.1;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (spine_gated_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.283937, 0.30164, 0.324349, 0.355696, 0.390827, 0.425312", \
                  "0.291569, 0.309253, 0.331964, 0.36332, 0.398449, 0.43294", \
                  "0.300963, 0.318658, 0.341368, 0.372717, 0.407844, 0.442335", \
                  "0.31933, 0.337024, 0.359739, 0.391092, 0.426215, 0.460712", \
                  "0.357798, 0.375496, 0.39821, 0.429562, 0.464693, 0.499177", \
                  "0.418197, 0.435877, 0.4586, 0.489959, 0.525096, 0.559584");
        }
        rise_transition (spine_gated_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.0231547, 0.0361103, 0.0583423, 0.0968952, 0.145132, 0.194432", \
                  "0.0231201, 0.0359851, 0.0583786, 0.0968659, 0.145118, 0.194447", \
                  "0.0230997, 0.0360725, 0.0583351, 0.0968859, 0.145123, 0.19444", \
                  "0.02324, 0.0361629, 0.0583645, 0.0969051, 0.145118, 0.194421", \
                  "0.0232522, 0.0361684, 0.0583686, 0.0969079, 0.145129, 0.194418", \
                  "0.0230473, 0.0359674, 0.0584106, 0.0968852, 0.145136, 0.194456");
        }
        cell_fall (spine_gated_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.305422, 0.323094, 0.346469, 0.377995, 0.412264, 0.445287", \
                  "0.313257, 0.33091, 0.354292, 0.385819, 0.42009, 0.45312", \
                  "0.325129, 0.342836, 0.366197, 0.397727, 0.431996, 0.465038", \
                  "0.34956, 0.367259, 0.390628, 0.422156, 0.456426, 0.489474", \
                  "0.403063, 0.420775, 0.444134, 0.475662, 0.509932, 0.542983", \
                  "0.488993, 0.506654, 0.530032, 0.561561, 0.595834, 0.628884");
        }
        fall_transition (spine_gated_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.0199814, 0.0331008, 0.0537397, 0.0869446, 0.127571, 0.169021", \
                  "0.0197968, 0.0330815, 0.0536951, 0.08696, 0.127554, 0.169025", \
                  "0.0201676, 0.0331582, 0.0536693, 0.0869173, 0.127574, 0.169041", \
                  "0.0201261, 0.0331127, 0.0536551, 0.0869393, 0.127568, 0.169041", \
                  "0.0201452, 0.0331331, 0.0536484, 0.0869342, 0.127571, 0.169041", \
                  "0.0199584, 0.0331272, 0.0537589, 0.086964, 0.127579, 0.169022");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (spine_gated_chain4_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.305499, 0.309294, 0.315689, 0.322359, 0.326553, 0.325712", \
                  "0.305168, 0.308923, 0.315317, 0.321986, 0.326219, 0.325681", \
                  "0.304812, 0.308561, 0.314957, 0.321626, 0.325879, 0.325843", \
                  "0.304347, 0.308147, 0.314543, 0.321212, 0.325528, 0.326234", \
                  "0.303978, 0.307756, 0.314141, 0.320785, 0.325096, 0.326799", \
                  "0.303971, 0.307679, 0.314015, 0.320619, 0.324958, 0.327322");
        }
        fall_power (spine_gated_chain4_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.271089, 0.279362, 0.290981, 0.30135, 0.30759, 0.314053", \
                  "0.270784, 0.279013, 0.290661, 0.301034, 0.307253, 0.313463", \
                  "0.270409, 0.278681, 0.290304, 0.300683, 0.306873, 0.312667", \
                  "0.269903, 0.278158, 0.289806, 0.30018, 0.306327, 0.311421", \
                  "0.269431, 0.277712, 0.289328, 0.299697, 0.3058, 0.309946", \
                  "0.269607, 0.277796, 0.289309, 0.299636, 0.305735, 0.309245");
        }
      }
    }
    pin (M0) {
      direction : internal;
      internal_node : "M0";
    }
    statetable ("CLK GATE", "M0") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
  }
}
