* ----------------------------------------------------------------------------
* share_3.spice
* FIA comparator with split drains and larger integration capacitors
* ----------------------------------------------------------------------------
* Hand-written copy of the generated schematic, FIA NMOS drains on XPn/XNn, CSP/CSN 2x2 from XPn/XNn to VSS, added pull-ups MUP/MUN and join gates MJPN/MJPP/MJNN/MJNP (NMOS 4 um, PMOS 3 um), CXP/CXN 2.4x2.4.

.subckt fia_comparator INP INN CLK OUTP OUTN VDD VSS

* clock
XMCK1P clkb CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 nf=2
XMCK1N clkb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=1
XMCK2P clkd clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.45 nf=1
XMCK2N clkd clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.45 nf=1
XMCK3P latb clkd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 nf=1
XMCK3N latb clkd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 nf=1
XMCK4P ckb clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 nf=2
XMCK4N ckb clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 nf=1

* reservoir
XCRES rtop rbot sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XMRP rtop CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=1.0 nf=1
XMRN rbot clkb VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 nf=1
XMSP stop clkb rtop VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.35 nf=1
XMSN sbot CLK rbot VSS sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.35 nf=1

* FIA pair
XMP1A XN INP stop VDD sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 nf=2
XMP1B XN INP stop VDD sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 nf=2
XMN1A XNn INP sbot VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2
XMN1B XNn INP sbot VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2
XMP2A XP INN stop VDD sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 nf=2
XMP2B XP INN stop VDD sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 nf=2
XMN2A XPn INN sbot VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2
XMN2B XPn INN sbot VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2

* integration, reset and share capacitors
XCXP XP VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCXN XN VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCSP XPn VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCSN XNn VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMXP XP clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
XMXN XN clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1

* latch
XMH tail latb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 nf=3
XMI1 A XP tail VDD sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 nf=2
XMI2 B XN tail VDD sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 nf=2
XMLPP lp ln B VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1
XMLPN ln lp A VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1
XMLNP lp ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 nf=1
XMLNN ln lp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 nf=1
XMRA A latb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
XMRB B latb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
XMRLP lp latb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
XMRLN ln latb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1

* output buffers
XMB1PP lpb lp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
XMB1PN lpb lp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 nf=1
XMB2PP OUTP lpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1
XMB2PN OUTP lpb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 nf=1
XMB1NP lnb ln VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
XMB1NN lnb ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 nf=1
XMB2NP OUTN lnb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1
XMB2NN OUTN lnb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 nf=1
* split drains and share
XMUP XPn CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
XMUN XNn CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
XMJPN XP CLK XPn VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=1
XMJPP XP clkb XPn VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1
XMJNN XN CLK XNn VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=1
XMJNP XN clkb XNn VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1
.ends fia_comparator
