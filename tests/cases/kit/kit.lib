library ("planted_kit") {
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    pin ("A") {
      direction : "input";
      capacitance : 0.0024;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0024;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
      timing () {
        related_pin : "A";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.02");
          values ("0.1, 0.2");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__inv_16") {
    area : 20.0192;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
    }
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
    ff ("IQ", "IQ_N") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      clock : "true";
      direction : "input";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("RESET_B") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
  cell ("sky130_fd_sc_hd__dfstp_1") {
    area : 26.2752;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      preset : "!SET_B";
    }
    pin ("CLK") {
      clock : "true";
      direction : "input";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("SET_B") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
  cell ("sky130_fd_sc_hd__conb_1") {
    area : 3.7536;
    pin ("HI") {
      direction : "output";
      function : "1";
    }
    pin ("LO") {
      direction : "output";
      function : "0";
    }
  }
  cell ("sky130_fd_sc_hd__decap_3") {
    area : 3.7536;
  }
  cell ("planted_dfbbp_1") {
    area : 30.0;
    ff ("IQ", "IQ_N") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
      preset : "!SET_B";
    }
    pin ("CLK") {
      clock : "true";
      direction : "input";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("RESET_B") {
      direction : "input";
    }
    pin ("SET_B") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
  cell ("planted_dfrth_1") {
    area : 25.024;
    ff ("IQ", "IQ_N") {
      clear : "RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      clock : "true";
      direction : "input";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("RESET_B") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
  cell ("planted_nand2_nodir") {
    area : 3.7536;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      capacitance : 0.0024;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
    }
  }
}
