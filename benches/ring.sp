* ring: WCHB rings of four and six stages of c2rn_1 and nor2_1, each emptied by the reset and filled by an injector until it stalls

* supply and controls
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vreset reset_b 0 pwl(0 0 100p 0 150p {vdd})
vgo go 0 pwl(0 0 200p 0 250p {vdd})
* the closing link from the last stage is held off while the injector fills the ring, and closed at 20 ns
vclose close 0 pwl(0 0 20n 0 20.05n {vdd})

* ring of 4: the injector offers a true token whenever stage 1 is empty, through an or2 with the last stage
xr4_inject go r4_e1 vgnd vgnd vpwr vpwr r4_i_t sky130_fd_sc_hd__and2_1
xr4_merge r4_d4_t r4_i_t vgnd vgnd vpwr vpwr r4_d0_t sky130_fd_sc_hd__or2_1
xr4_link r4_e1 close vgnd vgnd vpwr vpwr r4_e5 sky130_fd_sc_hd__and2_1
xr4_d1_t r4_d0_t r4_e2 reset_b r4_d1_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr4_d1_f r4_d4_f r4_e2 reset_b r4_d1_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr4_e1 r4_d1_t r4_d1_f vgnd vgnd vpwr vpwr r4_e1 sky130_fd_sc_hd__nor2_1
xr4_d2_t r4_d1_t r4_e3 reset_b r4_d2_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr4_d2_f r4_d1_f r4_e3 reset_b r4_d2_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr4_e2 r4_d2_t r4_d2_f vgnd vgnd vpwr vpwr r4_e2 sky130_fd_sc_hd__nor2_1
xr4_d3_t r4_d2_t r4_e4 reset_b r4_d3_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr4_d3_f r4_d2_f r4_e4 reset_b r4_d3_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr4_e3 r4_d3_t r4_d3_f vgnd vgnd vpwr vpwr r4_e3 sky130_fd_sc_hd__nor2_1
xr4_d4_t r4_d3_t r4_e5 reset_b r4_d4_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr4_d4_f r4_d3_f r4_e5 reset_b r4_d4_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr4_e4 r4_d4_t r4_d4_f vgnd vgnd vpwr vpwr r4_e4 sky130_fd_sc_hd__nor2_1

* ring of 6: the injector offers a true token whenever stage 1 is empty, through an or2 with the last stage
xr6_inject go r6_e1 vgnd vgnd vpwr vpwr r6_i_t sky130_fd_sc_hd__and2_1
xr6_merge r6_d6_t r6_i_t vgnd vgnd vpwr vpwr r6_d0_t sky130_fd_sc_hd__or2_1
xr6_link r6_e1 close vgnd vgnd vpwr vpwr r6_e7 sky130_fd_sc_hd__and2_1
xr6_d1_t r6_d0_t r6_e2 reset_b r6_d1_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_d1_f r6_d6_f r6_e2 reset_b r6_d1_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_e1 r6_d1_t r6_d1_f vgnd vgnd vpwr vpwr r6_e1 sky130_fd_sc_hd__nor2_1
xr6_d2_t r6_d1_t r6_e3 reset_b r6_d2_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_d2_f r6_d1_f r6_e3 reset_b r6_d2_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_e2 r6_d2_t r6_d2_f vgnd vgnd vpwr vpwr r6_e2 sky130_fd_sc_hd__nor2_1
xr6_d3_t r6_d2_t r6_e4 reset_b r6_d3_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_d3_f r6_d2_f r6_e4 reset_b r6_d3_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_e3 r6_d3_t r6_d3_f vgnd vgnd vpwr vpwr r6_e3 sky130_fd_sc_hd__nor2_1
xr6_d4_t r6_d3_t r6_e5 reset_b r6_d4_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_d4_f r6_d3_f r6_e5 reset_b r6_d4_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_e4 r6_d4_t r6_d4_f vgnd vgnd vpwr vpwr r6_e4 sky130_fd_sc_hd__nor2_1
xr6_d5_t r6_d4_t r6_e6 reset_b r6_d5_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_d5_f r6_d4_f r6_e6 reset_b r6_d5_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_e5 r6_d5_t r6_d5_f vgnd vgnd vpwr vpwr r6_e5 sky130_fd_sc_hd__nor2_1
xr6_d6_t r6_d5_t r6_e7 reset_b r6_d6_t vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_d6_f r6_d5_f r6_e7 reset_b r6_d6_f vgnd vgnd vpwr vpwr umkeep__c2rn_1
xr6_e6 r6_d6_t r6_d6_f vgnd vgnd vpwr vpwr r6_e6 sky130_fd_sc_hd__nor2_1

.control
tran 1p 30n 0 5p
set wr_vecnames
set wr_singlescale
wrdata ring.txt v(reset_b) v(go) v(close) v(r4_i_t) v(r4_d0_t) v(r4_e5) v(r4_d1_t) v(r4_d1_f) v(r4_e1) v(xr4_d1_t.o) v(xr4_d1_f.o) v(r4_d2_t) v(r4_d2_f) v(r4_e2) v(xr4_d2_t.o) v(xr4_d2_f.o) v(r4_d3_t) v(r4_d3_f) v(r4_e3) v(xr4_d3_t.o) v(xr4_d3_f.o) v(r4_d4_t) v(r4_d4_f) v(r4_e4) v(xr4_d4_t.o) v(xr4_d4_f.o) v(r6_i_t) v(r6_d0_t) v(r6_e7) v(r6_d1_t) v(r6_d1_f) v(r6_e1) v(xr6_d1_t.o) v(xr6_d1_f.o) v(r6_d2_t) v(r6_d2_f) v(r6_e2) v(xr6_d2_t.o) v(xr6_d2_f.o) v(r6_d3_t) v(r6_d3_f) v(r6_e3) v(xr6_d3_t.o) v(xr6_d3_f.o) v(r6_d4_t) v(r6_d4_f) v(r6_e4) v(xr6_d4_t.o) v(xr6_d4_f.o) v(r6_d5_t) v(r6_d5_f) v(r6_e5) v(xr6_d5_t.o) v(xr6_d5_f.o) v(r6_d6_t) v(r6_d6_f) v(r6_e6) v(xr6_d6_t.o) v(xr6_d6_f.o)
.endc
.end
