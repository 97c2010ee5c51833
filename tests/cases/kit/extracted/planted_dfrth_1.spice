* planted_dfrth_1 netlist for kit tests, ports only
.subckt planted_dfrth_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends planted_dfrth_1
