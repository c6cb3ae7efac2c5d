/* char_inv_ss: one inverter in the form that char/char.tcl writes, tables of 3 slews by 4 loads */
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
          values ("0.01616, 0.0424, 0.09632, 0.15008", \
                  "0.02928, 0.05776, 0.11168, 0.1656", \
                  "0.06592, 0.1048, 0.16192, 0.21696");
        }
        rise_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.01472, 0.04976, 0.12288, 0.19584", \
                  "0.0328, 0.06224, 0.12992, 0.20176", \
                  "0.08704, 0.11216, 0.16528, 0.22912");
        }
        cell_fall (spine_inv_unit_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.01312, 0.03248, 0.07216, 0.11184", \
                  "0.024, 0.04544, 0.08592, 0.1264", \
                  "0.05296, 0.08032, 0.12288, 0.16528");
        }
        fall_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.00976, 0.0328, 0.08144, 0.12992", \
                  "0.02368, 0.04336, 0.08768, 0.13584", \
                  "0.06592, 0.07968, 0.11552, 0.1584");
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
