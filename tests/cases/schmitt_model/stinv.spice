* Planted extraction of a Schmitt inverter: two fingers of MN1 and MP1 at Y, and wiring on Y
.subckt rulv_stinv_1 A VGND VNB VPB VPWR Y
X0 x A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 Y A x VNB sky130_fd_pr__nfet_01v8_lvt ad=0.05 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 x A Y VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.07 ps=0.7 w=0.42 l=0.15
X3 x Y VPWR VNB sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=0.7 as=0.9 ps=0.7 w=0.42 l=0.15
X4 Y A z VPB sky130_fd_pr__pfet_01v8 ad=0.03 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X5 z A Y VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.04 ps=0.7 w=0.42 l=0.15
X6 z A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 A Y 1e-16
Cw1 Y VGND 2e-16
Cw2 VPB Y 3e-16
Cw3 A VGND 5e-15
.ends rulv_stinv_1
.subckt other A Y
X0 Y A 0 0 sky130_fd_pr__nfet_01v8_lvt ad=5 pd=0.7 as=5 ps=0.7 w=0.42 l=0.15
C0 Y 0 1e-12
.ends other
