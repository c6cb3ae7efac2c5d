/* The four spine cells cut to two by two points, with delays that are linear in transition and load */
library (fitcheck_spine) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.80;
  default_operating_conditions : tt;
  lu_table_template (fitcheck_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.3");
    index_2 ("0.001, 0.2");
  }
  cell (spine_inv_unit) {
    pin (A) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.032, 2.022", \
                  "0.09, 2.08");
        }
        cell_fall (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.031, 1.822", \
                  "0.089, 1.88");
        }
      }
    }
  }
  cell (spine_inv_slice) {
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.0186, 0.337", \
                  "0.0766, 0.395");
        }
        cell_fall (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.01845, 0.307", \
                  "0.07645, 0.365");
        }
      }
    }
  }
  cell (spine_nand2_unit) {
    pin (A) {
      direction : input;
      capacitance : 0.0038;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0044;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.054, 2.442", \
                  "0.112, 2.5");
        }
        cell_fall (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.048, 2.237", \
                  "0.106, 2.295");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.046, 2.832", \
                  "0.104, 2.89");
        }
        cell_fall (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.0458, 2.792", \
                  "0.1038, 2.85");
        }
      }
    }
  }
  cell (spine_nor2_unit) {
    pin (A) {
      direction : input;
      capacitance : 0.0044;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0048;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.055, 2.642", \
                  "0.113, 2.7");
        }
        cell_fall (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.068, 3.252", \
                  "0.126, 3.31");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.047, 3.032", \
                  "0.105, 3.09");
        }
        cell_fall (fitcheck_delay) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.2");
          values ("0.054, 3.437", \
                  "0.112, 3.495");
        }
      }
    }
  }
}
