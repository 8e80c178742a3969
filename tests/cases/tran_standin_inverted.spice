* ----------------------------------------------------------------------------
* tran_standin_inverted.spice
* Stand-in whose outputs are swapped
* ----------------------------------------------------------------------------

.subckt fia_comparator INP INN CLK OUTP OUTN VDD VSS
RSUP  VDD  VSS 144k
TDLY  CLK  VSS clkd VSS Z0=50 TD=2n
RTERM clkd VSS 50
BLATB latb VSS v = v(VDD)*(1-u(v(clkd)-0.5*v(VDD)))
BXP   xp   VSS v = 0.5+2.5*(v(INP)-v(INN))
BXN   xn   VSS v = 0.5-2.5*(v(INP)-v(INN))
BOUTP OUTP VSS v = v(VDD)*u(2*v(clkd)-v(VDD))*u(v(INN)-v(INP))
BOUTN OUTN VSS v = v(VDD)*u(2*v(clkd)-v(VDD))*u(v(INP)-v(INN))
VRT   rtop VSS 1.1
VRB   rbot VSS 0.1
VST   stop VSS 1.0
VSB   sbot VSS 0.2
.ends fia_comparator
