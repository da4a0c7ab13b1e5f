* dicelat_1 ports in the order that umkeep.cli cdl writes them
.subckt umkeep__dicelat_1 D GATE Q VGND VNB VPB VPWR
.ends
