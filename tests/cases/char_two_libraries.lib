/* char_two_libraries: a second library group follows the first */
library (spine_tt) {
  time_unit : "1ns";
  cell (spine_inv_unit) {
    area : 8.96;
  }
}
library (spine_ss) {
  time_unit : "1ns";
  cell (spine_inv_unit) {
    area : 8.96;
  }
}
