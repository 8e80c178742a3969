* ----------------------------------------------------------------------------
* offset_standin_inverted.spice
* Behavioural comparator with a set offset, wired the wrong way round
* ----------------------------------------------------------------------------
* As offset_standin.spice, but ln rises when INP - INN exceeds the trip
* point, so the comparator decides inverted and no bracket can be found.

.param standin_vos   = 0
.param standin_slope = 0

.subckt fia_comparator INP INN CLK OUTP OUTN VDD VSS
BTRIP trip VSS v = standin_vos + standin_slope*((v(INP)+v(INN))/2 - 0.6)
BLP   ln   VSS v = v(VDD)*u(v(CLK)-0.5*v(VDD))*u(v(INP)-v(INN)-v(trip))
BLN   lp   VSS v = v(VDD)*u(v(CLK)-0.5*v(VDD))*u(v(INN)-v(INP)+v(trip))
BOUTP OUTP VSS v = v(lp)
BOUTN OUTN VSS v = v(ln)
.ends fia_comparator
