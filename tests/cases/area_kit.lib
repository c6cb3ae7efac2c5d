library (area_case) {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 25.024;
        pin ("A") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_16") {
        leakage_power () {
            value : 0.0141674;
            when : "A";
        }
        area : 25.024000000;
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell (sky130_fd_sc_hd__clkbuf_16_tall) {
        area : 29.44;
    }
    cell ("sky130_fd_sc_hd__clkbuf_16_under") {
        area : 24.996;
    }
    cell ("sky130_fd_sc_hd__clkbuf_16_near") {
        area : 25.001;
    }
    cell ("sky130_fd_sc_hd__clkbuf_16_garbled") {
        area : wide;
    }
}
