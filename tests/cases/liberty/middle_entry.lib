/* Planted typical Liberty whose middle table entries stand apart from the rest */
library (rulv__tt_025C_0v50) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (rulv_inv_1) {
    area : 3.7536;
    pin (A) {
      direction : input;
      capacitance : 0.00074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("20, 180, 1620");
          index_2 ("0.0005, 0.00322, 0.0207");
          values ("9.99, 9.99, 9.99", \
                  "9.99, 1234.5, 9.99", \
                  "9.99, 9.99, 9.99");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("20, 180, 1620");
          index_2 ("0.0005, 0.00322, 0.0207");
          values ("8.88, 8.88, 8.88", \
                  "8.88, 0.045678, 8.88", \
                  "8.88, 8.88, 8.88");
        }
      }
    }
  }
}
