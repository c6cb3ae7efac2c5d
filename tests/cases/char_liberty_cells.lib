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
  lu_table_template (spine_chain4_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
  }
  power_lut_template (spine_chain4_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
    index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
  }
  cell (spine_inv_unit) {
    area : 8.9600;
    cell_leakage_power : 0.263559;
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
      value : 0.0033701;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.523747;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00318946;
      rise_capacitance : 0.00318967;
      fall_capacitance : 0.00318926;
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
          values ("0.0251509, 0.0368655, 0.0537097, 0.0868077, 0.11971, 0.163493", \
                  "0.0323207, 0.043916, 0.0608667, 0.0941522, 0.127158, 0.171022", \
                  "0.0430749, 0.0554592, 0.0722037, 0.105466, 0.138517, 0.182435", \
                  "0.0568815, 0.0750188, 0.0955613, 0.128774, 0.161703, 0.20558", \
                  "0.0751611, 0.101737, 0.132155, 0.177642, 0.213254, 0.25675", \
                  "0.0968388, 0.133282, 0.17648, 0.242339, 0.293979, 0.350962");
        }
        rise_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0232757, 0.0395518, 0.0640076, 0.112951, 0.161905, 0.227181", \
                  "0.0237706, 0.039477, 0.0639972, 0.112953, 0.161906, 0.227184", \
                  "0.0305629, 0.0429095, 0.0647048, 0.112945, 0.161907, 0.227184", \
                  "0.0453957, 0.0581586, 0.0751539, 0.116457, 0.162416, 0.227182", \
                  "0.0686618, 0.0873938, 0.108698, 0.142913, 0.180515, 0.23632", \
                  "0.101933, 0.129274, 0.160352, 0.206394, 0.243098, 0.287966");
        }
        cell_fall (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0220426, 0.0312917, 0.0445799, 0.0706894, 0.0966429, 0.131183", \
                  "0.0289297, 0.0382431, 0.0517, 0.0779953, 0.104037, 0.138639", \
                  "0.038148, 0.0492666, 0.0627041, 0.089082, 0.115193, 0.149855", \
                  "0.0494309, 0.0654184, 0.0837108, 0.111679, 0.137777, 0.172461", \
                  "0.0634592, 0.0866435, 0.113481, 0.154119, 0.186181, 0.22212", \
                  "0.0778569, 0.110073, 0.147919, 0.206017, 0.252057, 0.303244");
        }
        fall_transition (spine_inv_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.0164105, 0.028079, 0.0455614, 0.0805212, 0.115482, 0.162096", \
                  "0.0170441, 0.0279641, 0.0455412, 0.0805235, 0.115483, 0.162098", \
                  "0.0233779, 0.0318107, 0.0468289, 0.0804919, 0.115482, 0.162097", \
                  "0.0346856, 0.0452546, 0.0579513, 0.0857361, 0.117214, 0.162123", \
                  "0.053767, 0.068739, 0.0862049, 0.113696, 0.138483, 0.175711", \
                  "0.0832183, 0.103752, 0.128046, 0.165603, 0.195958, 0.23082");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_inv_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("0.00898975, 0.00917754, 0.00928424, 0.00935866, 0.00938828, 0.00940712", \
                  "0.00870688, 0.00889597, 0.0090582, 0.00920714, 0.00927586, 0.00932412", \
                  "0.00863662, 0.00875158, 0.00889047, 0.00906018, 0.00915445, 0.00922738", \
                  "0.00877187, 0.00877813, 0.0088285, 0.00894116, 0.00902919, 0.0091113", \
                  "0.00935536, 0.00922262, 0.00912694, 0.00906936, 0.00907127, 0.00909822", \
                  "0.0107756, 0.0104644, 0.0101791, 0.00985988, 0.0096854, 0.00955457");
        }
        fall_power (spine_inv_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.018, 0.026");
          values ("-0.00117054, -0.0010065, -0.000914502, -0.000853457, -0.000831917, -0.000818224", \
                  "-0.00153057, -0.00130099, -0.00112982, -0.000985449, -0.000925714, -0.000885908", \
                  "-0.0017543, -0.00154374, -0.00134454, -0.00114268, -0.00104672, -0.000976648", \
                  "-0.00186026, -0.00173236, -0.001568, -0.00135062, -0.00122211, -0.00111902", \
                  "-0.00165187, -0.0016887, -0.00164764, -0.00151868, -0.00140669, -0.00129625", \
                  "-0.000655686, -0.00102941, -0.00124728, -0.00135804, -0.00135965, -0.00132211");
        }
      }
    }
  }
  cell (spine_nand2_unit) {
    area : 13.1840;
    cell_leakage_power : 0.269398;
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
      value : 0.0066219;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0167194;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0067498;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 1.0475;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0038773;
      rise_capacitance : 0.00390721;
      fall_capacitance : 0.00384738;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00440753;
      rise_capacitance : 0.00440758;
      fall_capacitance : 0.00440747;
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
          values ("0.0499973, 0.0650238, 0.0880488, 0.132833, 0.177026, 0.242971", \
                  "0.056559, 0.0717014, 0.0949039, 0.139885, 0.184192, 0.250221", \
                  "0.0678318, 0.0827744, 0.105941, 0.151015, 0.195403, 0.261516", \
                  "0.0914501, 0.106532, 0.129164, 0.174002, 0.21836, 0.284498", \
                  "0.128094, 0.149849, 0.178832, 0.225609, 0.269498, 0.335328", \
                  "0.174959, 0.205348, 0.246419, 0.312628, 0.366779, 0.435487");
        }
        rise_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0497923, 0.070119, 0.102549, 0.167536, 0.232646, 0.33046", \
                  "0.049478, 0.0699506, 0.102471, 0.167508, 0.232641, 0.330459", \
                  "0.0498958, 0.0694578, 0.102226, 0.167442, 0.232619, 0.330455", \
                  "0.0603046, 0.0765767, 0.105092, 0.167209, 0.232508, 0.330432", \
                  "0.0884629, 0.106283, 0.130104, 0.18185, 0.239247, 0.331483", \
                  "0.128194, 0.15402, 0.187081, 0.239111, 0.286191, 0.363883");
        }
        cell_fall (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.034688, 0.0451061, 0.0610693, 0.0922684, 0.123228, 0.169561", \
                  "0.0415919, 0.0521587, 0.0682634, 0.0995894, 0.130605, 0.176978", \
                  "0.0505781, 0.0613314, 0.0775628, 0.109037, 0.140125, 0.186557", \
                  "0.0633042, 0.0763747, 0.0944775, 0.126632, 0.157881, 0.204436", \
                  "0.0800123, 0.0981916, 0.121812, 0.160554, 0.194652, 0.242089", \
                  "0.094372, 0.120786, 0.15461, 0.207401, 0.250548, 0.307007");
        }
        fall_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.025034, 0.0385605, 0.0599911, 0.102755, 0.145549, 0.209771", \
                  "0.0250062, 0.0385275, 0.0599734, 0.102748, 0.145546, 0.209771", \
                  "0.0265783, 0.0392586, 0.0600667, 0.102759, 0.145552, 0.209773", \
                  "0.0334434, 0.045574, 0.0643027, 0.104459, 0.146043, 0.209825", \
                  "0.048603, 0.0618961, 0.0813711, 0.118101, 0.155539, 0.214999", \
                  "0.0758341, 0.091899, 0.114343, 0.153751, 0.190446, 0.244026");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0180695, 0.0181495, 0.0182018, 0.0182426, 0.0182488, 0.0182244", \
                  "0.0176343, 0.0177702, 0.0178922, 0.0180051, 0.0180517, 0.0180578", \
                  "0.017405, 0.017521, 0.0176557, 0.0178129, 0.0178918, 0.0179314", \
                  "0.0173958, 0.0174315, 0.0175048, 0.0176372, 0.0177237, 0.0177886", \
                  "0.0179193, 0.0178285, 0.0177544, 0.0177157, 0.017726, 0.0177479", \
                  "0.0194618, 0.0192163, 0.0189388, 0.0186038, 0.0184144, 0.0182476");
        }
        fall_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.000162184, 0.000253048, 0.00031038, 0.000343602, 0.000356267, 0.000365083", \
                  "-0.000118093, 4.07511e-05, 0.000163036, 0.000257706, 0.000295293, 0.000322944", \
                  "-0.00034983, -0.000169273, -4.01337e-06, 0.00014437, 0.000211179, 0.000262536", \
                  "-0.00055415, -0.000398462, -0.000226696, -3.17471e-05, 7.14791e-05, 0.000157085", \
                  "-0.00062534, -0.000550137, -0.000429997, -0.000246948, -0.000125015, -7.88122e-06", \
                  "-0.000178261, -0.000310513, -0.000357433, -0.0003074, -0.000231795, -0.000133299");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0380548, 0.0532382, 0.0760965, 0.120516, 0.1645, 0.230251", \
                  "0.044197, 0.0593109, 0.0825078, 0.127441, 0.171699, 0.237673", \
                  "0.0555645, 0.0700697, 0.0930488, 0.138116, 0.18256, 0.248734", \
                  "0.0744206, 0.092838, 0.115941, 0.160548, 0.204958, 0.271227", \
                  "0.100448, 0.127267, 0.160805, 0.211787, 0.255543, 0.321407", \
                  "0.133479, 0.170589, 0.218243, 0.29143, 0.349324, 0.421096");
        }
        rise_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0349668, 0.0553433, 0.0879607, 0.153214, 0.218474, 0.316396", \
                  "0.0348436, 0.0553, 0.0879452, 0.153215, 0.218484, 0.316393", \
                  "0.0379615, 0.0558401, 0.0878809, 0.153202, 0.218479, 0.316392", \
                  "0.0538147, 0.0671677, 0.0933591, 0.153526, 0.218457, 0.316387", \
                  "0.0800702, 0.0994738, 0.123682, 0.171931, 0.227492, 0.318254", \
                  "0.116819, 0.145191, 0.18032, 0.233784, 0.279028, 0.354239");
        }
        cell_fall (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.027227, 0.0372952, 0.053023, 0.0841567, 0.115143, 0.16151", \
                  "0.0336223, 0.0437525, 0.059633, 0.0909505, 0.122023, 0.168455", \
                  "0.043314, 0.0542458, 0.0699558, 0.101317, 0.132459, 0.178958", \
                  "0.0549811, 0.0707466, 0.0905703, 0.122331, 0.153431, 0.199968", \
                  "0.0686184, 0.0912687, 0.119939, 0.164044, 0.199403, 0.245913", \
                  "0.0804639, 0.111777, 0.151909, 0.214263, 0.264192, 0.326616");
        }
        fall_transition (spine_nand2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0229796, 0.0368045, 0.0587724, 0.102207, 0.145303, 0.209696", \
                  "0.0229529, 0.0366293, 0.0586932, 0.102185, 0.145295, 0.209695", \
                  "0.0285163, 0.0393633, 0.0591243, 0.102004, 0.145221, 0.209674", \
                  "0.04019, 0.0524233, 0.0686231, 0.105392, 0.145693, 0.209502", \
                  "0.0600998, 0.0753831, 0.0958598, 0.130182, 0.163525, 0.218502", \
                  "0.0916995, 0.111679, 0.138026, 0.180932, 0.21763, 0.266884");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("0.0123507, 0.0127613, 0.0130207, 0.0131913, 0.0132551, 0.0132834", \
                  "0.0117346, 0.0121577, 0.0125561, 0.0129147, 0.0130753, 0.0131795", \
                  "0.011477, 0.0117688, 0.012133, 0.012564, 0.0127963, 0.0129749", \
                  "0.0115086, 0.0116192, 0.0118243, 0.0121794, 0.0124304, 0.0126641", \
                  "0.0121135, 0.01203, 0.0119981, 0.0120784, 0.0122063, 0.0123825", \
                  "0.0137418, 0.013453, 0.013167, 0.0128714, 0.012739, 0.0126695");
        }
        fall_power (spine_nand2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.0015, 0.004, 0.008, 0.016, 0.024, 0.036");
          values ("-4.80984e-06, 0.00017444, 0.000284694, 0.000352603, 0.000377943, 0.000394978", \
                  "-0.000438286, -0.000166308, 4.34223e-05, 0.000209633, 0.000276374, 0.000324625", \
                  "-0.000750202, -0.000472135, -0.000211796, 3.2304e-05, 0.000144, 0.00022927", \
                  "-0.000960604, -0.000757495, -0.000508258, -0.000216658, -5.9244e-05, 7.38833e-05", \
                  "-0.000815872, -0.000799388, -0.000688837, -0.000464227, -0.000300849, -0.000137686", \
                  "0.000246481, -0.000105328, -0.000310012, -0.000367661, -0.00031976, -0.000224829");
        }
      }
    }
  }
  cell (spine_chain4) {
    area : 218.0736;
    cell_leakage_power : 29.2556;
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
      value : 43.0456;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 15.4655;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00803822;
      rise_capacitance : 0.00803825;
      fall_capacitance : 0.0080382;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (spine_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.228137, 0.23966, 0.256302, 0.27995, 0.306395, 0.332257", \
                  "0.235334, 0.24686, 0.263506, 0.287143, 0.313599, 0.339458", \
                  "0.246254, 0.257787, 0.274432, 0.298071, 0.324526, 0.350381", \
                  "0.268281, 0.279799, 0.296437, 0.320092, 0.346532, 0.372382", \
                  "0.308251, 0.319777, 0.336421, 0.360066, 0.386514, 0.412376", \
                  "0.359305, 0.370846, 0.387497, 0.411138, 0.437598, 0.463455");
        }
        rise_transition (spine_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.0245627, 0.0341438, 0.051529, 0.0815141, 0.118868, 0.157077", \
                  "0.0245688, 0.0341637, 0.0515085, 0.0815229, 0.118868, 0.157071", \
                  "0.0247962, 0.0341353, 0.0514424, 0.0815393, 0.118893, 0.157054", \
                  "0.0248591, 0.0339657, 0.0515161, 0.0815379, 0.118897, 0.157078", \
                  "0.0245664, 0.0341652, 0.0515376, 0.0815256, 0.118872, 0.157081", \
                  "0.024823, 0.0342239, 0.0515185, 0.0815692, 0.118935, 0.157103");
        }
        cell_fall (spine_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.244006, 0.255033, 0.270604, 0.291414, 0.313433, 0.334202", \
                  "0.251245, 0.262279, 0.277845, 0.298661, 0.320685, 0.341464", \
                  "0.262459, 0.273474, 0.289048, 0.309873, 0.331903, 0.352696", \
                  "0.285545, 0.296577, 0.312164, 0.332996, 0.355047, 0.375861", \
                  "0.332327, 0.343355, 0.358949, 0.379798, 0.401868, 0.422711", \
                  "0.39689, 0.407917, 0.423516, 0.44438, 0.466473, 0.487337");
        }
        fall_transition (spine_chain4_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.0232806, 0.0313077, 0.04478, 0.0663251, 0.0926141, 0.119296", \
                  "0.0232413, 0.031242, 0.044779, 0.066353, 0.0926276, 0.119299", \
                  "0.0234366, 0.0313064, 0.0447114, 0.066399, 0.0926342, 0.119326", \
                  "0.0232873, 0.0313218, 0.0447919, 0.0663548, 0.0926753, 0.119387", \
                  "0.0234152, 0.031408, 0.0447089, 0.0664436, 0.0927065, 0.119461", \
                  "0.0235262, 0.0313261, 0.04482, 0.0664428, 0.0927815, 0.119521");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_chain4_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.686155, 0.688902, 0.697088, 0.707823, 0.715512, 0.71941", \
                  "0.685548, 0.688294, 0.696481, 0.707217, 0.714918, 0.718885", \
                  "0.684706, 0.687478, 0.695664, 0.706405, 0.714119, 0.718178", \
                  "0.683418, 0.686207, 0.694391, 0.705138, 0.712874, 0.717079", \
                  "0.682267, 0.684993, 0.693146, 0.703854, 0.711619, 0.716056", \
                  "0.682911, 0.685531, 0.693545, 0.704157, 0.711941, 0.716595");
        }
        fall_power (spine_chain4_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.02, 0.1, 0.25, 0.5, 0.8, 1.1");
          values ("0.684597, 0.690106, 0.704404, 0.719539, 0.729157, 0.735104", \
                  "0.683914, 0.689432, 0.703741, 0.718878, 0.728491, 0.734397", \
                  "0.683107, 0.688625, 0.702959, 0.718095, 0.727691, 0.733534", \
                  "0.681855, 0.687396, 0.701723, 0.716845, 0.726434, 0.732165", \
                  "0.680928, 0.686452, 0.700709, 0.715794, 0.725354, 0.730907", \
                  "0.682675, 0.687906, 0.701874, 0.716828, 0.726388, 0.731849");
        }
      }
    }
  }
}
