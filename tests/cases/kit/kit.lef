VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sky130_fd_sc_hd__nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END sky130_fd_sc_hd__nand2_1
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__inv_16
  CLASS CORE ;
  SIZE 7.36 BY 2.72 ;
END sky130_fd_sc_hd__inv_16
MACRO sky130_fd_sc_hd__dfrtp_1
  CLASS CORE ;
  SIZE 9.2 BY 2.72 ;
END sky130_fd_sc_hd__dfrtp_1
MACRO sky130_fd_sc_hd__conb_1
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END sky130_fd_sc_hd__conb_1
MACRO sky130_fd_sc_hd__tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  SIZE 0.46 BY 2.72 ;
END sky130_fd_sc_hd__tapvpwrvgnd_1
MACRO planted_nosize_1
  CLASS CORE ;
  ORIGIN 0 0 ;
END planted_nosize_1
END LIBRARY
