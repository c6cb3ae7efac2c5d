/* Two kit cells cut to the tables that the kit pair's delay reads, with round values for a hand calculation */
library ("results_kit_pair") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__dlclkp_4") {
        pin ("CLK") {
            capacitance : 0.0048780000;
            direction : "input";
        }
        pin ("GATE") {
            capacitance : 0.0016640000;
            direction : "input";
        }
        pin ("GCLK") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0050000000, 0.0100000000");
                    values("0.2000000000, 0.2400000000", \
                        "0.2200000000, 0.2600000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0050000000, 0.0100000000");
                    values("0.1000000000, 0.1200000000", \
                        "0.1400000000, 0.1600000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0050000000, 0.0100000000");
                    values("0.0200000000, 0.0400000000", \
                        "0.0200000000, 0.0400000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0050000000, 0.0100000000");
                    values("0.0400000000, 0.0800000000", \
                        "0.0400000000, 0.0800000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_16") {
        pin ("A") {
            capacitance : 0.0075000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0700000000");
                    index_2("0.1000000000, 0.5000000000");
                    values("0.1000000000, 0.3000000000", \
                        "0.1600000000, 0.3600000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0700000000");
                    index_2("0.1000000000, 0.5000000000");
                    values("0.2000000000, 0.4000000000", \
                        "0.3200000000, 0.5200000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
