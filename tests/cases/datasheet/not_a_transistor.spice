* a subcircuit instance where a transistor should be
.subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X
X0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 X n1 VPWR VPB sky130_fd_sc_hd__inv_1
.ends sky130_fd_sc_hd__maj3_1
