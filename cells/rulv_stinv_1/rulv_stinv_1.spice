* rulv_stinv_1: Schmitt-trigger inverter, six-transistor core with 8:2:4 unit fingers on each side
.subckt rulv_stinv_1 A VGND VNB VPB VPWR Y
XN0 X A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8
XN1 Y A X VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2
XN2 VPWR Y X VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4
XP0 Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8
XP1 Y A Z VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
XP2 VGND Y Z VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4
.ends rulv_stinv_1
