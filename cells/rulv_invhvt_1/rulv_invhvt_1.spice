* rulv_invhvt_1: leakage-reference inverter, one nfet_01v8 finger and six pfet_01v8_hvt fingers
.subckt rulv_invhvt_1 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=6
.ends rulv_invhvt_1
