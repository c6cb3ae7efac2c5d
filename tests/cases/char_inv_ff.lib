/* char_inv_ff: one inverter in the form that char/char.tcl writes, tables of 3 slews by 4 loads */
library (spine_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : -40.0;
  nom_voltage : 1.95;
  operating_conditions (ff) {
    process : 1.0;
    temperature : -40.0;
    voltage : 1.95;
  }
  default_operating_conditions : ff;
  voltage_map (VDD, 1.95);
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
          values ("0.00707, 0.01855, 0.04214, 0.06566", \
                  "0.01281, 0.02527, 0.04886, 0.07245", \
                  "0.02884, 0.04585, 0.07084, 0.09492");
        }
        rise_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.00644, 0.02177, 0.05376, 0.08568", \
                  "0.01435, 0.02723, 0.05684, 0.08827", \
                  "0.03808, 0.04907, 0.07231, 0.10024");
        }
        cell_fall (spine_inv_unit_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.00574, 0.01421, 0.03157, 0.04893", \
                  "0.0105, 0.01988, 0.03759, 0.0553", \
                  "0.02317, 0.03514, 0.05376, 0.07231");
        }
        fall_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.00427, 0.01435, 0.03563, 0.05684", \
                  "0.01036, 0.01897, 0.03836, 0.05943", \
                  "0.02884, 0.03486, 0.05054, 0.0693");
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
