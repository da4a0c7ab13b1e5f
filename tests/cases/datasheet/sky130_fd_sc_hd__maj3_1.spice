* hand-made stand-in for the kit's extracted maj3_1, four transistors, one of them over two lines
.subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X
X0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n1 A VGND VNB
+ sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
X3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cw0 A B 1.3e-16
R0 X n2 10
.ends sky130_fd_sc_hd__maj3_1
