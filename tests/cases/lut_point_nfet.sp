* ----------------------------------------------------------------------------
* lut_point_nfet.sp
* One nfet_01v8_lvt operating point, lifted off ground
* ----------------------------------------------------------------------------
* VGS 0.6 V, VDS 0.6 V, VSB 0.3 V with the source at 0.3 V, W 5 um, L 0.35 um.

VS s 0 0.3
VG g 0 0.9
VD d 0 0.9
VB b 0 0
xdut d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1

.control
set num_threads=1
set numdgt=10
op
let id = @m.xdut.msky130_fd_pr__nfet_01v8_lvt[id]
let gm = @m.xdut.msky130_fd_pr__nfet_01v8_lvt[gm]
let terminal = -i(vd)
print id gm terminal
.endc
.end
