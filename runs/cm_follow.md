# FIA common mode: outputs reset to the inputs (variant follow)

## 1 Circuit

While CLK is low, XP and XN are connected to the inputs by transmission gates instead of being pulled to VSS. The existing reset devices MXP and MXN become the NMOS halves (gate clkb), and an added PMOS MYP and MYN on each side forms the other half (gate ckb, which no longer drives the kick capacitors). With an output held at its input level, each FIA device of that inverter is diode-connected, so the PMOS discharges stop to about i-Vcm + |Vtp| and the NMOS charges sbot to about i-Vcm - Vtn. The floating domain is therefore preset around the input common mode, and the outputs start at the input level, which is the centre of the window where both FIA devices are saturated. The charge for the domain move at the CLK edge no longer has to come from XP and XN.

Three attempts were sized. Attempt 1 resets each output to the input of its own inverter (XN to INP, XP to INN) and puts the kick capacitors on VSS at their least size. Attempt 2 crosses the reset (XP to INP, XN to INN), so that XP - XN starts at +dVin instead of -dVin, and ties the kick capacitors to latb. latb falls at the latch enable edge, so XP and XN step down by about 0.2 V just as the PMOS latch inputs MI1 and MI2 must conduct, which the high output levels at i-Vcm 0.9 V otherwise prevent. Attempt 3 adds a later latch enable (longer MCK2P and MCK2N) to win integration time at ss_1v08.

The devices added or changed against build/fia/fia_comparator.spice are listed in the table below. Every existing instance keeps its line and order, and MYP and MYN are appended before .ends.

| Device | Attempts | Committed design | Variant |
|---|---|---|---|
| MXP, MXN | 1, 2, 3 | nfet_01v8_lvt 0.42/0.35, XP and XN to VSS, gate clkb | nfet_01v8_lvt 4.0/0.35 nf=2, gate clkb, XP to INN and XN to INP (1), XP to INP and XN to INN (2, 3) |
| MYP, MYN (added) | 1, 2, 3 | none | pfet_01v8_lvt 4.0/0.35 nf=2, in parallel with MXP and MXN, gate ckb |
| CSP, CSN | 1 | MIM 3.7 x 3.7 um to ckb | MIM 2.0 x 2.0 um to VSS |
| CSP, CSN | 2, 3 | MIM 3.7 x 3.7 um to ckb | MIM 2.0 x 2.0 um to latb |
| MCK2P, MCK2N | 3 | L 0.45 um | L 0.55 um |

The switches were sized for the reset to settle at i-Vcm 0.6 V and ss_1v08, where both halves of the gate are close to threshold. In trial netlists with the PMOS gates on CLK, 0.42 um halves left XP - XN at +8.5 mV at the end of reset after +13.9 mV at the end of the comparison, where -1 mV was due. Halves of 2 um left 2.3 mV of a -266 mV difference and 3 um halves 0.2 mV of -263 mV. With 4 um halves at most 0.031 mV is left at any corner (section 3).

The variant adds 5.31 um² of gate area (W x L) in attempts 1 and 2 (2.51 um² for the wider MXP and MXN, 2.80 um² for MYP and MYN) and 5.39 um² in attempt 3. It frees 19.38 um² of MIM area, because CSP and CSN shrink from 13.69 to 4.00 um² each. The diffusion, contacts and spacing of the four 4 um switches take more cell area than their gate area, and the variant was not laid out, so its cell area against the 600 um² limit is not known.

## 2 Figures of the attempts

The table below gives each attempt's figures from the common-mode runner (`python3 runs/cm_variants.py NETLIST --jobs 2`), with the committed design for comparison. The xcm swing is xcm at i-Vcm 0.9 V less xcm at 0.3 V at tt. Offset sigmas are over mismatch seeds 1 to 8 at sf.

| Design | File | Least gain_int | gain_int tt 0.6 V | Points below 5 | xcm swing tt (V) | Delay ss_1v08 (ns) | Energy ff_1v32 (pJ) | Kickback tt (mV) | Sigma 0.3 V (mV) | Sigma 0.9 V (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | runs/cm_base.txt | 1.502, fs 0.3 V | 5.586 | 17 of 21 | -0.322 | 3.061 | 0.5416 | 85.3 | 4.99 | 6.64 |
| attempt 1 | runs/cm_follow_1.txt | 2.721, ss_1v08 0.3 V | 7.164 | 3 of 21 | +0.477 | 2.931 | 0.4946 | 111.7 | 5.55 | 5.33 |
| attempt 2 | runs/cm_follow_2.txt | 4.983, ss_1v08 0.3 V | 8.978 | 1 of 21 | +0.477 | 2.578 | 0.5254 | 112.8 | 5.35 | 4.86 |
| attempt 3 | runs/cm_follow_3.txt | 5.653, ss_1v08 0.3 V | 9.781 | 0 of 21 | +0.477 | 2.790 | 0.5254 | 112.6 | 5.18 | 4.83 |

Sense is 1 at every corner in all three runs, and no transient aborted. The output common mode now follows the input on purpose, so the runner's xcm swing is positive. Taken against i-Vcm (xcm - i-Vcm at 0.9 V less the same at 0.3 V) it is -0.12 V in all three attempts against -0.92 V in the committed design. Every FIA device is saturated at the latch enable edge at all 21 points in every attempt. The least margin |vds| - |vdsat| is +144 mV (MN1 at sf, 0.6 and 0.9 V, attempt 3), where the committed design has MP2 at -150 mV (fs, 0.3 V) and MN1 at -23 mV (sf, 0.9 V). The mean trip point moves by 0.58 mV from 0.3 to 0.9 V in attempt 3 (-1.09 to -1.67 mV), against 0.66 mV in the committed design.

Attempt 3 is the best. It is the only one with gain_int above 5 at all 21 points and above 8 at tt and 0.6 V, and it keeps the delay at ss_1v08 (2.79 ns) and the energy at ff_1v32 (0.525 pJ) inside the schematic budgets of 3.2 ns and 0.75 pJ. Attempt 1 starts XP - XN at -dVin, and its gain is 1.5 to 2.5 below that of attempt 2 at the tt and ss_1v08 points. Its latch does not decide at ss_1v08 and i-Vcm 0.9 V (section 3).

Note that the runner reads xcm and the device regions at the latb half-swing point. In attempts 2 and 3 about half of the latb kick has arrived there, so their xcm column reads about 0.15 V below that of attempt 1, and their MN margins are the lower ones.

## 3 Checks outside the runner

When these attempts were first run, the runner measured delay, energy and kickback at i-Vcm 0.6 V only, and it had no measure of reset settling or of the mean input current. The checks of this section were run with scratch scripts in /tmp/follow that build decks from odela.spice.header and the runner's own probe circuit, and those scripts and their outputs are not part of the project. The delays at i-Vcm 0.3 and 0.9 V of the table below are now printed by the runner itself (section 2 of runs/cm_follow_1.txt to runs/cm_follow_3.txt, the same to the last digit), and the mean input current of attempt 3 is rerun in runs/cm_review.txt, section 3, with a +1 mV history, which gives 80 to 328 nA. The reset settling, the energy at 0.3 V and the kickback split rest on the scratch runs alone.

The delay of benches/tran.sp with its common mode moved to 0.3 and 0.9 V was run at all seven corners for each netlist. The table below gives the corners that matter (delay in ns).

| Design | ss_1v08, 0.3 V | ss_1v08, 0.9 V | sf, 0.3 V | sf, 0.9 V | Worst of 14 points |
|---|---|---|---|---|---|
| committed | 5.452 | 2.671 | 3.443 | 1.771 | 5.452 (ss_1v08, 0.3 V) |
| attempt 1 | 2.577 | no decision | 1.657 | 3.809 | no decision (ss_1v08, 0.9 V) |
| attempt 2 | 2.691 | 2.841 | 1.766 | 1.773 | 2.841 (ss_1v08, 0.9 V) |
| attempt 3 | 2.892 | 3.066 | 1.932 | 1.950 | 3.066 (ss_1v08, 0.9 V) |

The largest energy of attempt 3 over these points is 0.555 pJ (ff_1v32, 0.3 V).

Reset settling was measured with a -20 mV input up to 39 ns and +1 mV after it. The difference XP - XN at 49.9 ns should then be +1 mV in the crossed form. In attempt 3 it is within 0.031 mV of that at every corner and i-Vcm at 27 C (worst at ss_1v08, 0.6 V, after -250 mV at the end of the previous comparison). At -40 C and ss_1v08 it reads -2.19 mV at 0.6 V, so 3.2 mV of a -178 mV difference is carried into the next decision.

The mean current drawn from each input through the 10 kOhm bench sources over one period at tt is given in the table below (nA).

| Design | INP 0.3 V | INN 0.3 V | INP 0.6 V | INN 0.6 V | INP 0.9 V | INN 0.9 V |
|---|---|---|---|---|---|---|
| committed | +0.3 | +0.3 | 0.0 | 0.0 | -0.3 | -0.3 |
| attempt 3 | +71.9 | +120.7 | +175.6 | +224.7 | +286.7 | +330.5 |

The kickback of the bench was split by clock edge at tt and i-Vcm 0.6 V, and the extremes of INP are given in the table below (mV).

| Design | CLK rising, high | CLK rising, low | CLK falling, high | CLK falling, low |
|---|---|---|---|---|
| committed | +85.4 | -32.8 | +7.5 | -67.8 |
| attempt 1 | +41.5 | -113 | +45.4 | -65.2 |
| attempt 3 | +42.1 | -114 | +51.8 | -68.4 |

Attempt 3 with MSN gated by ckb instead of CLK, so that sbot connects only after the reset switches have opened, gave 90.1 mV of kickback at tt, but its gain fell to 8.92 at tt and 0.6 V and to 5.22 at ss_1v08 and 0.3 V. Only tt and ss_1v08 were run for it.

Form 2 of the study, a preset of sbot through a clocked replica pair with XP and XN reset to VSS as now, was tried on the committed netlist with a PMOS switch (gate CLK) from VDD feeding two NMOS followers (gates INP and INN, sources on sbot). It does not work, because the FIA NMOS devices, with their gates at i-Vcm and their other terminal on XP or XN at VSS, hold sbot down, and the followers can only fight them with a static current. With 2 um devices sbot reached only 0.033 and 0.176 V at i-Vcm 0.6 and 0.9 V at tt, the energy at tt rose from 0.387 to 0.467 pJ, gain_int at tt was 2.46, 5.29 and 5.03 at 0.3, 0.6 and 0.9 V, and the delay at ss_1v08 grew to 3.58 ns. With 8 um devices the energy was 0.526 pJ, the gain at 0.3 V fell to 1.18, and the delay at ss_1v08 was 7.01 ns. The fixed output level left by the kick also keeps the FIA PMOS out of saturation at 0.3 V, which no preset of the domain can mend. Form 2 was therefore not sized further.

## 4 Hazards

The following hazards were found. They are given for attempt 3 unless another attempt is named.

- Input load. At the end of a comparison at tt the outputs sit below the input (0.21 to 0.22 V at i-Vcm 0.3 V and 0.54 to 0.56 V at 0.9 V, with the latb kick applied), and the reset recharges them from the input. The mean current is 72 to 331 nA per input, against almost none in the committed design, and INN draws 44 to 49 nA more than INP after a positive decision. Through the 10 kOhm bench source that is a 0.5 mV differential error that depends on the previous decision, and a resistor ladder driving a flash slice would carry this current as a load.
- Kickback. The bench figure rises from 85 to 113 mV at tt and from 123 to 140 mV at ff_1v32. The largest part comes at the CLK rising edge. There sbot falls from its preset of 0.24 V to -0.10 V at tt, against 0.00 to -0.10 V in the committed design, and the larger step couples into the inputs through the FIA NMOS gates. MSN (gate CLK) also connects sbot before the reset switches (gates clkb and ckb) have opened, and gating MSN by ckb took 23 mV off the figure (section 3). The stretch row of 2 mV is far out of reach in both designs.
- High output levels. The outputs start at i-Vcm, so at 0.9 V the PMOS latch inputs see only VDD - 0.9 V of gate drive. Without the latb kick (attempt 1) the latch does not decide at ss_1v08 and 0.9 V, and takes 3.81 ns at sf. With it the delay stays between 2.79 and 3.07 ns at ss_1v08 over 0.3 to 0.9 V, where the committed design takes 5.45 ns at 0.3 V. The 1.7 ns that the layout added to the committed design would put attempt 3 at about 4.8 ns at ss_1v08 and 0.9 V, close to the 5 ns limit.
- Reset at mid-rail. Both halves of each transmission gate are weakest at i-Vcm 0.6 V. At 27 C the reset leaves less than 0.031 mV, but at ss_1v08 and -40 C it leaves 3.2 mV of the previous decision, roughly 0.5 mV at the input with the gain of 6.7 found at 27 C.
- Charge injection and timing. The reset switches open at the CLK rising edge and inject charge into XP and XN. Its mismatch is inside the offset samples, which gave 4.83 mV at 0.9 V but 5.18 mV at 0.3 V, slightly above the 4.99 mV of the committed design. The latb kick is a common-mode step on MI1 and MI2 at the start of regeneration, and its conversion by the latch pair mismatch is inside the same samples.
- Leakage and junctions. XP and XN stay between +0.08 and +0.91 V during the comparison at tt, ss_1v08 and ff_1v32 (i-Vcm 0.3 and 0.9 V), so the off switches never see a forward junction. sbot still falls to -0.30 V at 0.3 V and stop rises to 1.27 V at 0.9 V (above VDD at ss_1v08), as in the committed design (-0.29 and 1.28 V at ss_1v08).
- Start-up. The reset is active from the operating point, and every bench run started cleanly.

## 5 What was run

Each attempt was run once, whole, by the common-mode runner at its seven corners with the offset search at sf on seeds 1 to 8. The side checks of section 3 were run as stated there. The noise bench, a Monte Carlo of more than eight seeds, the crossings, the extracted layout and signoff were not run, and no layout was drawn. The reset samples kT/C noise on a smaller integration capacitance than before, which the noise bench has not measured.


## 6 Trial clear after the review

The review of the chosen attempt 3 found that at ss, 1.08 V and -40 C the reset leaves enough of a -175 mV history to turn a +1 mV decision (doc/design_review.rst, section 4, V2). runs/cm_variants/follow_4.spice adds to attempt 3 a clear of XP and XN to VSS through series NMOS pairs of 4 um (gates clkd and clkb), which conduct for the latch enable delay after CLK falls. `python3 runs/cm_review.py` (runs/cm_review.txt) shows that the clear removes the history at that crossing (XP - XN of +0.82 mV before the edge, and the right decision), but that the input gates, still on during the clear, raise the mean input current at tt from 80 to 328 nA to 1304 to 1725 nA.

The clear also loads clkd, the node of the small latch enable delay (MCK2P and MCK2N at 0.42 um). In the tran bench on the schematic (a run of `python3 runs/cm_variants.py runs/cm_variants/follow_4.spice --out FOLDER`, whose report stopped on the missing probe figures) the latch enable came 1.6 ns after the edge at tt instead of 0.7 ns, the delay at ss_1v08 grew to 4.16 ns, and at ss, sf and ss_1v08 the third latch enable fell after the probe's 52 ns window. Attempt 4 is therefore not a usable fix. A clear needs its own buffered pulse, and the input gates must be held off while it conducts.

runs/cm_variants/follow_5.spice gives the clear its own pulse, clr = NOR(CLK, latb), on single 4 um NMOS devices, and holds the input gates off until it ends, with en = NOR(CLK, latbb) on MXP and MXN and its inverse on MYP and MYN (fourteen devices more than attempt 3). At the slow and cold crossing it decides right after either history (runs/cm_review.txt, section 2), and the input current no longer depends on the last decision (INP and INN within 4 nA of each other). But each reset now recharges XP and XN from VSS, so the mean input current at tt is 0.90 to 2.78 uA and grows with i-Vcm (section 3). On the common-mode runner (runs/cm_follow_5.txt) the gain stays above 5 at every point (least 5.55), but the kickback at tt rises to 343 mV, the energy at ff_1v32 to 0.648 pJ and the worst delay to 3.57 ns at ss_1v08 and 0.9 V. Attempt 5 is not chosen either, and the history at the slow and cold crossing stays open.

