* ----------------------------------------------------------------------------
* offset_standin.spice
* Behavioural comparator with a set offset
* ----------------------------------------------------------------------------
* The latch node lp rises while CLK is high when INP - INN exceeds
* standin_vos + standin_slope*(i-Vcm - 0.6 V), and ln rises otherwise, so the
* offset bench must find exactly that trip point at each i-Vcm.

.param standin_vos   = 0
.param standin_slope = 0

.subckt fia_comparator INP INN CLK OUTP OUTN VDD VSS
BTRIP trip VSS v = standin_vos + standin_slope*((v(INP)+v(INN))/2 - 0.6)
BLP   lp   VSS v = v(VDD)*u(v(CLK)-0.5*v(VDD))*u(v(INP)-v(INN)-v(trip))
BLN   ln   VSS v = v(VDD)*u(v(CLK)-0.5*v(VDD))*u(v(INN)-v(INP)+v(trip))
BOUTP OUTP VSS v = v(lp)
BOUTN OUTN VSS v = v(ln)
.ends fia_comparator
