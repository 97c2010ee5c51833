* sky130_fd_sc_hd__dfrtp_1 netlist for kit tests, ports only
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends sky130_fd_sc_hd__dfrtp_1
