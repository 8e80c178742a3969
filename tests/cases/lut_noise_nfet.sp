* ----------------------------------------------------------------------------
* lut_noise_nfet.sp
* Channel noise of nfet_01v8_lvt seen across a resistor load
* ----------------------------------------------------------------------------
* VGS 0.6 V, VSB 0, W 5 um, L 0.35 um. The load returns to 0.7627 V through
* 10 kOhm, which puts the drain near 0.6 V at the 16.27 uA of this point.
* The densities are taken at 1 MHz, where the load sees no capacitance yet.

VG g 0 dc 0.6 ac 1
VR r 0 0.7627
RL r d 10k
xdut d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1

.control
set num_threads=1
set numdgt=10
op
let vds = v(d)
let gds = @m.xdut.msky130_fd_pr__nfet_01v8_lvt[gds]
print vds gds
noise v(d) vg lin 1 1e6 1e6 1
setplot noise1
print onoise.m.xdut.msky130_fd_pr__nfet_01v8_lvt.id onoise_rl
.endc
.end
