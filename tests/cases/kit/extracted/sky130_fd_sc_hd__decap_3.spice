* sky130_fd_sc_hd__decap_3 netlist for kit tests, ports only
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
.ends sky130_fd_sc_hd__decap_3
