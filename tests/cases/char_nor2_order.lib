/* char_nor2_order: a NOR2 whose pins are listed B, A, Y, with the arc from B first */
library (spine_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (spine_nor2_unit_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.25");
    index_2 ("0.0005, 0.02");
  }
  cell (spine_nor2_unit) {
    area : 11.26;
    pin (B) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0030;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.25");
          index_2 ("0.0005, 0.02");
          values ("0.02, 0.20", \
                  "0.06, 0.24");
        }
        cell_fall (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.25");
          index_2 ("0.0005, 0.02");
          values ("0.01, 0.10", \
                  "0.03, 0.12");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.25");
          index_2 ("0.0005, 0.02");
          values ("0.03, 0.21", \
                  "0.07, 0.25");
        }
        cell_fall (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.25");
          index_2 ("0.0005, 0.02");
          values ("0.01, 0.11", \
                  "0.03, 0.13");
        }
      }
    }
  }
}
