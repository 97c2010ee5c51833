* rulv_clkbuf_8: clock buffer, three-finger input stage, eight-finger output stage
.subckt rulv_clkbuf_8 A VGND VNB VPB VPWR X
XN0 mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=3
XP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=3
XN1 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8
XP1 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8
.ends rulv_clkbuf_8
