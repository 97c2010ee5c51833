* sky130_fd_sc_hd__tapvpwrvgnd_1 netlist for kit tests, ports only
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends sky130_fd_sc_hd__tapvpwrvgnd_1
