* c2_1 keeper devices at tt, 25 C: thresholds at 100 nA x W/L with |Vds| = 50 mV, and the current of each keeper over its tie
* ngspice -b keepers.sp prints threshold_n and threshold_p, then saturation_n, saturation_p, middle_n and middle_p
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25

* keeper devices alone
vgn gn 0 0
vdn dn 0 0.05
xkeeper_n dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

vgp gp 0 0
vdp dp 0 -0.05
xkeeper_p dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* each keeper over its tie, with Y at the held level and _O at the other rail
vpwr vpwr 0 1.8
vyn yn 0 1.8
von on 0 1.8
xfight_keeper_n on yn mn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xfight_tie_n mn vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.5

vyp yp 0 0
vop op 0 0
xfight_keeper_p op yp mp vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xfight_tie_p mp 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8

.control
dc vgn 0 1.8 0.001
meas dc threshold_n find v(gn) when i(vdn)=-280n
dc vgp 0 -1.8 -0.001
meas dc threshold_p find v(gp) when i(vdp)=280n
op
let saturation_n = -i(von)
let saturation_p = i(vop)
let middle_n = v(mn)
let middle_p = v(mp)
print saturation_n saturation_p middle_n middle_p
quit
.endc
.end
