* ----------------------------------------------------------------------------
* tran_standin_delays.spice
* Behavioural stand-in whose delay follows i-Vcm and sign
* ----------------------------------------------------------------------------
* OUTP rises d030, d060 or d090 after CLK when INP is above INN at i-Vcm 0.3,
* 0.6 or 0.9 V, and OUTN rises dneg later than that when INN is above INP.
* A deck may set the five parameters after this file, since the last .param
* wins. The supply, latb, XP, XN and the domain nodes are those of
* tran_standin.spice.

.param d030 = 2n
.param d060 = 2n
.param d090 = 2n
.param dneg = 0

.subckt fia_comparator INP INN CLK OUTP OUTN VDD VSS
RSUP  VDD  VSS 144k

* delay lines
TP030 CLK VSS cp030 VSS Z0=50 TD={d030}
TP060 CLK VSS cp060 VSS Z0=50 TD={d060}
TP090 CLK VSS cp090 VSS Z0=50 TD={d090}
TN030 CLK VSS cn030 VSS Z0=50 TD={d030+dneg}
TN060 CLK VSS cn060 VSS Z0=50 TD={d060+dneg}
TN090 CLK VSS cn090 VSS Z0=50 TD={d090+dneg}
RP030 cp030 VSS 50
RP060 cp060 VSS 50
RP090 cp090 VSS 50
RN030 cn030 VSS 50
RN060 cn060 VSS 50
RN090 cn090 VSS 50

* i-Vcm picks the line
BLOW  low  VSS v = u(0.45-0.5*(v(INP)+v(INN)))
BHIGH high VSS v = u(0.5*(v(INP)+v(INN))-0.75)
BSELP selp VSS v = v(cp030)*v(low)+v(cp090)*v(high)+v(cp060)*(1-v(low)-v(high))
BSELN seln VSS v = v(cn030)*v(low)+v(cn090)*v(high)+v(cn060)*(1-v(low)-v(high))

BLATB latb VSS v = v(VDD)*(1-u(v(cp060)-0.5*v(VDD)))
BXP   xp   VSS v = 0.5+2.5*(v(INP)-v(INN))
BXN   xn   VSS v = 0.5-2.5*(v(INP)-v(INN))
BOUTP OUTP VSS v = v(VDD)*u(2*v(selp)-v(VDD))*u(v(INP)-v(INN))
BOUTN OUTN VSS v = v(VDD)*u(2*v(seln)-v(VDD))*u(v(INN)-v(INP))
VRT   rtop VSS 1.1
VRB   rbot VSS 0.1
VST   stop VSS 1.0
VSB   sbot VSS 0.2
.ends fia_comparator
