* a line of a kind that the count does not read
.subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X
X0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
D0 VGND A sky130_fd_pr__diode_pw2nd_05v5 area=0.43
.ends sky130_fd_sc_hd__maj3_1
