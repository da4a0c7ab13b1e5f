* a subcircuit with no transistor
.subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X
Cw0 A B 1.3e-16
.ends sky130_fd_sc_hd__maj3_1
