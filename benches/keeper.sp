* keeper: fight currents, switching and aggressor noise on the storage node of each staticized cell, and the latch write

* supply, levels and input edges
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vhigh high 0 {vdd}
vlow low 0 0
vfall fall 0 pwl(0 {vdd} 500p {vdd} 550p 0)
vrise rise 0 pwl(0 0 500p 0 550p {vdd})
vsweep sweep 0 0

* The aggressor swings the full supply with 20 ps edges, up at 2 ns and down at 4 ns.
vaggressor aggressor 0 pwl(0 0 2n 0 2.02n {vdd} 4n {vdd} 4.02n 0)

* c2_1: storage node _O (o in the extracted netlist), keeper gate Y. It holds at A = 1, B = 0;
* the pull-up switches at A = B = 0 and the pull-down at A = B = 1, one state each.

* fight: Y held at the stored value and _O forced to half the supply
xd_c2_1_up_hold high low yd_c2_1_up_hold vgnd vgnd vpwr vpwr umkeep__c2_1
xd_c2_1_up_on1 low low yd_c2_1_up_on1 vgnd vgnd vpwr vpwr umkeep__c2_1
xd_c2_1_down_hold high low yd_c2_1_down_hold vgnd vgnd vpwr vpwr umkeep__c2_1
xd_c2_1_down_on1 high high yd_c2_1_down_on1 vgnd vgnd vpwr vpwr umkeep__c2_1
vy_c2_1_up_hold yd_c2_1_up_hold 0 {vdd}
vy_c2_1_up_on1 yd_c2_1_up_on1 0 {vdd}
vy_c2_1_down_hold yd_c2_1_down_hold 0 0
vy_c2_1_down_on1 yd_c2_1_down_on1 0 0
vnode_c2_1_up_hold xd_c2_1_up_hold.o 0 {vdd/2}
vnode_c2_1_up_on1 xd_c2_1_up_on1.o 0 {vdd/2}
vnode_c2_1_down_hold xd_c2_1_down_hold.o 0 {vdd/2}
vnode_c2_1_down_on1 xd_c2_1_down_on1.o 0 {vdd/2}

* output threshold: _O swept, Y free
xt_c2_1 high low yt_c2_1 vgnd vgnd vpwr vpwr umkeep__c2_1
vt_c2_1 xt_c2_1.o sweep 0

* switching from the held state
xs_c2_1_up_on1 fall low ys_c2_1_up_on1 vgnd vgnd vpwr vpwr umkeep__c2_1
xs_c2_1_down_on1 high rise ys_c2_1_down_on1 vgnd vgnd vpwr vpwr umkeep__c2_1

* aggressor through 1 fF onto _O, holding 0 and 1
xn_c2_1_0 high low yn_c2_1_0 vgnd vgnd vpwr vpwr umkeep__c2_1
xn_c2_1_1 high low yn_c2_1_1 vgnd vgnd vpwr vpwr umkeep__c2_1
cn_c2_1_0 aggressor xn_c2_1_0.o 1f
cn_c2_1_1 aggressor xn_c2_1_1.o 1f

.ic v(xs_c2_1_up_on1.o)=0 v(xs_c2_1_down_on1.o)={vdd} v(xn_c2_1_0.o)=0 v(xn_c2_1_1.o)={vdd}

* ac2p_1: storage node _O, keeper gate Y. It holds at A = 1, B = 0. The pull-up is A's pfet alone,
* so it switches at A = 0 with B low or high, and the pull-down at A = B = 1. Reaching A = 0 with
* B high from the hold takes both inputs at once, so that switching instance gets both edges.

* fight
xd_ac2p_1_up_hold high low yd_ac2p_1_up_hold vgnd vgnd vpwr vpwr umkeep__ac2p_1
xd_ac2p_1_up_on1 low low yd_ac2p_1_up_on1 vgnd vgnd vpwr vpwr umkeep__ac2p_1
xd_ac2p_1_up_on2 low high yd_ac2p_1_up_on2 vgnd vgnd vpwr vpwr umkeep__ac2p_1
xd_ac2p_1_down_hold high low yd_ac2p_1_down_hold vgnd vgnd vpwr vpwr umkeep__ac2p_1
xd_ac2p_1_down_on1 high high yd_ac2p_1_down_on1 vgnd vgnd vpwr vpwr umkeep__ac2p_1
vy_ac2p_1_up_hold yd_ac2p_1_up_hold 0 {vdd}
vy_ac2p_1_up_on1 yd_ac2p_1_up_on1 0 {vdd}
vy_ac2p_1_up_on2 yd_ac2p_1_up_on2 0 {vdd}
vy_ac2p_1_down_hold yd_ac2p_1_down_hold 0 0
vy_ac2p_1_down_on1 yd_ac2p_1_down_on1 0 0
vnode_ac2p_1_up_hold xd_ac2p_1_up_hold.o 0 {vdd/2}
vnode_ac2p_1_up_on1 xd_ac2p_1_up_on1.o 0 {vdd/2}
vnode_ac2p_1_up_on2 xd_ac2p_1_up_on2.o 0 {vdd/2}
vnode_ac2p_1_down_hold xd_ac2p_1_down_hold.o 0 {vdd/2}
vnode_ac2p_1_down_on1 xd_ac2p_1_down_on1.o 0 {vdd/2}

* output threshold
xt_ac2p_1 high low yt_ac2p_1 vgnd vgnd vpwr vpwr umkeep__ac2p_1
vt_ac2p_1 xt_ac2p_1.o sweep 0

* switching
xs_ac2p_1_up_on1 fall low ys_ac2p_1_up_on1 vgnd vgnd vpwr vpwr umkeep__ac2p_1
xs_ac2p_1_up_on2 fall rise ys_ac2p_1_up_on2 vgnd vgnd vpwr vpwr umkeep__ac2p_1
xs_ac2p_1_down_on1 high rise ys_ac2p_1_down_on1 vgnd vgnd vpwr vpwr umkeep__ac2p_1

* aggressor noise
xn_ac2p_1_0 high low yn_ac2p_1_0 vgnd vgnd vpwr vpwr umkeep__ac2p_1
xn_ac2p_1_1 high low yn_ac2p_1_1 vgnd vgnd vpwr vpwr umkeep__ac2p_1
cn_ac2p_1_0 aggressor xn_ac2p_1_0.o 1f
cn_ac2p_1_1 aggressor xn_ac2p_1_1.o 1f

.ic v(xs_ac2p_1_up_on1.o)=0 v(xs_ac2p_1_up_on2.o)=0 v(xs_ac2p_1_down_on1.o)={vdd} v(xn_ac2p_1_0.o)=0 v(xn_ac2p_1_1.o)={vdd}

* c2rn_1: storage node _O, keeper gate Y. It holds at RESET_B = 1 with A and B apart. The pull-up
* switches through its series pair at A = B = 0, and through the reset pfet alone when RESET_B
* falls from either hold. The pull-down switches at A = B = RESET_B = 1.

* fight
xd_c2rn_1_up_hold high low high yd_c2rn_1_up_hold vgnd vgnd vpwr vpwr umkeep__c2rn_1
xd_c2rn_1_up_on1 low low high yd_c2rn_1_up_on1 vgnd vgnd vpwr vpwr umkeep__c2rn_1
xd_c2rn_1_up_on2 high low low yd_c2rn_1_up_on2 vgnd vgnd vpwr vpwr umkeep__c2rn_1
xd_c2rn_1_up_on3 low high low yd_c2rn_1_up_on3 vgnd vgnd vpwr vpwr umkeep__c2rn_1
xd_c2rn_1_down_hold high low high yd_c2rn_1_down_hold vgnd vgnd vpwr vpwr umkeep__c2rn_1
xd_c2rn_1_down_on1 high high high yd_c2rn_1_down_on1 vgnd vgnd vpwr vpwr umkeep__c2rn_1
vy_c2rn_1_up_hold yd_c2rn_1_up_hold 0 {vdd}
vy_c2rn_1_up_on1 yd_c2rn_1_up_on1 0 {vdd}
vy_c2rn_1_up_on2 yd_c2rn_1_up_on2 0 {vdd}
vy_c2rn_1_up_on3 yd_c2rn_1_up_on3 0 {vdd}
vy_c2rn_1_down_hold yd_c2rn_1_down_hold 0 0
vy_c2rn_1_down_on1 yd_c2rn_1_down_on1 0 0
vnode_c2rn_1_up_hold xd_c2rn_1_up_hold.o 0 {vdd/2}
vnode_c2rn_1_up_on1 xd_c2rn_1_up_on1.o 0 {vdd/2}
vnode_c2rn_1_up_on2 xd_c2rn_1_up_on2.o 0 {vdd/2}
vnode_c2rn_1_up_on3 xd_c2rn_1_up_on3.o 0 {vdd/2}
vnode_c2rn_1_down_hold xd_c2rn_1_down_hold.o 0 {vdd/2}
vnode_c2rn_1_down_on1 xd_c2rn_1_down_on1.o 0 {vdd/2}

* output threshold
xt_c2rn_1 high low high yt_c2rn_1 vgnd vgnd vpwr vpwr umkeep__c2rn_1
vt_c2rn_1 xt_c2rn_1.o sweep 0

* switching
xs_c2rn_1_up_on1 fall low high ys_c2rn_1_up_on1 vgnd vgnd vpwr vpwr umkeep__c2rn_1
xs_c2rn_1_up_on2 high low fall ys_c2rn_1_up_on2 vgnd vgnd vpwr vpwr umkeep__c2rn_1
xs_c2rn_1_up_on3 low high fall ys_c2rn_1_up_on3 vgnd vgnd vpwr vpwr umkeep__c2rn_1
xs_c2rn_1_down_on1 high rise high ys_c2rn_1_down_on1 vgnd vgnd vpwr vpwr umkeep__c2rn_1

* aggressor noise
xn_c2rn_1_0 high low high yn_c2rn_1_0 vgnd vgnd vpwr vpwr umkeep__c2rn_1
xn_c2rn_1_1 high low high yn_c2rn_1_1 vgnd vgnd vpwr vpwr umkeep__c2rn_1
cn_c2rn_1_0 aggressor xn_c2rn_1_0.o 1f
cn_c2rn_1_1 aggressor xn_c2rn_1_1.o 1f

.ic v(xs_c2rn_1_up_on1.o)=0 v(xs_c2rn_1_up_on2.o)=0 v(xs_c2rn_1_up_on3.o)=0 v(xs_c2rn_1_down_on1.o)={vdd}
.ic v(xn_c2rn_1_0.o)=0 v(xn_c2rn_1_1.o)={vdd}

* dicelat_1: the write stack of each X node against its weak pull-up. While GATE is high, D = 0 turns
* on the stacks of X0 and X2 (through _D) and D = 1 those of X1 and X3. The nodes that D writes are
* forced to half the supply and the other two to 0, which turns their pull-ups on and their interlock
* nfets off, as in the stored state that the write overturns. With GATE low (hold) the current into a
* node is its pull-up's alone, and with GATE high (on1) its stack adds its own, so the ratio is the
* difference over the hold current.

* write fight
xw_dicelat_1_0_hold low low qw_dicelat_1_0_hold vgnd vgnd vpwr vpwr umkeep__dicelat_1
xw_dicelat_1_0_on1 low high qw_dicelat_1_0_on1 vgnd vgnd vpwr vpwr umkeep__dicelat_1
xw_dicelat_1_1_hold high low qw_dicelat_1_1_hold vgnd vgnd vpwr vpwr umkeep__dicelat_1
xw_dicelat_1_1_on1 high high qw_dicelat_1_1_on1 vgnd vgnd vpwr vpwr umkeep__dicelat_1
vwrite_dicelat_1_x0_hold xw_dicelat_1_0_hold.x0 0 {vdd/2}
vwrite_dicelat_1_x2_hold xw_dicelat_1_0_hold.x2 0 {vdd/2}
vwrite_dicelat_1_x0_on1 xw_dicelat_1_0_on1.x0 0 {vdd/2}
vwrite_dicelat_1_x2_on1 xw_dicelat_1_0_on1.x2 0 {vdd/2}
vwrite_dicelat_1_x1_hold xw_dicelat_1_1_hold.x1 0 {vdd/2}
vwrite_dicelat_1_x3_hold xw_dicelat_1_1_hold.x3 0 {vdd/2}
vwrite_dicelat_1_x1_on1 xw_dicelat_1_1_on1.x1 0 {vdd/2}
vwrite_dicelat_1_x3_on1 xw_dicelat_1_1_on1.x3 0 {vdd/2}
vlow_dicelat_1_0_hold_x1 xw_dicelat_1_0_hold.x1 0 0
vlow_dicelat_1_0_hold_x3 xw_dicelat_1_0_hold.x3 0 0
vlow_dicelat_1_0_on1_x1 xw_dicelat_1_0_on1.x1 0 0
vlow_dicelat_1_0_on1_x3 xw_dicelat_1_0_on1.x3 0 0
vlow_dicelat_1_1_hold_x0 xw_dicelat_1_1_hold.x0 0 0
vlow_dicelat_1_1_hold_x2 xw_dicelat_1_1_hold.x2 0 0
vlow_dicelat_1_1_on1_x0 xw_dicelat_1_1_on1.x0 0 0
vlow_dicelat_1_1_on1_x2 xw_dicelat_1_1_on1.x2 0 0

.control
set wr_vecnames
set wr_singlescale
op
let supply = v(vpwr)
wrdata keeper_fight.txt i(vnode_c2_1_up_hold) i(vnode_c2_1_up_on1) i(vnode_c2_1_down_hold) i(vnode_c2_1_down_on1) i(vnode_ac2p_1_up_hold) i(vnode_ac2p_1_up_on1) i(vnode_ac2p_1_up_on2) i(vnode_ac2p_1_down_hold) i(vnode_ac2p_1_down_on1) i(vnode_c2rn_1_up_hold) i(vnode_c2rn_1_up_on1) i(vnode_c2rn_1_up_on2) i(vnode_c2rn_1_up_on3) i(vnode_c2rn_1_down_hold) i(vnode_c2rn_1_down_on1)
wrdata keeper_write.txt i(vwrite_dicelat_1_x0_hold) i(vwrite_dicelat_1_x0_on1) i(vwrite_dicelat_1_x1_hold) i(vwrite_dicelat_1_x1_on1) i(vwrite_dicelat_1_x2_hold) i(vwrite_dicelat_1_x2_on1) i(vwrite_dicelat_1_x3_hold) i(vwrite_dicelat_1_x3_on1)
dc vsweep 0 $&supply 0.002
wrdata keeper_threshold.txt v(yt_c2_1) v(yt_ac2p_1) v(yt_c2rn_1)
tran 1p 6n 0 1p
wrdata keeper_tran.txt v(xs_c2_1_up_on1.o) v(xs_c2_1_down_on1.o) v(ys_c2_1_up_on1) v(ys_c2_1_down_on1) v(yn_c2_1_0) v(yn_c2_1_1) v(xs_ac2p_1_up_on1.o) v(xs_ac2p_1_up_on2.o) v(xs_ac2p_1_down_on1.o) v(ys_ac2p_1_up_on1) v(ys_ac2p_1_up_on2) v(ys_ac2p_1_down_on1) v(yn_ac2p_1_0) v(yn_ac2p_1_1) v(xs_c2rn_1_up_on1.o) v(xs_c2rn_1_up_on2.o) v(xs_c2rn_1_up_on3.o) v(xs_c2rn_1_down_on1.o) v(ys_c2rn_1_up_on1) v(ys_c2rn_1_up_on2) v(ys_c2rn_1_up_on3) v(ys_c2rn_1_down_on1) v(yn_c2rn_1_0) v(yn_c2rn_1_1) v(fall) v(rise)
.endc
.end
