* rulv_buf_8: buffer, three-finger input stage and eight-finger output stage
.subckt rulv_buf_8 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=3
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=3
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8
.ends rulv_buf_8
