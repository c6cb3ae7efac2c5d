/* spine_ff: written by char/char.tcl from ngspice runs on the netlists that signoff extract wrote */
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
    cell_leakage_power : 8.04629;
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
      value : 8.05499;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 8.03759;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00503761;
      rise_capacitance : 0.00505152;
      fall_capacitance : 0.0050237;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00466998;
      rise_capacitance : 0.00467338;
      fall_capacitance : 0.00466659;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("-0.007227, 0.020127, 0.040206", \
                  "-0.025785, 0.006224, 0.030634", \
                  "-0.033424, 0.003703, 0.045042");
        }
        fall_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("0.005664, 0.034754, 0.077824", \
                  "-0.001376, 0.031583, 0.06481", \
                  "0.006734, 0.057251, 0.109297");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("0.007422, -0.019969, -0.040049", \
                  "0.025943, -0.006067, -0.030476", \
                  "0.033582, -0.003546, -0.044884");
        }
        fall_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("-0.005469, -0.034597, -0.077666", \
                  "0.001534, -0.031426, -0.064652", \
                  "-0.006576, -0.057093, -0.109139");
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
          values ("0.145028, 0.15551, 0.169676, 0.190747, 0.215449, 0.240023", \
                  "0.149692, 0.160164, 0.17434, 0.195419, 0.220113, 0.244682", \
                  "0.156342, 0.166825, 0.181, 0.202072, 0.226773, 0.251345", \
                  "0.167726, 0.178185, 0.192326, 0.213418, 0.238112, 0.262679", \
                  "0.182577, 0.193068, 0.207241, 0.228332, 0.253025, 0.277592", \
                  "0.195419, 0.205925, 0.220087, 0.241161, 0.265852, 0.290426");
        }
        rise_transition (spine_gated_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.013688, 0.0217274, 0.0370931, 0.0650059, 0.0999755, 0.135444", \
                  "0.0135605, 0.021839, 0.0370629, 0.0649446, 0.0999435, 0.135424", \
                  "0.0135559, 0.021689, 0.0371049, 0.0649952, 0.0999703, 0.135441", \
                  "0.0138862, 0.0217561, 0.0370213, 0.0650181, 0.0999809, 0.135447", \
                  "0.0133779, 0.0216856, 0.037112, 0.0649759, 0.0999602, 0.135436", \
                  "0.01387, 0.0218205, 0.0371119, 0.0650338, 0.099988, 0.13545");
        }
        cell_fall (spine_gated_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.173573, 0.183254, 0.19552, 0.211121, 0.227419, 0.24277", \
                  "0.180171, 0.189851, 0.202116, 0.217719, 0.234014, 0.249366", \
                  "0.190751, 0.200427, 0.212696, 0.228301, 0.244598, 0.259949", \
                  "0.213126, 0.222764, 0.234997, 0.250612, 0.266907, 0.282255", \
                  "0.257091, 0.266742, 0.278982, 0.294597, 0.310893, 0.326245", \
                  "0.317535, 0.327201, 0.339452, 0.355072, 0.371375, 0.386729");
        }
        fall_transition (spine_gated_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.01247, 0.0195572, 0.0291014, 0.0439599, 0.061798, 0.0801055", \
                  "0.0124755, 0.0195524, 0.0291101, 0.04396, 0.0617982, 0.0801074", \
                  "0.0124303, 0.0195692, 0.0290536, 0.0439487, 0.0617905, 0.0800872", \
                  "0.0126853, 0.0192731, 0.0292017, 0.0438491, 0.0617761, 0.0801129", \
                  "0.012539, 0.0192797, 0.0292224, 0.0439154, 0.0617813, 0.0801273", \
                  "0.012574, 0.019461, 0.0292534, 0.043981, 0.0618191, 0.0801089");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (spine_gated_chain4_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.456067, 0.457074, 0.46342, 0.472705, 0.48015, 0.484986", \
                  "0.455437, 0.456455, 0.462716, 0.471994, 0.479435, 0.484267", \
                  "0.454851, 0.45581, 0.462148, 0.471433, 0.478875, 0.483715", \
                  "0.454185, 0.455335, 0.46165, 0.470917, 0.478356, 0.483206", \
                  "0.45548, 0.456369, 0.462533, 0.471703, 0.479099, 0.483945", \
                  "0.460369, 0.461238, 0.467337, 0.476394, 0.483749, 0.488602");
        }
        fall_power (spine_gated_chain4_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.421785, 0.422071, 0.435015, 0.448189, 0.456392, 0.461024", \
                  "0.421087, 0.421356, 0.434297, 0.447484, 0.455667, 0.460299", \
                  "0.420653, 0.420909, 0.433811, 0.447062, 0.455253, 0.459882", \
                  "0.420953, 0.420905, 0.43396, 0.447155, 0.455338, 0.459964", \
                  "0.423029, 0.422931, 0.435805, 0.448925, 0.457131, 0.461814", \
                  "0.429932, 0.429543, 0.441928, 0.454879, 0.463177, 0.467944");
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
