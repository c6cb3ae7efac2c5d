library ("kitcheck_tiny") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    input_threshold_pct_fall : 55.000000000;
    input_threshold_pct_rise : 45.000000000;
    output_threshold_pct_fall : 60.000000000;
    output_threshold_pct_rise : 40.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__clkinv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_3_3") {
                    index_1("0.0500000000, 0.1224745000, 0.3000000000");
                    index_2("0.0100000000, 0.0400000000, 0.1000000000");
                    values("0.0300000000, 0.0600000000, 0.1200000000", \
                        "0.0400000000, 0.0700000000, 0.1300000000", \
                        "0.0600000000, 0.0900000000, 0.1500000000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0500000000, 0.1224745000, 0.3000000000");
                    index_2("0.0100000000, 0.0400000000, 0.1000000000");
                    values("0.0200000000, 0.0400000000, 0.0800000000", \
                        "0.0300000000, 0.0500000000, 0.0900000000", \
                        "0.0500000000, 0.0700000000, 0.1100000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_16") {
        area : 20.019200000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023920000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_3_3") {
                    index_1("0.0500000000, 0.1224745000, 0.3000000000");
                    index_2("0.1000000000, 0.4019172000, 1.0000000000");
                    values("0.2500000000, 0.3300000000, 0.5500000000", \
                        "0.2800000000, 0.3596272000, 0.5800000000", \
                        "0.3500000000, 0.4200000000, 0.6500000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0500000000, 0.1224745000, 0.3000000000");
                    index_2("0.1000000000, 0.4019172000, 1.0000000000");
                    values("0.3000000000, 0.4000000000, 0.7000000000", \
                        "0.3200000000, 0.4215236000, 0.7200000000", \
                        "0.4000000000, 0.5000000000, 0.8000000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("del_1_3_3") {
                    index_1("0.0500000000, 0.1224745000, 0.3000000000");
                    index_2("0.1000000000, 0.2000000000, 0.5000000000");
                    values("0.2500000000, 0.3300000000, 0.5500000000", \
                        "0.2800000000, 0.3600000000, 0.5800000000", \
                        "0.3500000000, 0.4200000000, 0.6500000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0500000000, 0.1224745000, 0.3000000000");
                    index_2("0.1000000000, 0.3000000000, 0.5000000000");
                    values("0.3000000000, 0.4000000000, 0.7000000000", \
                        "0.3200000000, 0.4200000000, 0.7200000000", \
                        "0.4000000000, 0.5000000000, 0.8000000000");
                }
            }
        }
    }
}
