/* char_cell_on_top: a cell group stands where the library group belongs */
cell (spine_inv_unit) {
  area : 8.96;
  pin (A) {
    direction : input;
    capacitance : 0.00265;
  }
}
