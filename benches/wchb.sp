* wchb: four-stage 1-bit dual-rail WCHB pipeline of c2rn_1 and nor2_1 with an eager environment

* supply
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vreset reset_b 0 pwl(0 0 100p 0 150p {vdd})
vgo go 0 pwl(0 0 200p 0 250p {vdd})

* source: alternating tokens, each sent when stage 1 is ready and withdrawn once it is taken
xsrc_t go e1 q vgnd vgnd vpwr vpwr d0_t sky130_fd_sc_hd__and3_1
xsrc_f go e1 qb vgnd vgnd vpwr vpwr d0_f sky130_fd_sc_hd__and3_1
xclock e1 vgnd vgnd vpwr vpwr clock sky130_fd_sc_hd__inv_1
xtoggle clock qb vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
xinvert q vgnd vgnd vpwr vpwr qb sky130_fd_sc_hd__inv_1

* stages
xd1_t d0_t e2 reset_b d1_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xd1_f d0_f e2 reset_b d1_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xe1 d1_t d1_f vgnd vgnd vpwr vpwr e1 sky130_fd_sc_hd__nor2_1
xd2_t d1_t e3 reset_b d2_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xd2_f d1_f e3 reset_b d2_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xe2 d2_t d2_f vgnd vgnd vpwr vpwr e2 sky130_fd_sc_hd__nor2_1
xd3_t d2_t e4 reset_b d3_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xd3_f d2_f e4 reset_b d3_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xe3 d3_t d3_f vgnd vgnd vpwr vpwr e3 sky130_fd_sc_hd__nor2_1
xd4_t d3_t e5 reset_b d4_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xd4_f d3_f e5 reset_b d4_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xe4 d4_t d4_f vgnd vgnd vpwr vpwr e4 sky130_fd_sc_hd__nor2_1

* sink: acknowledges at once
xsink d4_t d4_f vgnd vgnd vpwr vpwr e5 sky130_fd_sc_hd__nor2_1

* the reset empties the stages, and the source's toggle flop has no reset, so q starts low from here
.ic v(q)=0

.control
tran 1p 50n 0 5p
set wr_vecnames
set wr_singlescale
wrdata wchb.txt v(reset_b) v(go) v(d0_t) v(d0_f) v(e1) v(clock) v(q) v(qb) v(d1_t) v(d1_f) v(e2) v(d2_t) v(d2_f) v(e3) v(d3_t) v(d3_f) v(e4) v(d4_t) v(d4_f) v(e5) v(xd1_t.o) v(xd1_f.o) v(xd2_t.o) v(xd2_f.o) v(xd3_t.o) v(xd3_f.o) v(xd4_t.o) v(xd4_f.o)
.endc
.end
