/* spine_ss: written by char/char.tcl from ngspice runs on the netlists that signoff extract wrote */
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
  lu_table_template (spine_inv_unit_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
  }
  power_lut_template (spine_inv_unit_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
  }
  lu_table_template (spine_inv_slice_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
  }
  power_lut_template (spine_inv_slice_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
  }
  lu_table_template (spine_nand2_unit_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
  }
  power_lut_template (spine_nand2_unit_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
  }
  lu_table_template (spine_nor2_unit_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
  }
  power_lut_template (spine_nor2_unit_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
  }
  cell (spine_inv_unit) {
    area : 8.9600;
    cell_leakage_power : 1.41897;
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
      value : 0.00700879;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 2.83092;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00315289;
      rise_capacitance : 0.00315313;
      fall_capacitance : 0.00315266;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.026;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0319696, 0.0465018, 0.067556, 0.109114, 0.150499, 0.205601", \
                  "0.0392577, 0.0539049, 0.0751547, 0.116914, 0.158393, 0.213563", \
                  "0.0513433, 0.06567, 0.0869098, 0.128774, 0.170332, 0.225568", \
                  "0.0688585, 0.0888055, 0.111164, 0.152896, 0.194465, 0.249744", \
                  "0.0911315, 0.121751, 0.155933, 0.206154, 0.24758, 0.302713", \
                  "0.113414, 0.158419, 0.209525, 0.284785, 0.342557, 0.405575");
        }
        rise_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0303893, 0.0507167, 0.0813072, 0.142555, 0.203822, 0.285521", \
                  "0.0302248, 0.0506898, 0.0813047, 0.142556, 0.203826, 0.285524", \
                  "0.0344745, 0.0517657, 0.0812541, 0.142554, 0.203826, 0.285524", \
                  "0.0507961, 0.0640073, 0.087685, 0.143256, 0.20382, 0.285524", \
                  "0.0786313, 0.0979651, 0.120236, 0.163201, 0.214062, 0.288493", \
                  "0.119422, 0.148709, 0.180982, 0.229148, 0.269244, 0.328895");
        }
        cell_fall (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0323955, 0.0460796, 0.0658554, 0.104821, 0.143609, 0.195247", \
                  "0.0397819, 0.0537509, 0.0738175, 0.113053, 0.151956, 0.203673", \
                  "0.0519656, 0.0658242, 0.0860269, 0.125477, 0.164503, 0.216316", \
                  "0.0720163, 0.0901788, 0.111133, 0.150656, 0.189795, 0.241718", \
                  "0.101739, 0.128796, 0.159741, 0.206233, 0.245313, 0.297233", \
                  "0.141174, 0.180305, 0.225351, 0.293161, 0.346279, 0.405006");
        }
        fall_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0253918, 0.042815, 0.0689645, 0.121274, 0.173593, 0.243352", \
                  "0.0253064, 0.0428027, 0.0689635, 0.121275, 0.173594, 0.243353", \
                  "0.027707, 0.0431828, 0.0689381, 0.121276, 0.173593, 0.243353", \
                  "0.0399016, 0.0522486, 0.0732125, 0.121539, 0.173591, 0.243354", \
                  "0.0618931, 0.0789345, 0.0991389, 0.136983, 0.181079, 0.245257", \
                  "0.0953109, 0.119397, 0.147264, 0.190469, 0.226403, 0.277879");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_inv_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.00732332, 0.00742534, 0.00747748, 0.00751226, 0.00752556, 0.00752996", \
                  "0.00711378, 0.00725557, 0.0073562, 0.00743725, 0.00747195, 0.00749133", \
                  "0.00700008, 0.00712307, 0.00723749, 0.00735078, 0.00740543, 0.00744132", \
                  "0.00697437, 0.00703932, 0.00712596, 0.00724251, 0.00731186, 0.00736535", \
                  "0.00713764, 0.00711894, 0.00712976, 0.00718209, 0.00723329, 0.00728506", \
                  "0.00765526, 0.00753865, 0.00744357, 0.00736288, 0.00733895, 0.00733608");
        }
        fall_power (spine_inv_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("-0.000697238, -0.000584355, -0.000525641, -0.00048948, -0.000475934, -0.000467455", \
                  "-0.000974127, -0.000795988, -0.000670788, -0.000575741, -0.000537264, -0.000511613", \
                  "-0.00117861, -0.000992337, -0.000830416, -0.000685146, -0.000618891, -0.000572248", \
                  "-0.00132667, -0.00118498, -0.00102818, -0.000846261, -0.00074859, -0.000673935", \
                  "-0.00132859, -0.00127578, -0.0011838, -0.00102957, -0.000921704, -0.000825306", \
                  "-0.0010222, -0.00109475, -0.00111567, -0.00107582, -0.00101533, -0.000940428");
        }
      }
    }
  }
  cell (spine_inv_slice) {
    area : 18.8160;
    cell_leakage_power : 11.3377;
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
      value : 0.0459612;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 22.6294;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0199198;
      rise_capacitance : 0.0199215;
      fall_capacitance : 0.0199181;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_inv_slice_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0259022, 0.0413414, 0.0635802, 0.107464, 0.151096, 0.201874", \
                  "0.0334364, 0.0488677, 0.0713505, 0.115468, 0.159198, 0.210036", \
                  "0.0448845, 0.0609149, 0.083244, 0.127441, 0.171248, 0.222146", \
                  "0.0591284, 0.0828951, 0.107665, 0.151519, 0.195319, 0.246251", \
                  "0.0767159, 0.112629, 0.150521, 0.204439, 0.24804, 0.298815", \
                  "0.0937339, 0.145115, 0.201103, 0.281409, 0.342202, 0.400548");
        }
        rise_transition (spine_inv_slice_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0219016, 0.0443652, 0.0776062, 0.143232, 0.208423, 0.284294", \
                  "0.0223391, 0.0444808, 0.0777044, 0.143278, 0.208443, 0.284302", \
                  "0.0294757, 0.0466859, 0.0776195, 0.143238, 0.208425, 0.284293", \
                  "0.0455289, 0.0608353, 0.0852242, 0.143984, 0.208277, 0.284235", \
                  "0.0705673, 0.0936255, 0.118865, 0.164398, 0.218519, 0.287521", \
                  "0.106622, 0.141232, 0.177494, 0.230082, 0.27335, 0.328999");
        }
        cell_fall (spine_inv_slice_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0263143, 0.0406742, 0.0612253, 0.101933, 0.142584, 0.189966", \
                  "0.0336859, 0.0483167, 0.0692878, 0.110383, 0.151195, 0.198666", \
                  "0.0456629, 0.0606884, 0.081748, 0.123124, 0.164093, 0.211664", \
                  "0.0630263, 0.0844675, 0.107398, 0.148687, 0.189758, 0.23743", \
                  "0.0894185, 0.120979, 0.155062, 0.20465, 0.245506, 0.293106", \
                  "0.124745, 0.16975, 0.218988, 0.291003, 0.346601, 0.400614");
        }
        fall_transition (spine_inv_slice_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0182433, 0.0372012, 0.0656353, 0.122229, 0.178456, 0.24374", \
                  "0.0183198, 0.0373545, 0.065859, 0.122438, 0.178615, 0.243849", \
                  "0.0233484, 0.0387288, 0.0659369, 0.122569, 0.178727, 0.243929", \
                  "0.0358387, 0.0499155, 0.07154, 0.123001, 0.178674, 0.24392", \
                  "0.0564838, 0.0762327, 0.0986162, 0.139054, 0.186236, 0.246016", \
                  "0.0880014, 0.115572, 0.146082, 0.192616, 0.231337, 0.279552");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_inv_slice_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0435462, 0.0448719, 0.0454083, 0.0457196, 0.0458276, 0.0458558", \
                  "0.0418833, 0.0434239, 0.0444098, 0.0451302, 0.0454122, 0.0455499", \
                  "0.0413296, 0.0424659, 0.0435082, 0.0444828, 0.044924, 0.0451768", \
                  "0.0415846, 0.0420565, 0.0427631, 0.0437176, 0.0442687, 0.0446368", \
                  "0.0434517, 0.0430579, 0.0430302, 0.0433907, 0.0437767, 0.0441202", \
                  "0.0482884, 0.0468562, 0.0458341, 0.0450158, 0.0447641, 0.0446992");
        }
        fall_power (spine_inv_slice_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("-0.00932504, -0.00787104, -0.00727346, -0.00693788, -0.00682138, -0.00675575", \
                  "-0.0117164, -0.00971169, -0.0084732, -0.00762297, -0.00729746, -0.00710579", \
                  "-0.0131059, -0.011281, -0.00977108, -0.00848298, -0.00792801, -0.00758443", \
                  "-0.0138366, -0.0126353, -0.0112704, -0.00971675, -0.00891462, -0.00837254", \
                  "-0.0132477, -0.0130076, -0.0123171, -0.0110726, -0.0102036, -0.00951333", \
                  "-0.0100562, -0.0111167, -0.0114964, -0.0112854, -0.0108283, -0.0103149");
        }
      }
    }
  }
  cell (spine_nand2_unit) {
    area : 13.1840;
    cell_leakage_power : 1.42537;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A&!B";
      value : 0.00915463;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0234905;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0114852;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 5.65735;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00380794;
      rise_capacitance : 0.00384595;
      fall_capacitance : 0.00376993;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00433951;
      rise_capacitance : 0.00433963;
      fall_capacitance : 0.00433939;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.036;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.062625, 0.0815679, 0.110613, 0.167077, 0.222797, 0.305857", \
                  "0.0694898, 0.0886118, 0.117828, 0.174473, 0.230273, 0.313404", \
                  "0.0809243, 0.10003, 0.129337, 0.186142, 0.242037, 0.325261", \
                  "0.10556, 0.124071, 0.153174, 0.209998, 0.265971, 0.349302", \
                  "0.149667, 0.17435, 0.206696, 0.262901, 0.318724, 0.402018", \
                  "0.203743, 0.239777, 0.287257, 0.362012, 0.422136, 0.504921");
        }
        rise_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0627495, 0.0881658, 0.128754, 0.210088, 0.291609, 0.414075", \
                  "0.0625279, 0.0880469, 0.128689, 0.210076, 0.291605, 0.414077", \
                  "0.0616904, 0.0876409, 0.128517, 0.210032, 0.291592, 0.414074", \
                  "0.0678928, 0.0901906, 0.128465, 0.20983, 0.291533, 0.414064", \
                  "0.0972506, 0.116074, 0.146709, 0.216475, 0.292804, 0.413942", \
                  "0.144745, 0.172312, 0.20744, 0.265291, 0.327929, 0.431951");
        }
        cell_fall (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0542285, 0.0704398, 0.0954165, 0.144502, 0.193322, 0.266429", \
                  "0.0622237, 0.0787112, 0.103893, 0.153146, 0.202038, 0.275199", \
                  "0.0735672, 0.090171, 0.115519, 0.164954, 0.213936, 0.287168", \
                  "0.0935076, 0.110782, 0.136349, 0.186042, 0.235165, 0.308517", \
                  "0.125571, 0.147164, 0.177057, 0.229288, 0.278704, 0.352292", \
                  "0.168103, 0.198224, 0.237617, 0.302195, 0.358402, 0.435202");
        }
        fall_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0394108, 0.0601537, 0.0932352, 0.159478, 0.225793, 0.325295", \
                  "0.0394207, 0.0601604, 0.0932339, 0.159478, 0.225799, 0.325294", \
                  "0.0393555, 0.0601046, 0.0932017, 0.159468, 0.225795, 0.325293", \
                  "0.0427633, 0.0620391, 0.0938262, 0.159529, 0.225816, 0.325297", \
                  "0.0557689, 0.0752747, 0.104444, 0.164956, 0.228171, 0.325557", \
                  "0.0813571, 0.10344, 0.13508, 0.193355, 0.249772, 0.339377");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0144592, 0.0144919, 0.0145126, 0.0145214, 0.0145122, 0.0143531", \
                  "0.014183, 0.01426, 0.0143202, 0.0143697, 0.0143778, 0.0142405", \
                  "0.0139862, 0.0140774, 0.0141648, 0.0142516, 0.0142814, 0.014173", \
                  "0.0138504, 0.0139178, 0.0140036, 0.0141108, 0.0141631, 0.0140961", \
                  "0.0139216, 0.013924, 0.0139483, 0.014009, 0.0140562, 0.014026", \
                  "0.014435, 0.0143494, 0.0142655, 0.0141902, 0.014163, 0.0141094");
        }
        fall_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.000374305, 0.000427337, 0.00045867, 0.000479407, 0.000487146, 0.000491812", \
                  "0.000171122, 0.000287522, 0.000365314, 0.000424043, 0.000447933, 0.000464851", \
                  "-8.86752e-06, 0.000135459, 0.000251034, 0.000349981, 0.000393546, 0.000425979", \
                  "-0.000195036, -5.60756e-05, 8.39592e-05, 0.000227326, 0.000298631, 0.000355817", \
                  "-0.000327388, -0.000233075, -0.000111436, 4.96136e-05, 0.000146556, 0.000234064", \
                  "-0.000298226, -0.00026994, -0.000209113, -9.37864e-05, -2.9552e-06, 9.48808e-05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0486107, 0.0672966, 0.0957214, 0.15137, 0.206646, 0.289307", \
                  "0.0548521, 0.0738694, 0.102828, 0.159019, 0.214535, 0.29739", \
                  "0.0660297, 0.0847502, 0.113807, 0.170359, 0.226115, 0.309188", \
                  "0.0886942, 0.108467, 0.137059, 0.193604, 0.249533, 0.332845", \
                  "0.120159, 0.150621, 0.188041, 0.24586, 0.301552, 0.384857", \
                  "0.156366, 0.201161, 0.256644, 0.339473, 0.403839, 0.487054");
        }
        rise_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.045174, 0.0706289, 0.111428, 0.193068, 0.27476, 0.397315", \
                  "0.0451062, 0.0706034, 0.11142, 0.19308, 0.274758, 0.397311", \
                  "0.045515, 0.070487, 0.111389, 0.193073, 0.274756, 0.397311", \
                  "0.0580391, 0.0771184, 0.11295, 0.193039, 0.274746, 0.397308", \
                  "0.0904924, 0.110721, 0.137528, 0.203093, 0.277427, 0.397282", \
                  "0.136161, 0.165958, 0.202442, 0.258733, 0.317949, 0.418938");
        }
        cell_fall (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0416663, 0.0575882, 0.0824498, 0.131593, 0.180471, 0.253624", \
                  "0.0482368, 0.064445, 0.0896279, 0.139054, 0.188056, 0.2613", \
                  "0.0595327, 0.0755865, 0.100881, 0.150546, 0.199682, 0.273036", \
                  "0.0803809, 0.0991197, 0.123967, 0.173668, 0.222947, 0.296445", \
                  "0.109971, 0.13724, 0.171597, 0.224672, 0.273776, 0.347329", \
                  "0.147017, 0.185842, 0.234916, 0.31026, 0.370372, 0.446316");
        }
        fall_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.036696, 0.0581593, 0.0920746, 0.15909, 0.225661, 0.325269", \
                  "0.0364943, 0.0580639, 0.0920408, 0.159084, 0.225666, 0.325268", \
                  "0.0373014, 0.0575762, 0.0918149, 0.159018, 0.225644, 0.325264", \
                  "0.0488172, 0.0644738, 0.0938032, 0.158584, 0.225512, 0.325238", \
                  "0.0712917, 0.0905603, 0.116237, 0.169464, 0.229164, 0.324999", \
                  "0.107038, 0.131828, 0.164503, 0.218892, 0.267673, 0.348505");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0100589, 0.010291, 0.0104184, 0.0104958, 0.0105235, 0.0104184", \
                  "0.00963319, 0.0099517, 0.0102027, 0.010399, 0.0104774, 0.0104178", \
                  "0.00935747, 0.00964085, 0.00992754, 0.0102097, 0.0103412, 0.0103362", \
                  "0.00920656, 0.0093823, 0.0096201, 0.00993078, 0.0101096, 0.0101743", \
                  "0.00931817, 0.00935643, 0.00945528, 0.00966187, 0.00982835, 0.00994168", \
                  "0.00989939, 0.00980853, 0.00974136, 0.00973065, 0.0097791, 0.0098399");
        }
        fall_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.000261161, 0.000383496, 0.000450431, 0.000492769, 0.000508157, 0.000518089", \
                  "-6.62779e-05, 0.000140523, 0.000288879, 0.000398152, 0.000441649, 0.000472445", \
                  "-0.000333746, -9.97984e-05, 0.000101665, 0.000275459, 0.000351558, 0.00040838", \
                  "-0.000574287, -0.000367743, -0.000146745, 8.62057e-05, 0.000203469, 0.000298058", \
                  "-0.000652621, -0.00054825, -0.000386663, -0.000154645, -9.45626e-06, 0.000123851", \
                  "-0.000346602, -0.000394032, -0.000378489, -0.000270995, -0.000163799, -3.73965e-05");
        }
      }
    }
  }
  cell (spine_nor2_unit) {
    area : 13.1840;
    cell_leakage_power : 2.38748;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A&!B";
      value : 0.0115023;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 5.6563;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 3.43736;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 0.444768;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00436329;
      rise_capacitance : 0.00436443;
      fall_capacitance : 0.00436214;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00482167;
      rise_capacitance : 0.00482363;
      fall_capacitance : 0.00481972;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.044;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0705618, 0.093759, 0.131616, 0.206745, 0.281661, 0.385985", \
                  "0.0783724, 0.101734, 0.139737, 0.214987, 0.289964, 0.394382", \
                  "0.0894369, 0.112866, 0.150968, 0.226332, 0.301361, 0.405886", \
                  "0.108681, 0.132579, 0.170802, 0.246288, 0.3214, 0.426094", \
                  "0.135765, 0.166184, 0.209696, 0.286108, 0.361394, 0.466373", \
                  "0.164535, 0.206565, 0.263058, 0.355729, 0.436037, 0.541628");
        }
        rise_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.062344, 0.0945372, 0.148392, 0.256125, 0.363789, 0.51442", \
                  "0.0623784, 0.0945502, 0.148397, 0.256139, 0.363783, 0.514414", \
                  "0.0625947, 0.0946349, 0.148418, 0.25614, 0.363784, 0.514414", \
                  "0.0672687, 0.0969579, 0.148928, 0.25618, 0.363787, 0.514414", \
                  "0.0878835, 0.114744, 0.160745, 0.260442, 0.364516, 0.514437", \
                  "0.12656, 0.155912, 0.202269, 0.290496, 0.385083, 0.524672");
        }
        cell_fall (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.079023, 0.100542, 0.134804, 0.2012, 0.266591, 0.357526", \
                  "0.0859811, 0.107735, 0.142135, 0.20865, 0.274099, 0.365071", \
                  "0.0975358, 0.119441, 0.154029, 0.220737, 0.286281, 0.377325", \
                  "0.122012, 0.143865, 0.178618, 0.245583, 0.311282, 0.402456", \
                  "0.17546, 0.199311, 0.233628, 0.300544, 0.366348, 0.457651", \
                  "0.251634, 0.285464, 0.332697, 0.408432, 0.473914, 0.565051");
        }
        fall_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0696658, 0.0957509, 0.138985, 0.225553, 0.312278, 0.433811", \
                  "0.0694898, 0.0957006, 0.138964, 0.225546, 0.312278, 0.433809", \
                  "0.0690717, 0.0955297, 0.138916, 0.22554, 0.312278, 0.433809", \
                  "0.0694169, 0.0948439, 0.138568, 0.225503, 0.312273, 0.433809", \
                  "0.0889848, 0.109133, 0.145889, 0.22635, 0.312135, 0.433798", \
                  "0.130822, 0.156322, 0.191099, 0.256141, 0.329099, 0.439546");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0165714, 0.0166082, 0.0166266, 0.0166235, 0.0165443, 0.0154946", \
                  "0.0164595, 0.0165274, 0.0165729, 0.0165949, 0.0165284, 0.0155261", \
                  "0.0163683, 0.0164478, 0.0165135, 0.0165589, 0.0165087, 0.0155751", \
                  "0.0162816, 0.0163543, 0.0164306, 0.0165003, 0.0164761, 0.0156716", \
                  "0.0162186, 0.0162703, 0.0163307, 0.0164104, 0.0164198, 0.0158395", \
                  "0.0162805, 0.0162915, 0.0163195, 0.0163698, 0.0163928, 0.0160759");
        }
        fall_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.00279782, 0.00281265, 0.00281966, 0.00281756, 0.00280883, 0.00279197", \
                  "0.00246008, 0.00252072, 0.00255745, 0.00258049, 0.00258327, 0.00257423", \
                  "0.00217132, 0.00226466, 0.00234126, 0.00240538, 0.00242846, 0.00243495", \
                  "0.00184239, 0.00195172, 0.00207017, 0.00219223, 0.00225005, 0.00228587", \
                  "0.0015831, 0.00166474, 0.0017799, 0.00193618, 0.00202866, 0.00210187", \
                  "0.00166368, 0.00166765, 0.00170208, 0.00179168, 0.00187093, 0.00195093");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0519383, 0.0754574, 0.11364, 0.189074, 0.264192, 0.368869", \
                  "0.0570932, 0.0808926, 0.119435, 0.19518, 0.270428, 0.375234", \
                  "0.0668034, 0.0902187, 0.128873, 0.204863, 0.280245, 0.385204", \
                  "0.0865724, 0.110723, 0.148657, 0.22467, 0.300158, 0.405301", \
                  "0.110871, 0.146739, 0.193165, 0.268866, 0.344126, 0.44929", \
                  "0.133252, 0.184402, 0.250864, 0.351374, 0.431152, 0.535536");
        }
        rise_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0602545, 0.0935802, 0.148112, 0.256099, 0.363787, 0.51442", \
                  "0.0596029, 0.0932965, 0.148038, 0.256107, 0.36378, 0.514414", \
                  "0.059478, 0.0924169, 0.147767, 0.256084, 0.363778, 0.514414", \
                  "0.0716824, 0.098255, 0.147971, 0.255849, 0.363758, 0.514414", \
                  "0.101692, 0.13095, 0.169999, 0.262268, 0.364093, 0.514327", \
                  "0.14469, 0.18199, 0.232052, 0.312466, 0.397583, 0.528975");
        }
        cell_fall (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0554916, 0.0761864, 0.109188, 0.174081, 0.238637, 0.328863", \
                  "0.0619189, 0.083376, 0.117156, 0.182663, 0.247477, 0.337884", \
                  "0.0729115, 0.0945074, 0.128776, 0.1949, 0.260016, 0.350652", \
                  "0.0969867, 0.118305, 0.152621, 0.219265, 0.284768, 0.375738", \
                  "0.136742, 0.167325, 0.206765, 0.27322, 0.338931, 0.430228", \
                  "0.19097, 0.234816, 0.29173, 0.377512, 0.445445, 0.536541");
        }
        fall_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0432583, 0.069267, 0.112624, 0.199351, 0.286094, 0.407536", \
                  "0.0432288, 0.0692605, 0.112627, 0.199352, 0.286092, 0.407535", \
                  "0.0430453, 0.0692174, 0.112621, 0.199351, 0.286092, 0.407535", \
                  "0.0496734, 0.0714555, 0.112508, 0.199348, 0.286092, 0.407535", \
                  "0.0756011, 0.0955644, 0.126942, 0.202501, 0.28605, 0.407534", \
                  "0.114573, 0.142689, 0.179444, 0.240394, 0.309088, 0.416186");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0131551, 0.0132651, 0.0133262, 0.0133612, 0.0133152, 0.0123812", \
                  "0.0128638, 0.0130535, 0.0131872, 0.0132819, 0.013262, 0.0123867", \
                  "0.0126565, 0.0128568, 0.0130335, 0.0131814, 0.013193, 0.0123956", \
                  "0.0125346, 0.0126801, 0.0128523, 0.013037, 0.013087, 0.0124189", \
                  "0.0126567, 0.0126837, 0.0127617, 0.0129017, 0.0129681, 0.012493", \
                  "0.0132625, 0.0131391, 0.0130485, 0.0130138, 0.0130173, 0.0127182");
        }
        fall_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("-0.00192934, -0.00170858, -0.00158679, -0.00151338, -0.00148671, -0.00147062", \
                  "-0.00240554, -0.00201277, -0.00171887, -0.00151244, -0.00143036, -0.00137523", \
                  "-0.0028349, -0.00240225, -0.00199872, -0.00165829, -0.00151164, -0.00140799", \
                  "-0.00324992, -0.00287774, -0.00244255, -0.00197895, -0.00174635, -0.00157005", \
                  "-0.00348434, -0.00327139, -0.00294356, -0.00246997, -0.00217177, -0.00191229", \
                  "-0.00326219, -0.0032484, -0.00313576, -0.00284928, -0.00259594, -0.00232462");
        }
      }
    }
  }
}
