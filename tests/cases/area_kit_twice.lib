library (area_case) {
    cell ("sky130_fd_sc_hd__clkbuf_16") {
        area : 25.024;
    }
    cell ("sky130_fd_sc_hd__clkbuf_16") {
        area : 25.024;
    }
}
