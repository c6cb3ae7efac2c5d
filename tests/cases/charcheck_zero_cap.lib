/* charcheck_inv.lib with a pin capacitance of zero */
library (charcheck_inv) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.80;
  default_operating_conditions : tt;
  lu_table_template (spine_inv_unit_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.001, 0.018, 0.026");
  }
  cell (spine_inv_unit) {
    pin (A) {
      direction : input;
      capacitance : 0.0;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.018, 0.026");
          values ("0.025, 0.12, 0.164", \
                  "0.032, 0.127, 0.171");
        }
        cell_fall (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.018, 0.026");
          values ("0.022, 0.096, 0.1312", \
                  "0.029, 0.104, 0.1386");
        }
      }
    }
  }
}
