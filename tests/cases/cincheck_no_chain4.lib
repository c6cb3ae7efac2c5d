/* The spine drivers without spine_chain4 */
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
  cell (spine_inv1) {
    pin (A) {
      direction : input;
      capacitance : 0.007605;
      rise_capacitance : 0.00762;
      fall_capacitance : 0.00759;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (spine_chain2) {
    pin (A) {
      direction : input;
      capacitance : 0.00759;
      rise_capacitance : 0.00761;
      fall_capacitance : 0.00757;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (spine_chain3) {
    pin (A) {
      direction : input;
      capacitance : 0.007615;
      rise_capacitance : 0.00763;
      fall_capacitance : 0.0076;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (spine_skew4) {
    pin (A) {
      direction : input;
      capacitance : 0.007595;
      rise_capacitance : 0.007625;
      fall_capacitance : 0.007565;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (spine_gated_chain4) {
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.007125;
      rise_capacitance : 0.00715;
      fall_capacitance : 0.0071;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK & M0";
    }
  }
  cell (spine_inv_large) {
    pin (A) {
      direction : input;
      capacitance : 0.06995;
      rise_capacitance : 0.0701;
      fall_capacitance : 0.0698;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
