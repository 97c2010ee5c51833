/* Planted rulv cells with linear tables */
library (rulv_planted) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 10, 100");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (rulv_inv_1) {
    area : 3.7536;
    cell_leakage_power : 0.0008;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ("3.5, 5.75, 28.25", "5.75, 8, 30.5", "28.25, 30.5, 53");
        }
        cell_fall (delay_template_3x3) {
          values ("3.5, 5.75, 28.25", "5.75, 8, 30.5", "28.25, 30.5, 53");
        }
        rise_transition (delay_template_3x3) {
          values ("5, 9.5, 54.5", "9.5, 14, 59", "54.5, 59, 104");
        }
        fall_transition (delay_template_3x3) {
          values ("5, 9.5, 54.5", "9.5, 14, 59", "54.5, 59, 104");
        }
      }
    }
  }
  cell (rulv_inv_4) {
    area : 6.256;
    cell_leakage_power : 0.0032;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ("3.5, 5.75, 28.25", "5.75, 8, 30.5", "28.25, 30.5, 53");
        }
        cell_fall (delay_template_3x3) {
          values ("3.5, 5.75, 28.25", "5.75, 8, 30.5", "28.25, 30.5, 53");
        }
        rise_transition (delay_template_3x3) {
          values ("5, 9.5, 54.5", "9.5, 14, 59", "54.5, 59, 104");
        }
        fall_transition (delay_template_3x3) {
          values ("5, 9.5, 54.5", "9.5, 14, 59", "54.5, 59, 104");
        }
      }
    }
  }
  cell (rulv_buf_8) {
    area : 15.0144;
    cell_leakage_power : 0.0085;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ("3.5, 5.75, 28.25", "5.75, 8, 30.5", "28.25, 30.5, 53");
        }
        cell_fall (delay_template_3x3) {
          values ("3.5, 5.75, 28.25", "5.75, 8, 30.5", "28.25, 30.5, 53");
        }
        rise_transition (delay_template_3x3) {
          values ("5, 9.5, 54.5", "9.5, 14, 59", "54.5, 59, 104");
        }
        fall_transition (delay_template_3x3) {
          values ("5, 9.5, 54.5", "9.5, 14, 59", "54.5, 59, 104");
        }
      }
    }
  }
  cell (rulv_invhvt_1) {
    area : 8.7584;
    cell_leakage_power : 4e-06;
    leakage_power () {
      when : "!A";
      value : 4.2e-06;
    }
    leakage_power () {
      when : "A";
      value : 3.8e-06;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ("3.5, 5.75, 28.25", "5.75, 8, 30.5", "28.25, 30.5, 53");
        }
        cell_fall (delay_template_3x3) {
          values ("3.5, 5.75, 28.25", "5.75, 8, 30.5", "28.25, 30.5, 53");
        }
        rise_transition (delay_template_3x3) {
          values ("5, 9.5, 54.5", "9.5, 14, 59", "54.5, 59, 104");
        }
        fall_transition (delay_template_3x3) {
          values ("5, 9.5, 54.5", "9.5, 14, 59", "54.5, 59, 104");
        }
      }
    }
  }
}
