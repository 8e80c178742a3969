* ----------------------------------------------------------------------------
* lut_ft_nfet.sp
* Unity current gain of nfet_01v8_lvt from an AC sweep
* ----------------------------------------------------------------------------
* VGS 0.6 V, VDS 0.6 V, VSB 0, W 5 um, L 0.35 um. The drain is held by an
* ideal source, so h21 is the short-circuit current gain.

VG g 0 dc 0.6 ac 1
VD d 0 0.6
xdut d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1

.control
set num_threads=1
op
let gm = @m.xdut.msky130_fd_pr__nfet_01v8_lvt[gm]
let cgg_intrinsic = @m.xdut.msky130_fd_pr__nfet_01v8_lvt[cgg]
print gm cgg_intrinsic
ac dec 50 1e7 1e12
let h21 = mag(i(vd)/i(vg))
meas ac ft when h21=1
.endc
.end
