/* Planted library cut short inside a cell */
library (garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.7536;
    cell_leakage_power : 8e-06;
    pin (A) {
      direction : input;
      capacitance : 0.005
