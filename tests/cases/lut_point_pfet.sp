* ----------------------------------------------------------------------------
* lut_point_pfet.sp
* One pfet_01v8_lvt operating point under a 1.2 V supply
* ----------------------------------------------------------------------------
* VSG 0.6 V, VSD 0.6 V, VBS 0.3 V with the source at 1.2 V and the n-well at
* 1.5 V, W 5 um, L 0.35 um.

VS s 0 1.2
VG g 0 0.6
VD d 0 0.6
VB b 0 1.5
xdut d g s b sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1

.control
set num_threads=1
set numdgt=10
op
let id = @m.xdut.msky130_fd_pr__pfet_01v8_lvt[id]
let gm = @m.xdut.msky130_fd_pr__pfet_01v8_lvt[gm]
let terminal = i(vd)
print id gm terminal
.endc
.end
