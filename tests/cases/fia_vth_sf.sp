* fia_vth_sf.sp, FIA device thresholds at the start bias, corner sf
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" sf
.temp 27
.option seed=1

* nfet_01v8_lvt half of MN1, source at 0, drain 0.3 V, gate 0.55 V
vgn gn 0 0.55
vdn dn 0 0.3
xmn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.35 nf=2

* pfet_01v8_lvt half of MP1, source at 0, drain -0.3 V, gate -0.55 V
vgp gp 0 -0.55
vdp dp 0 -0.3
xmp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 nf=2

.control
set num_threads=1
op
print @m.xmn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmp.msky130_fd_pr__pfet_01v8_lvt[vth]
print @m.xmn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
.end
