* ----------------------------------------------------------------------------
* tran_standin.spice
* Behavioural stand-in with a known delay and energy
* ----------------------------------------------------------------------------
* OUTP rises exactly 2 ns after CLK when INP is above INN, the supply sees
* 144 kOhm only, and XP-XN is 5 times INP-INN. The tran bench must report a
* delay of 2.000 ns, an energy of VDD^2/R*20 ns = 0.2 pJ at 1.2 V and a gain of 5.

.subckt fia_comparator INP INN CLK OUTP OUTN VDD VSS
RSUP  VDD  VSS 144k
TDLY  CLK  VSS clkd VSS Z0=50 TD=2n
RTERM clkd VSS 50
BLATB latb VSS v = v(VDD)*(1-u(v(clkd)-0.5*v(VDD)))
BXP   xp   VSS v = 0.5+2.5*(v(INP)-v(INN))
BXN   xn   VSS v = 0.5-2.5*(v(INP)-v(INN))
BOUTP OUTP VSS v = v(VDD)*u(2*v(clkd)-v(VDD))*u(v(INP)-v(INN))
BOUTN OUTN VSS v = v(VDD)*u(2*v(clkd)-v(VDD))*u(v(INN)-v(INP))
VRT   rtop VSS 1.1
VRB   rbot VSS 0.1
VST   stop VSS 1.0
VSB   sbot VSS 0.2
.ends fia_comparator
