* c2_1 keeper devices at tt, 25 C: threshold at 100 nA x W/L with |Vds| = 50 mV, and saturation current
* ngspice -b keepers.sp prints threshold_n, saturation_n and threshold_p
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25

vgn gn 0 0
vdn dn 0 0.05
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5

vgp gp 0 0
vdp dp 0 -0.05
xp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1

.control
dc vgn 0 1.8 0.001
meas dc threshold_n find v(gn) when i(vdn)=-28n
alter vdn dc = 1.8
dc vgn 0 1.8 0.001
meas dc saturation_n min i(vdn)
dc vgp 0 -1.8 -0.001
meas dc threshold_p find v(gp) when i(vdp)=42n
quit
.endc
.end
