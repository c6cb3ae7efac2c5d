/* spine_tt: written by char/char.tcl from ngspice runs on the netlists that signoff extract wrote */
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
    cell_leakage_power : 32.5539;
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
      value : 32.5561;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 32.5517;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00495218;
      rise_capacitance : 0.00497119;
      fall_capacitance : 0.00493317;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00472014;
      rise_capacitance : 0.00472142;
      fall_capacitance : 0.00471885;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("-0.010353, 0.029149, 0.093638", \
                  "-0.040743, -0.001459, 0.059801", \
                  "-0.080352, -0.042249, 0.03027");
        }
        fall_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("0.006445, 0.041215, 0.097827", \
                  "-0.009746, 0.027479, 0.074719", \
                  "-0.027307, 0.021807, 0.089125");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("0.010548, -0.028991, -0.09348", \
                  "0.040901, 0.001616, -0.059643", \
                  "0.080509, 0.042406, -0.030112");
        }
        fall_constraint (spine_gated_chain4_constraint) {
          index_1 ("0.01, 0.12, 0.5");
          index_2 ("0.01, 0.12, 0.5");
          values ("-0.00625, -0.041058, -0.097669", \
                  "0.009904, -0.027321, -0.074562", \
                  "0.027464, -0.021649, -0.088967");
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
          values ("0.192886, 0.205509, 0.222109, 0.245833, 0.273057, 0.299967", \
                  "0.198778, 0.211368, 0.22796, 0.251706, 0.278921, 0.305839", \
                  "0.206527, 0.219156, 0.235752, 0.259496, 0.286696, 0.313613", \
                  "0.221664, 0.234288, 0.250884, 0.27463, 0.301828, 0.328747", \
                  "0.248449, 0.261097, 0.277697, 0.301428, 0.328643, 0.35555", \
                  "0.282461, 0.295087, 0.311699, 0.335431, 0.362648, 0.389561");
        }
        rise_transition (spine_gated_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.0164038, 0.0262126, 0.0432791, 0.0739261, 0.112257, 0.151317", \
                  "0.0165893, 0.0261852, 0.0433086, 0.0739074, 0.112249, 0.151307", \
                  "0.0167519, 0.025983, 0.0433726, 0.0738858, 0.112254, 0.151318", \
                  "0.0167677, 0.0259542, 0.043374, 0.0738831, 0.112252, 0.151317", \
                  "0.0165729, 0.0262072, 0.0433088, 0.0739335, 0.112261, 0.151323", \
                  "0.0165462, 0.0262544, 0.0433302, 0.0739375, 0.112273, 0.151327");
        }
        cell_fall (spine_gated_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.217578, 0.230152, 0.246303, 0.267607, 0.290405, 0.312199", \
                  "0.224988, 0.237587, 0.253717, 0.275026, 0.297825, 0.31962", \
                  "0.236501, 0.249072, 0.26522, 0.286531, 0.309333, 0.331124", \
                  "0.260384, 0.27297, 0.289105, 0.310415, 0.333216, 0.35501", \
                  "0.3105, 0.323037, 0.339192, 0.360502, 0.383305, 0.405095", \
                  "0.382662, 0.395246, 0.411396, 0.432701, 0.455506, 0.477305");
        }
        fall_transition (spine_gated_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.0145692, 0.0234803, 0.0369845, 0.0583476, 0.0843455, 0.110895", \
                  "0.0143055, 0.0235845, 0.0369545, 0.058359, 0.0843199, 0.110888", \
                  "0.0146155, 0.0235732, 0.036949, 0.0583198, 0.0843119, 0.110921", \
                  "0.0142913, 0.0236088, 0.0369292, 0.0583553, 0.0843032, 0.110896", \
                  "0.0147823, 0.0234894, 0.0369683, 0.0583152, 0.0843396, 0.110928", \
                  "0.014581, 0.0235382, 0.0369308, 0.0583882, 0.0843109, 0.110926");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (spine_gated_chain4_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.386452, 0.389643, 0.396845, 0.405479, 0.411654, 0.415355", \
                  "0.385946, 0.389082, 0.396272, 0.404916, 0.41111, 0.414795", \
                  "0.385346, 0.388569, 0.395777, 0.404416, 0.410609, 0.414323", \
                  "0.384849, 0.388067, 0.39527, 0.403904, 0.410093, 0.413818", \
                  "0.384522, 0.387685, 0.394869, 0.40348, 0.409673, 0.413452", \
                  "0.385691, 0.38876, 0.395847, 0.404389, 0.410552, 0.414327");
        }
        fall_power (spine_gated_chain4_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.347918, 0.356424, 0.370092, 0.382515, 0.38983, 0.393945", \
                  "0.347408, 0.355884, 0.369541, 0.381972, 0.389288, 0.393389", \
                  "0.346827, 0.355405, 0.369046, 0.381454, 0.388776, 0.392861", \
                  "0.346453, 0.354893, 0.368547, 0.380973, 0.388291, 0.392352", \
                  "0.346516, 0.35503, 0.36865, 0.381034, 0.388361, 0.392404", \
                  "0.348733, 0.356966, 0.370344, 0.38271, 0.39007, 0.394166");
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
