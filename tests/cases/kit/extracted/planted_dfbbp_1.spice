* planted_dfbbp_1 netlist for kit tests, ports only
.subckt planted_dfbbp_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q
.ends planted_dfbbp_1
