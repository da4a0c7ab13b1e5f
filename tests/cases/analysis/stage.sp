* stage: one dual-rail WCHB stage of c2_1 and nor2_1, for the event builder's tests
vpwr vpwr 0 1.8
vgnd vgnd 0 0
xd1_t d0_t e2 d1_t vgnd vgnd vpwr vpwr umkeep__c2_1
xd1_f d0_f e2
+ d1_f vgnd vgnd vpwr vpwr umkeep__c2_1
xe1 d1_t d1_f vgnd vgnd vpwr vpwr e1 sky130_fd_sc_hd__nor2_1
.control
tran 1p 1n
.endc
.end
