* sky130_fd_sc_hd__conb_1 netlist for kit tests, ports only
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends sky130_fd_sc_hd__conb_1
