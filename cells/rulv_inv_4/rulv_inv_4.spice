* rulv_inv_4: inverter, four unit fingers each side
.subckt rulv_inv_4 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4
.ends rulv_inv_4
