MACRO rulv_inv_1
  SIZE 1.380 BY 2.720 ;
END rulv_inv_1
