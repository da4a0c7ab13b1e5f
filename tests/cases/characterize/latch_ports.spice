* the ports of dicelat_1, for decks that only name them
.subckt umkeep__dicelat_1 D GATE Q VGND VNB VPB VPWR
.ends
