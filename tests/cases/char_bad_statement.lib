/* char_bad_statement: the area attribute has no colon */
library (spine_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (small_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.06, 0.25");
    index_2 ("0.0005, 0.004, 0.012, 0.02");
  }
  cell (spine_inv_unit) {
    area 8.96;
    pin (A) {
      direction : input;
      capacitance : 0.00265;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (small_delay) {
          index_1 ("0.01, 0.06, 0.25");
          index_2 ("0.0005, 0.004, 0.012, 0.02");
          values ("0.0101, 0.0265, 0.0602, 0.0938", \
                  "0.0183, 0.0361, 0.0698, 0.1035", \
                  "0.0412, 0.0655, 0.1012, 0.1356");
        }
      }
    }
  }
}
