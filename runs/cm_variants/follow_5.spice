* ----------------------------------------------------------------------------
* follow_5.spice
* FIA comparator with cleared, gated input reset
* ----------------------------------------------------------------------------
* Hand-written copy of the generated schematic, XP and XN reset to INP and INN through MXP/MXN and added MYP/MYN, CSP/CSN least size on latb, MCK2P/MCK2N at L 0.55, and a clear of XP and XN to VSS (MZP, MZN on clr = NOR(CLK, latb)) before the input gates open (MXP, MXN on en = NOR(CLK, latbb), MYP, MYN on its inverse).

.subckt fia_comparator INP INN CLK OUTP OUTN VDD VSS

* clock
XMCK1P clkb CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 nf=2
XMCK1N clkb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=1
XMCK2P clkd clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.55 nf=1
XMCK2N clkd clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 nf=1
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
XMN1A XN INP sbot VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2
XMN1B XN INP sbot VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2
XMP2A XP INN stop VDD sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 nf=2
XMP2B XP INN stop VDD sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 nf=2
XMN2A XP INN sbot VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2
XMN2B XP INN sbot VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2

* integration, reset and common-mode kick
XCXP XP VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCXN XN VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCSP XP latb sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCSN XN latb sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMXP XP en INP VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2
XMXN XN en INN VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2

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
* reset to the inputs
XMYP XP enb INP VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 nf=2
XMYN XN enb INN VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 nf=2
* enable of the input gates, after the clear
XMEI1P latbb latb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1
XMEI1N latbb latb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
XMEN1P enm CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1
XMEN2P en latbb enm VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1
XMEN1N en CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 nf=1
XMEN2N en latbb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 nf=1
XMEB1P enb en VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 nf=1
XMEB1N enb en VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 nf=1
* clear at the start of reset
XMCL1P clm CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 nf=1
XMCL2P clr latb clm VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 nf=1
XMCL1N clr CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
XMCL2N clr latb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
XMZP XP clr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=1
XMZN XN clr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=1
.ends fia_comparator
