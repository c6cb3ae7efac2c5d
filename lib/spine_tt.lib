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
      capacitance : 0.00318947;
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
  cell (spine_inv_slice) {
    area : 18.8160;
    cell_leakage_power : 2.1085;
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
      value : 0.026982;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 4.19002;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0202125;
      rise_capacitance : 0.0202139;
      fall_capacitance : 0.0202112;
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
          values ("0.0209172, 0.0333422, 0.0512012, 0.0864163, 0.121423, 0.162152", \
                  "0.0284369, 0.0405315, 0.0585057, 0.093935, 0.129049, 0.169848", \
                  "0.0376265, 0.0524043, 0.070006, 0.105351, 0.140503, 0.181349", \
                  "0.049154, 0.0704252, 0.0932139, 0.128637, 0.163625, 0.204425", \
                  "0.064765, 0.0950536, 0.128442, 0.177164, 0.214849, 0.25522", \
                  "0.0842605, 0.124503, 0.171069, 0.241024, 0.295365, 0.348166");
        }
        rise_transition (spine_inv_slice_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.016913, 0.0349512, 0.0618189, 0.114937, 0.167679, 0.22903", \
                  "0.0188849, 0.0351024, 0.0619037, 0.114987, 0.167703, 0.22904", \
                  "0.0278427, 0.0398473, 0.0630071, 0.114917, 0.167672, 0.229024", \
                  "0.0405858, 0.0560495, 0.0741769, 0.118539, 0.168023, 0.228911", \
                  "0.0612576, 0.0833905, 0.107446, 0.144972, 0.185784, 0.238362", \
                  "0.0919885, 0.12274, 0.157288, 0.207634, 0.247516, 0.290181");
        }
        cell_fall (spine_inv_slice_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0186971, 0.0283959, 0.0422498, 0.0696954, 0.0971604, 0.129228", \
                  "0.0256112, 0.0353183, 0.0493869, 0.0770984, 0.104692, 0.136838", \
                  "0.0330727, 0.0461751, 0.0606153, 0.0883988, 0.116079, 0.14829", \
                  "0.0424795, 0.0611995, 0.0814505, 0.111359, 0.138947, 0.171155", \
                  "0.0544925, 0.0811429, 0.1106, 0.154013, 0.187791, 0.221007", \
                  "0.0667187, 0.103197, 0.144299, 0.206018, 0.254355, 0.301617");
        }
        fall_transition (spine_inv_slice_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0120095, 0.0247739, 0.0440358, 0.0826084, 0.121064, 0.16576", \
                  "0.0138906, 0.0250598, 0.0441678, 0.0827691, 0.121206, 0.165871", \
                  "0.0208888, 0.0302034, 0.0461468, 0.0828155, 0.121268, 0.165929", \
                  "0.0315181, 0.0439449, 0.0582396, 0.0885101, 0.12304, 0.16593", \
                  "0.0496155, 0.0668127, 0.0862219, 0.116548, 0.144073, 0.179875", \
                  "0.0782871, 0.101223, 0.127651, 0.168154, 0.200997, 0.234567");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_inv_slice_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("0.0532985, 0.0554852, 0.0565185, 0.0571575, 0.0573885, 0.0575193", \
                  "0.0514323, 0.0532752, 0.054769, 0.0560328, 0.0565748, 0.0569075", \
                  "0.0514905, 0.0524139, 0.0536009, 0.0550025, 0.0557389, 0.0562371", \
                  "0.053259, 0.0530674, 0.0533888, 0.0542603, 0.0549391, 0.0554912", \
                  "0.0588637, 0.0571872, 0.0561268, 0.0555045, 0.055472, 0.0556256", \
                  "0.0714898, 0.0678326, 0.0649502, 0.0620021, 0.0604817, 0.0594818");
        }
        fall_power (spine_inv_slice_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.008, 0.024, 0.048, 0.096, 0.144, 0.2");
          values ("-0.013535, -0.011536, -0.0106326, -0.0101097, -0.00992297, -0.00981679", \
                  "-0.0163997, -0.0139883, -0.0123459, -0.0111201, -0.0106342, -0.0103432", \
                  "-0.0177468, -0.0158242, -0.0140229, -0.012308, -0.0115281, -0.0110314", \
                  "-0.0179219, -0.0170192, -0.0156576, -0.0138554, -0.0128233, -0.0120939", \
                  "-0.0151414, -0.016121, -0.0159985, -0.0150288, -0.0141532, -0.0133725", \
                  "-0.00572743, -0.00999692, -0.0123672, -0.0135393, -0.0136217, -0.0133943");
        }
      }
    }
  }
  cell (spine_nand2_unit) {
    area : 13.1840;
    cell_leakage_power : 0.269399;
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
      capacitance : 0.00387729;
      rise_capacitance : 0.00390721;
      fall_capacitance : 0.00384738;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00440752;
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
                  "-0.00034983, -0.000169273, -4.01336e-06, 0.00014437, 0.000211179, 0.000262536", \
                  "-0.00055415, -0.000398462, -0.000226696, -3.17471e-05, 7.14791e-05, 0.000157085", \
                  "-0.00062534, -0.000550137, -0.000429997, -0.000246948, -0.000125015, -7.88121e-06", \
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
  cell (spine_nor2_unit) {
    area : 13.1840;
    cell_leakage_power : 0.382013;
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
      value : 0.0067562;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.04748;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.45223;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0215859;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00440017;
      rise_capacitance : 0.00440077;
      fall_capacitance : 0.00439957;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00486472;
      rise_capacitance : 0.00486556;
      fall_capacitance : 0.00486387;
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
          values ("0.0544754, 0.0727293, 0.102344, 0.160969, 0.219402, 0.301105", \
                  "0.0619283, 0.0802908, 0.110051, 0.168817, 0.227316, 0.309068", \
                  "0.0722207, 0.0905961, 0.120409, 0.179274, 0.237835, 0.31964", \
                  "0.0887673, 0.109133, 0.139252, 0.198211, 0.25685, 0.338735", \
                  "0.111559, 0.137914, 0.174704, 0.23742, 0.296276, 0.378338", \
                  "0.135893, 0.173247, 0.222413, 0.300861, 0.368132, 0.453405");
        }
        rise_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0477744, 0.0731015, 0.115449, 0.20017, 0.284823, 0.403281", \
                  "0.0478182, 0.0731165, 0.115457, 0.200173, 0.284831, 0.403277", \
                  "0.048544, 0.0733589, 0.115519, 0.20018, 0.284832, 0.403277", \
                  "0.0558863, 0.0781398, 0.117591, 0.200339, 0.284849, 0.403278", \
                  "0.0762764, 0.0983251, 0.133201, 0.208528, 0.288381, 0.403713", \
                  "0.112711, 0.136685, 0.173927, 0.244326, 0.314848, 0.420979");
        }
        cell_fall (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0514377, 0.0660881, 0.0891987, 0.133709, 0.177455, 0.238244", \
                  "0.0579161, 0.0726544, 0.0959043, 0.140516, 0.184308, 0.24513", \
                  "0.0685451, 0.0832898, 0.106623, 0.151371, 0.195236, 0.256113", \
                  "0.0911857, 0.105826, 0.12883, 0.173629, 0.217568, 0.278517", \
                  "0.126481, 0.147315, 0.176286, 0.223073, 0.26684, 0.327751", \
                  "0.169632, 0.198623, 0.239415, 0.305335, 0.359505, 0.424001");
        }
        fall_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0457727, 0.0630882, 0.091739, 0.149121, 0.206716, 0.287529", \
                  "0.0453871, 0.0628693, 0.0916627, 0.149105, 0.206712, 0.287528", \
                  "0.0447755, 0.0621537, 0.09141, 0.14906, 0.206703, 0.287526", \
                  "0.0525676, 0.067034, 0.0929631, 0.148746, 0.20663, 0.287516", \
                  "0.0771175, 0.0928724, 0.114792, 0.160854, 0.211964, 0.288362", \
                  "0.113118, 0.135427, 0.165525, 0.213428, 0.255103, 0.318539");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0205879, 0.0206703, 0.0207201, 0.0207481, 0.0207412, 0.020483", \
                  "0.020393, 0.0205111, 0.0206066, 0.0206794, 0.0206945, 0.0204611", \
                  "0.0202672, 0.0203781, 0.020491, 0.0205973, 0.0206343, 0.0204354", \
                  "0.0201679, 0.020251, 0.0203538, 0.0204784, 0.0205388, 0.0203952", \
                  "0.0201359, 0.020181, 0.0202443, 0.0203424, 0.0204111, 0.0203413", \
                  "0.0205313, 0.0204618, 0.0204192, 0.0204127, 0.0204294, 0.0203933");
        }
        fall_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.00272253, 0.00276257, 0.00278731, 0.00279341, 0.00279067, 0.00278261", \
                  "0.00227759, 0.0023606, 0.00244135, 0.00248892, 0.00250417, 0.00250928", \
                  "0.00190039, 0.0020239, 0.00215162, 0.0022594, 0.00230585, 0.00233469", \
                  "0.0015286, 0.00166118, 0.00181338, 0.0019857, 0.00207483, 0.0021419", \
                  "0.00137574, 0.00143233, 0.00153544, 0.00170448, 0.00181919, 0.001922", \
                  "0.00187618, 0.00178462, 0.00172274, 0.00172217, 0.00176562, 0.00183145");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0399169, 0.0584597, 0.0883924, 0.1473, 0.205867, 0.287702", \
                  "0.0451761, 0.0637207, 0.0939548, 0.153189, 0.211912, 0.293862", \
                  "0.0554712, 0.0731188, 0.103179, 0.162552, 0.221396, 0.303453", \
                  "0.0716371, 0.0935555, 0.123, 0.181974, 0.240796, 0.322894", \
                  "0.091532, 0.122622, 0.163358, 0.226171, 0.284307, 0.366029", \
                  "0.112794, 0.154831, 0.211282, 0.298587, 0.368536, 0.4519");
        }
        rise_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.045631, 0.0720625, 0.115113, 0.200132, 0.284818, 0.403281", \
                  "0.0448436, 0.0716681, 0.114993, 0.200123, 0.284826, 0.403277", \
                  "0.0478367, 0.0715718, 0.1145, 0.200066, 0.284819, 0.403276", \
                  "0.0637053, 0.0822112, 0.118512, 0.199438, 0.284729, 0.403272", \
                  "0.087269, 0.113193, 0.146807, 0.214363, 0.290002, 0.403374", \
                  "0.123835, 0.157164, 0.201931, 0.273075, 0.336116, 0.432995");
        }
        cell_fall (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0374178, 0.0513972, 0.0735663, 0.116999, 0.160154, 0.220446", \
                  "0.0434967, 0.0578674, 0.0805426, 0.124433, 0.167784, 0.228217", \
                  "0.0539575, 0.0681465, 0.0910089, 0.135272, 0.178834, 0.239432", \
                  "0.0708865, 0.0890895, 0.112768, 0.15714, 0.200898, 0.261696", \
                  "0.0931885, 0.119602, 0.15395, 0.205899, 0.249572, 0.310397", \
                  "0.11947, 0.156123, 0.204587, 0.278718, 0.337415, 0.405738");
        }
        fall_transition (spine_nor2_unit_delay) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0282258, 0.0455879, 0.0745075, 0.132317, 0.190126, 0.271067", \
                  "0.0281357, 0.0455596, 0.0744986, 0.132317, 0.19013, 0.271065", \
                  "0.0302268, 0.0458193, 0.0744446, 0.132313, 0.190129, 0.271065", \
                  "0.0429744, 0.0554124, 0.0787648, 0.132487, 0.190117, 0.271065", \
                  "0.06582, 0.0832655, 0.106377, 0.148842, 0.197954, 0.272843", \
                  "0.0994191, 0.123944, 0.156061, 0.205544, 0.246448, 0.307147");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("0.0163299, 0.0165479, 0.0166767, 0.0167614, 0.0167832, 0.0165705", \
                  "0.0158668, 0.0161598, 0.0163991, 0.0165907, 0.0166624, 0.0164954", \
                  "0.0156499, 0.015887, 0.0161438, 0.0164008, 0.0165171, 0.0164032", \
                  "0.0156861, 0.0157816, 0.0159484, 0.0161896, 0.0163312, 0.0162791", \
                  "0.0163013, 0.0161886, 0.0161369, 0.0161797, 0.0162537, 0.0162221", \
                  "0.0179917, 0.0176236, 0.017268, 0.0169263, 0.0167756, 0.0166185");
        }
        fall_power (spine_nor2_unit_energy) {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.25, 0.5");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.03, 0.044");
          values ("-0.00282228, -0.00249751, -0.00231046, -0.0021933, -0.00215104, -0.00212326", \
                  "-0.00346563, -0.00295817, -0.0025517, -0.00224291, -0.00212026, -0.00203511", \
                  "-0.00397028, -0.00346553, -0.00295621, -0.00248275, -0.00227094, -0.00211708", \
                  "-0.00438709, -0.00400288, -0.00351092, -0.00292858, -0.00261646, -0.00236871", \
                  "-0.00444721, -0.00429941, -0.00400332, -0.00350119, -0.00314753, -0.00282157", \
                  "-0.00358957, -0.0038167, -0.00387856, -0.00372332, -0.00350608, -0.00323337");
        }
      }
    }
  }
}
