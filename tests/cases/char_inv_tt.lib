/* char_inv_tt: one inverter in the form that char/char.tcl writes, tables of 3 slews by 4 loads */
library (spine_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.80;
  operating_conditions (tt) {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.80;
  }
  default_operating_conditions : tt;
  voltage_map (VDD, 1.80);
  voltage_map (VSS, 0.0);
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  lu_table_template (spine_inv_unit_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.06, 0.25");
    index_2 ("0.0005, 0.004, 0.012, 0.02");
  }
  power_lut_template (spine_inv_unit_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.06, 0.25");
    index_2 ("0.0005, 0.004, 0.012, 0.02");
  }
  cell (spine_inv_unit) {
    area : 8.96;
    cell_leakage_power : 0.0123;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 0.0101;
    }
    leakage_power () {
      when : "A";
      value : 0.0145;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00265;
      rise_capacitance : 0.00262;
      fall_capacitance : 0.00268;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_inv_unit_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.0101, 0.0265, 0.0602, 0.0938", \
                  "0.0183, 0.0361, 0.0698, 0.1035", \
                  "0.0412, 0.0655, 0.1012, 0.1356");
        }
        rise_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.0092, 0.0311, 0.0768, 0.1224", \
                  "0.0205, 0.0389, 0.0812, 0.1261", \
                  "0.0544, 0.0701, 0.1033, 0.1432");
        }
        cell_fall (spine_inv_unit_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.0082, 0.0203, 0.0451, 0.0699", \
                  "0.015, 0.0284, 0.0537, 0.079", \
                  "0.0331, 0.0502, 0.0768, 0.1033");
        }
        fall_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.0061, 0.0205, 0.0509, 0.0812", \
                  "0.0148, 0.0271, 0.0548, 0.0849", \
                  "0.0412, 0.0498, 0.0722, 0.099");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_inv_unit_energy) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.0021, 0.0022, 0.0023, 0.0024", \
                  "0.0025, 0.0025, 0.0026, 0.0027", \
                  "0.0034, 0.0033, 0.0033, 0.0034");
        }
        fall_power (spine_inv_unit_energy) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.0011, 0.0012, 0.0012, 0.0013", \
                  "0.0016, 0.0016, 0.0017, 0.0017", \
                  "0.0027, 0.0026, 0.0026, 0.0027");
        }
      }
    }
  }
}
