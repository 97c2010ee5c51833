* sky130_fd_sc_hd__dfstp_1 netlist for kit tests, ports only
.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
.ends sky130_fd_sc_hd__dfstp_1
