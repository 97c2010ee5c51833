* planted_nand2_nodir netlist for kit tests, ports only
.subckt planted_nand2_nodir A B VGND VNB VPB VPWR Y
.ends planted_nand2_nodir
