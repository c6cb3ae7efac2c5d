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
    cell_leakage_power : 0.0659941;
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
      value : 0.00379643;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.128192;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00322105;
      rise_capacitance : 0.00322124;
      fall_capacitance : 0.00322085;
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
          values ("0.0221218, 0.0329015, 0.0483763, 0.0786891, 0.108778, 0.148797", \
                  "0.0288812, 0.0392813, 0.0547311, 0.085181, 0.115374, 0.155481", \
                  "0.0376066, 0.0501023, 0.0651695, 0.0954208, 0.125594, 0.165722", \
                  "0.0485439, 0.0657952, 0.0857835, 0.116947, 0.146812, 0.186761", \
                  "0.0642358, 0.0876454, 0.115762, 0.159244, 0.194033, 0.234032", \
                  "0.0868528, 0.116243, 0.153108, 0.212668, 0.261119, 0.315681");
        }
        rise_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0200606, 0.0348143, 0.0569305, 0.101163, 0.145396, 0.204375", \
                  "0.0216626, 0.0348483, 0.0569123, 0.101163, 0.145397, 0.204377", \
                  "0.0298502, 0.0401375, 0.0588711, 0.10114, 0.145395, 0.204377", \
                  "0.0426423, 0.0559548, 0.0715795, 0.10728, 0.147394, 0.204381", \
                  "0.0629606, 0.0818182, 0.103672, 0.137332, 0.170088, 0.218692", \
                  "0.0947316, 0.118975, 0.149321, 0.196229, 0.233598, 0.276384");
        }
        cell_fall (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0158622, 0.022511, 0.0320617, 0.0508057, 0.0694215, 0.0941872", \
                  "0.0216626, 0.0286355, 0.0381972, 0.0570213, 0.0756891, 0.100493", \
                  "0.02635, 0.0362996, 0.0477549, 0.0665865, 0.0852379, 0.110046", \
                  "0.0304855, 0.044341, 0.060482, 0.0851567, 0.104847, 0.129501", \
                  "0.0326769, 0.0515955, 0.074184, 0.109442, 0.137706, 0.169432", \
                  "0.028543, 0.0539214, 0.0842119, 0.132159, 0.171385, 0.215809");
        }
        fall_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0115118, 0.0200945, 0.0328938, 0.0584505, 0.084, 0.118066", \
                  "0.0144268, 0.0213012, 0.033037, 0.0584391, 0.084001, 0.118066", \
                  "0.0212466, 0.0283857, 0.0377718, 0.0599063, 0.0841471, 0.118064", \
                  "0.031403, 0.0411191, 0.0525859, 0.0714239, 0.0918145, 0.121696", \
                  "0.0491915, 0.062125, 0.0780061, 0.102971, 0.12343, 0.147876", \
                  "0.0793045, 0.0956734, 0.115993, 0.149433, 0.177176, 0.208746");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_inv_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0102311, 0.0104987, 0.0106674, 0.0107916, 0.0108421, 0.0108754", \
                  "0.00996328, 0.0101551, 0.0103525, 0.0105603, 0.0106643, 0.0107409", \
                  "0.0100352, 0.0100945, 0.0102084, 0.01039, 0.0105083, 0.0106081", \
                  "0.0105193, 0.0104123, 0.0103646, 0.0103897, 0.0104485, 0.0105216", \
                  "0.0119784, 0.011631, 0.0113375, 0.0110453, 0.0109097, 0.010827", \
                  "0.0153108, 0.0145947, 0.0139437, 0.0131793, 0.0127134, 0.0123099");
        }
        fall_power (spine_inv_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("-0.00167738, -0.00147321, -0.00135627, -0.00126979, -0.00123845, -0.00121915", \
                  "-0.00208276, -0.00182915, -0.00162588, -0.00144743, -0.00136604, -0.00131194", \
                  "-0.00229002, -0.00208551, -0.00187114, -0.00163776, -0.00151821, -0.00142922", \
                  "-0.00225056, -0.00220326, -0.002069, -0.00185406, -0.00171389, -0.00159382", \
                  "-0.00126576, -0.00172465, -0.00190261, -0.00189613, -0.00182327, -0.00172981", \
                  "0.00182693, 0.000621049, -0.000404161, -0.00116198, -0.00137748, -0.00146954");
        }
      }
    }
  }
  cell (spine_inv_slice) {
    area : 18.8160;
    cell_leakage_power : 0.528004;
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
      value : 0.0304171;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.02559;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0204654;
      rise_capacitance : 0.0204666;
      fall_capacitance : 0.0204642;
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
          values ("0.0186817, 0.0300452, 0.0464085, 0.0786236, 0.110635, 0.147871", \
                  "0.0257634, 0.036613, 0.0529195, 0.0852823, 0.117395, 0.154705", \
                  "0.032823, 0.0473371, 0.0635589, 0.0956393, 0.127722, 0.165047", \
                  "0.0422979, 0.0619963, 0.083932, 0.117217, 0.148923, 0.186078", \
                  "0.0570562, 0.0827093, 0.113089, 0.159389, 0.196087, 0.233124", \
                  "0.0791807, 0.110766, 0.149768, 0.212542, 0.2634, 0.313848");
        }
        rise_transition (spine_inv_slice_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0147095, 0.030931, 0.0552024, 0.10327, 0.151013, 0.206547", \
                  "0.0179502, 0.0315254, 0.0552546, 0.103302, 0.15103, 0.206555", \
                  "0.0267047, 0.0378139, 0.0576937, 0.103214, 0.15098, 0.206531", \
                  "0.0377966, 0.0535357, 0.0709255, 0.109424, 0.152776, 0.206441", \
                  "0.0565974, 0.0778695, 0.10228, 0.139252, 0.174995, 0.220977", \
                  "0.0884257, 0.113838, 0.146594, 0.197362, 0.237733, 0.278469");
        }
        cell_fall (spine_inv_slice_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0141005, 0.0211376, 0.0312247, 0.0512067, 0.0712203, 0.094615", \
                  "0.0190396, 0.0272363, 0.0373338, 0.0574338, 0.0775242, 0.100972", \
                  "0.0224866, 0.0341686, 0.0469112, 0.0671457, 0.0872084, 0.110659", \
                  "0.0256094, 0.0415748, 0.0594447, 0.0860626, 0.107078, 0.130319", \
                  "0.0270734, 0.0485349, 0.0732125, 0.111026, 0.141013, 0.170607", \
                  "0.0222449, 0.0507523, 0.0835998, 0.134684, 0.176155, 0.217475");
        }
        fall_transition (spine_inv_slice_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.00878281, 0.0182193, 0.0325448, 0.0613535, 0.0901704, 0.123714", \
                  "0.0131048, 0.020136, 0.0330062, 0.0614564, 0.0902754, 0.123806", \
                  "0.0192649, 0.0278158, 0.0383388, 0.0631481, 0.090462, 0.12381", \
                  "0.0289709, 0.0402394, 0.0532907, 0.0747688, 0.0979749, 0.127511", \
                  "0.0466785, 0.0610115, 0.0784328, 0.105955, 0.128846, 0.153344", \
                  "0.076932, 0.0947157, 0.116539, 0.152411, 0.182383, 0.212808");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_inv_slice_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0607084, 0.0635803, 0.0651296, 0.0661449, 0.0665244, 0.0667465", \
                  "0.0593545, 0.0610873, 0.0628336, 0.064533, 0.0653229, 0.0658299", \
                  "0.060741, 0.0610482, 0.0619676, 0.0634334, 0.0643343, 0.0649933", \
                  "0.0655702, 0.0641444, 0.0635547, 0.0636771, 0.0641211, 0.0646004", \
                  "0.0787361, 0.0746306, 0.0716879, 0.0690325, 0.0678868, 0.0672685", \
                  "0.10718, 0.0992329, 0.0928319, 0.0859679, 0.0820169, 0.0790499");
        }
        fall_power (spine_inv_slice_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("-0.0175223, -0.0151968, -0.0140613, -0.0133574, -0.0131081, -0.0129612", \
                  "-0.0205225, -0.0180235, -0.0161489, -0.0146398, -0.0140136, -0.0136346", \
                  "-0.0215317, -0.0198385, -0.0179764, -0.0160458, -0.0151049, -0.0144805", \
                  "-0.0198207, -0.0202542, -0.0192959, -0.0175855, -0.0164844, -0.0156554", \
                  "-0.00990272, -0.0153084, -0.0175114, -0.017701, -0.0171673, -0.0165321", \
                  "0.0155897, 0.00438161, -0.00495277, -0.0116909, -0.0135285, -0.0142457");
        }
      }
    }
  }
  cell (spine_nand2_unit) {
    area : 13.1840;
    cell_leakage_power : 0.0726691;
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
      value : 0.00760672;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0190653;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00760672;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 0.256398;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00393185;
      rise_capacitance : 0.00395407;
      fall_capacitance : 0.00390963;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00446536;
      rise_capacitance : 0.00446549;
      fall_capacitance : 0.00446522;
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
          values ("0.0449597, 0.0586177, 0.0795659, 0.120362, 0.160673, 0.220853", \
                  "0.0508487, 0.0645151, 0.0855972, 0.126599, 0.167037, 0.22732", \
                  "0.0614621, 0.0747492, 0.0956385, 0.136612, 0.177093, 0.237442", \
                  "0.0822232, 0.0969658, 0.117307, 0.157724, 0.198014, 0.258267", \
                  "0.112957, 0.133204, 0.160781, 0.205976, 0.245489, 0.305058", \
                  "0.154735, 0.181119, 0.218128, 0.27989, 0.331642, 0.398172");
        }
        rise_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0441528, 0.0625007, 0.0918063, 0.150546, 0.209399, 0.297789", \
                  "0.0437727, 0.0622961, 0.0917147, 0.150515, 0.209393, 0.297789", \
                  "0.0458142, 0.0626826, 0.091425, 0.150438, 0.209369, 0.297784", \
                  "0.0585238, 0.0724619, 0.0971136, 0.151317, 0.209214, 0.297753", \
                  "0.083915, 0.10189, 0.125569, 0.170832, 0.220921, 0.301719", \
                  "0.118276, 0.143598, 0.176881, 0.229637, 0.273785, 0.342148");
        }
        cell_fall (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0243862, 0.0316884, 0.0428974, 0.0647981, 0.0865009, 0.118961", \
                  "0.030057, 0.0374758, 0.0487979, 0.0708041, 0.0925542, 0.12505", \
                  "0.0360942, 0.0447837, 0.056747, 0.0789458, 0.100786, 0.133349", \
                  "0.0426016, 0.0541106, 0.0690634, 0.0940408, 0.116457, 0.149253", \
                  "0.0464504, 0.0628269, 0.0839762, 0.117265, 0.144791, 0.181443", \
                  "0.0410333, 0.0640562, 0.0936249, 0.140124, 0.177924, 0.225801");
        }
        fall_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.017572, 0.0273764, 0.0428882, 0.0737437, 0.104577, 0.150836", \
                  "0.0181904, 0.0275175, 0.0428915, 0.0737491, 0.10458, 0.150839", \
                  "0.0223061, 0.0304645, 0.0445139, 0.074096, 0.104621, 0.150854", \
                  "0.0305281, 0.0393657, 0.0527981, 0.0792563, 0.107608, 0.151923", \
                  "0.0468274, 0.0572421, 0.0722456, 0.0993451, 0.125265, 0.164411", \
                  "0.0753386, 0.0876097, 0.105284, 0.136467, 0.164649, 0.204306");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0207294, 0.020869, 0.0209675, 0.021045, 0.0210709, 0.021077", \
                  "0.0201926, 0.0203663, 0.0205421, 0.0207209, 0.0208063, 0.0208603", \
                  "0.0200515, 0.0201466, 0.0202864, 0.0204826, 0.0205983, 0.02069", \
                  "0.020383, 0.0203341, 0.020328, 0.0203997, 0.0204744, 0.0205582", \
                  "0.0218212, 0.0215701, 0.0213095, 0.0210354, 0.0209098, 0.0208265", \
                  "0.0253798, 0.0248567, 0.0242496, 0.0234557, 0.0229479, 0.0224539");
        }
        fall_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("-0.000143831, -2.46331e-05, 5.17303e-05, 0.000105237, 0.000123352, 0.000136072", \
                  "-0.000496028, -0.00029844, -0.00014443, -1.49444e-05, 3.85063e-05, 7.72718e-05", \
                  "-0.000757299, -0.000552674, -0.0003566, -0.000165507, -7.55365e-05, -5.4102e-06", \
                  "-0.000940531, -0.000789982, -0.000603827, -0.00038004, -0.000253157, -0.000142711", \
                  "-0.000631967, -0.000752441, -0.000722554, -0.000570405, -0.00044719, -0.000318422", \
                  "0.00167086, 0.000859782, 0.00015662, -0.000264001, -0.000318931, -0.00029176");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0335625, 0.0475923, 0.068664, 0.109419, 0.149674, 0.209794", \
                  "0.0393304, 0.0529567, 0.0741444, 0.11533, 0.155868, 0.216236", \
                  "0.0502215, 0.0630985, 0.0838016, 0.124868, 0.165504, 0.226033", \
                  "0.065151, 0.0829406, 0.105371, 0.145537, 0.1859, 0.24634", \
                  "0.0871387, 0.111578, 0.14319, 0.192569, 0.232996, 0.292573", \
                  "0.119046, 0.150027, 0.192006, 0.259626, 0.314718, 0.38427");
        }
        rise_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0305176, 0.0489583, 0.0784509, 0.137424, 0.196398, 0.284865", \
                  "0.0303826, 0.0488957, 0.0784296, 0.137423, 0.196402, 0.284867", \
                  "0.0357653, 0.050972, 0.0783847, 0.137406, 0.196396, 0.284866", \
                  "0.051329, 0.0645763, 0.0870797, 0.139334, 0.196353, 0.284858", \
                  "0.0741722, 0.0940232, 0.119298, 0.162324, 0.210717, 0.290087", \
                  "0.107018, 0.133751, 0.168899, 0.223439, 0.267592, 0.333834");
        }
        cell_fall (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0195308, 0.0265771, 0.0375733, 0.0593715, 0.0810806, 0.113565", \
                  "0.0254847, 0.0324013, 0.0433912, 0.0652562, 0.0870129, 0.119536", \
                  "0.0307682, 0.040494, 0.0527068, 0.0743412, 0.0960758, 0.12861", \
                  "0.0355061, 0.0490158, 0.0661374, 0.092703, 0.114578, 0.146949", \
                  "0.0376622, 0.0561956, 0.0801955, 0.117836, 0.148217, 0.186563", \
                  "0.0317151, 0.0566969, 0.0890198, 0.140374, 0.182434, 0.235634");
        }
        fall_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0161728, 0.0260795, 0.041884, 0.0732109, 0.104298, 0.15073", \
                  "0.0182866, 0.0267726, 0.0417453, 0.0731512, 0.104274, 0.150722", \
                  "0.0252803, 0.0331114, 0.0455616, 0.0738142, 0.104082, 0.150658", \
                  "0.0353046, 0.0454194, 0.0593948, 0.0835099, 0.109828, 0.152376", \
                  "0.0538078, 0.066472, 0.0837636, 0.112707, 0.137988, 0.17395", \
                  "0.0847058, 0.100638, 0.12211, 0.158252, 0.189299, 0.230547");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0140494, 0.0146156, 0.0150098, 0.0152897, 0.0153987, 0.0154719", \
                  "0.0133904, 0.0138422, 0.0143291, 0.0148268, 0.0150674, 0.0152527", \
                  "0.0132847, 0.0135193, 0.0138731, 0.0143717, 0.014675, 0.0149431", \
                  "0.0136976, 0.0136914, 0.0137838, 0.0140571, 0.0143044, 0.0145796", \
                  "0.0152511, 0.0149666, 0.014718, 0.0145282, 0.0145054, 0.0145702", \
                  "0.0189423, 0.0182882, 0.0176245, 0.0168396, 0.0163764, 0.015969");
        }
        fall_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("-0.000353201, -0.00012873, 1.13566e-05, 0.000109472, 0.000144112, 0.000168076", \
                  "-0.000850184, -0.000541696, -0.000292176, -8.11213e-05, 8.93482e-06, 7.50157e-05", \
                  "-0.00116516, -0.000879858, -0.000589693, -0.000301194, -0.000160165, -4.92638e-05", \
                  "-0.00125498, -0.00111427, -0.000884777, -0.000573823, -0.000394672, -0.000235477", \
                  "-0.000385965, -0.000741458, -0.000835864, -0.000721476, -0.000584178, -0.000425988", \
                  "0.0028544, 0.00167275, 0.000629608, -6.37565e-05, -0.000222162, -0.000257746");
        }
      }
    }
  }
  cell (spine_nor2_unit) {
    area : 13.1840;
    cell_leakage_power : 0.0917482;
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
      value : 0.00761364;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.256405;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0767045;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0262702;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00443442;
      rise_capacitance : 0.00443492;
      fall_capacitance : 0.00443393;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00490197;
      rise_capacitance : 0.00490263;
      fall_capacitance : 0.0049013;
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
          values ("0.0464352, 0.0622823, 0.0878908, 0.138487, 0.188892, 0.259364", \
                  "0.0533189, 0.0692077, 0.0949337, 0.145676, 0.196156, 0.266686", \
                  "0.0627642, 0.0786997, 0.10444, 0.155253, 0.205794, 0.27638", \
                  "0.0765015, 0.0953063, 0.122213, 0.173142, 0.223755, 0.294423", \
                  "0.0950145, 0.119928, 0.153723, 0.210585, 0.261721, 0.332588", \
                  "0.116842, 0.150502, 0.195826, 0.267538, 0.328176, 0.404779");
        }
        rise_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0399547, 0.0618168, 0.0983693, 0.171507, 0.244602, 0.346877", \
                  "0.0400503, 0.0618535, 0.0983792, 0.17151, 0.244605, 0.346881", \
                  "0.04184, 0.062503, 0.098531, 0.171527, 0.244607, 0.346881", \
                  "0.0512159, 0.0692323, 0.10222, 0.172124, 0.244665, 0.346884", \
                  "0.0717287, 0.0906245, 0.12107, 0.183282, 0.250686, 0.348808", \
                  "0.106066, 0.127494, 0.160625, 0.222232, 0.281948, 0.370562");
        }
        cell_fall (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0355866, 0.0462025, 0.0628959, 0.0948294, 0.126145, 0.169626", \
                  "0.0413128, 0.0519293, 0.0686432, 0.100679, 0.132029, 0.175537", \
                  "0.0511818, 0.0613653, 0.0779499, 0.109984, 0.141367, 0.184903", \
                  "0.0665221, 0.0795684, 0.0976341, 0.129245, 0.160551, 0.204058", \
                  "0.0845449, 0.102654, 0.128114, 0.169363, 0.203451, 0.246585", \
                  "0.101322, 0.125314, 0.159761, 0.216708, 0.264216, 0.321254");
        }
        fall_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0327688, 0.0453674, 0.0662029, 0.107828, 0.149635, 0.208352", \
                  "0.0318668, 0.0448828, 0.0659527, 0.10777, 0.149618, 0.20835", \
                  "0.0348468, 0.0460899, 0.0658744, 0.107585, 0.149563, 0.208339", \
                  "0.0476394, 0.0577811, 0.0740104, 0.110597, 0.150114, 0.208233", \
                  "0.0698679, 0.0842207, 0.103805, 0.135884, 0.168585, 0.218789", \
                  "0.101602, 0.121711, 0.14921, 0.192837, 0.228661, 0.272267");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0237171, 0.0238496, 0.0239375, 0.0239961, 0.0240119, 0.0239346", \
                  "0.0234617, 0.0236152, 0.0237559, 0.0238783, 0.0239269, 0.0238791", \
                  "0.023329, 0.0234502, 0.0235919, 0.0237477, 0.023824, 0.0238082", \
                  "0.0232313, 0.0233145, 0.0234241, 0.0235775, 0.0236731, 0.0236962", \
                  "0.0233729, 0.0233628, 0.0233925, 0.0234653, 0.0235373, 0.0235775", \
                  "0.0248342, 0.0244756, 0.0241936, 0.0239706, 0.0238836, 0.0238191");
        }
        fall_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.002368, 0.0024135, 0.00246299, 0.00247656, 0.00247729, 0.00247246", \
                  "0.00183008, 0.00193432, 0.00202943, 0.00211761, 0.00214436, 0.00215842", \
                  "0.00140721, 0.00154589, 0.00169737, 0.00184342, 0.00190897, 0.00195448", \
                  "0.00106835, 0.00119175, 0.00134881, 0.00154355, 0.0016518, 0.0017364", \
                  "0.00121813, 0.00118915, 0.00121971, 0.00133552, 0.00143666, 0.00153826", \
                  "0.00278973, 0.00241527, 0.00207471, 0.0018058, 0.00172193, 0.00169478");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0338276, 0.0499394, 0.0758884, 0.126781, 0.177315, 0.247893", \
                  "0.0389082, 0.0547077, 0.0808152, 0.13202, 0.182722, 0.253431", \
                  "0.0488221, 0.0637813, 0.0893754, 0.140531, 0.191303, 0.262098", \
                  "0.0612346, 0.0816302, 0.108498, 0.158665, 0.209212, 0.279911", \
                  "0.0777491, 0.105286, 0.142478, 0.200811, 0.250369, 0.320259", \
                  "0.0990836, 0.133578, 0.18225, 0.260811, 0.325146, 0.401946");
        }
        rise_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.037761, 0.0607099, 0.0979818, 0.171456, 0.244595, 0.346877", \
                  "0.0370698, 0.0602221, 0.0978092, 0.171436, 0.244595, 0.34688", \
                  "0.0428163, 0.0620402, 0.0971986, 0.17133, 0.244581, 0.34688", \
                  "0.0583282, 0.0754639, 0.105053, 0.172043, 0.244313, 0.346863", \
                  "0.0791316, 0.103399, 0.13705, 0.192929, 0.255432, 0.349838", \
                  "0.113588, 0.143285, 0.18526, 0.253099, 0.309378, 0.389929");
        }
        cell_fall (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0267026, 0.0367566, 0.0526733, 0.0837873, 0.114667, 0.157792", \
                  "0.0322743, 0.0424023, 0.0585898, 0.0900079, 0.121029, 0.164258", \
                  "0.0403208, 0.0516804, 0.0677328, 0.0992731, 0.130405, 0.173732", \
                  "0.0488383, 0.0648318, 0.0857173, 0.11831, 0.1494, 0.192758", \
                  "0.0570314, 0.0792127, 0.108887, 0.15463, 0.191171, 0.234986", \
                  "0.0623377, 0.0915612, 0.131187, 0.194176, 0.245263, 0.305444");
        }
        fall_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0200888, 0.0327532, 0.0538241, 0.0959319, 0.138029, 0.196965", \
                  "0.0203936, 0.0326596, 0.0537968, 0.0959287, 0.138029, 0.196968", \
                  "0.0265978, 0.036144, 0.0547547, 0.0958932, 0.138023, 0.196966", \
                  "0.0392275, 0.0505012, 0.0659155, 0.100636, 0.139348, 0.196937", \
                  "0.059631, 0.0755581, 0.0966303, 0.12959, 0.160684, 0.209561", \
                  "0.0926661, 0.112817, 0.140989, 0.186108, 0.22268, 0.266549");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0187808, 0.019118, 0.0193327, 0.0194782, 0.0195314, 0.0194911", \
                  "0.0182313, 0.0185804, 0.0189089, 0.0192005, 0.0193282, 0.0193493", \
                  "0.0181375, 0.0183395, 0.0186136, 0.0189411, 0.0191157, 0.0191899", \
                  "0.0185711, 0.0185321, 0.0185937, 0.0187828, 0.0189348, 0.0190287", \
                  "0.0202035, 0.0198335, 0.0195165, 0.0192778, 0.0192169, 0.0191826", \
                  "0.0241185, 0.0232799, 0.0224361, 0.021506, 0.0209909, 0.0205538");
        }
        fall_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("-0.00371249, -0.00330432, -0.00305678, -0.00289673, -0.00283897, -0.0028009", \
                  "-0.00443928, -0.00387823, -0.00339548, -0.00300352, -0.00284233, -0.00273068", \
                  "-0.00495429, -0.00443789, -0.00387802, -0.0033196, -0.0030554, -0.00285984", \
                  "-0.00528612, -0.00494733, -0.0044616, -0.00383369, -0.00347345, -0.00317685", \
                  "-0.00482374, -0.00493135, -0.00477467, -0.00434799, -0.00399991, -0.0036546", \
                  "-0.00177715, -0.00299781, -0.00380849, -0.00408997, -0.00402878, -0.00385284");
        }
      }
    }
  }
}
