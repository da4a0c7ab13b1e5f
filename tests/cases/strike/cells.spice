* Three cells that name the storage nets as Magic's extraction names them, to be read and never simulated
.subckt umkeep__dicelat_1 D GATE Q VGND VNB VPB VPWR
X0 d_ D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 d_ D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 x0 x1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 x0 x3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
X4 x1 x2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 x1 x0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
X6 x2 x3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
X8 x3 x0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 x3 x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
X10 Q x1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X11 Q x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
.subckt umkeep__c2_1 A B Y VGND VNB VPB VPWR
X0 o A o__n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 o__n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 o A o__p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15
X3 o__p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15
X4 Y o VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X5 Y o VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 a_713_21 a_560_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_713_21 a_560_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 a_560_47 a_713_21 VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
X3 a_560_47 a_713_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 Q a_713_21 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 Q a_713_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
