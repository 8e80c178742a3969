# Common-mode variant: split drains with a charge-sharing start

## 1 Circuit

The drains of the FIA NMOS devices leave XP and XN for nodes of their own, XPn (MN2A/B) and XNn (MN1A/B). While CLK is low, MXP and MXN hold XP and XN at VSS as before, and the added PMOS pull-ups MUP and MUN (gate CLK) hold XPn and XNn at VDD. The kick capacitors CSP and CSN move from ckb to XPn and XNn with their other plate on VSS, where they hold the share charge. When CLK rises, a transmission gate on each side (MJPN/MJPP for XP, MJNN/MJNP for XN, NMOS gate CLK, PMOS gate clkb) joins the two nodes, so that the outputs start at a level set by the capacitor ratio, less the charge that MXP and MXN still sink while clkb falls. The FIA PMOS devices and the latch inputs MI1 and MI2 stay on XP and XN.

During reset the NMOS drain at VDD lets sbot follow the input, and the PMOS drain at VSS does the same for stop. At tt, sbot presets to 0.00, 0.25 and 0.51 V and stop to 0.47, 0.72 and 0.96 V at i-Vcm 0.3, 0.6 and 0.9 V, where the committed design holds sbot at VSS. At 0.3 V the NMOS follower would need sbot below VSS, so the preset is clipped there. The buffered clock ckb (MCK4P/MCK4N) now drives no load and is left at its size.

Each attempt is a hand-written copy of build/fia/fia_comparator.spice. Every existing line keeps its place, and the six new devices are appended before `.ends`.

## 2 Devices

The table below lists the devices that each attempt adds or changes. All transistors are low-threshold devices at L = 0.35 um and nf = 1.

| Device | Connection | Committed | share_1 | share_2 | share_3 |
|---|---|---|---|---|---|
| MN1A/B, MN2A/B | drain | XN, XP | XNn, XPn | XNn, XPn | XNn, XPn |
| CSP, CSN | plates | XP/XN to ckb, 3.7 x 3.7 um | XPn/XNn to VSS, 2 x 2 um | 2 x 2 um | 2 x 2 um |
| CXP, CXN | XP/XN to VSS | 2 x 2 um | 2 x 2 um | 2 x 2 um | 2.4 x 2.4 um |
| MXP, MXN | XP/XN to VSS, gate clkb | W 0.42 um | W 0.42 um | W 0.8 um | W 0.42 um |
| MUP, MUN (added) | XPn/XNn to VDD, gate CLK | none | W 0.42 um | W 0.42 um | W 0.42 um |
| MJPN, MJNN (added) | join NMOS, gate CLK | none | W 2.5 um | W 4.0 um | W 4.0 um |
| MJPP, MJNP (added) | join PMOS, gate clkb | none | W 2.5 um | W 3.0 um | W 3.0 um |

Attempt 1 uses the least share capacitor and a symmetric join gate. Attempts 2 and 3 widen the join gate to cut the voltage that the FIA current drops across it, which raises the start level, and they take the level back down in two ways. Attempt 2 widens MXP and MXN, which sink more of the share charge in the overlap of CLK and clkb. Attempt 3 enlarges CXP and CXN, so that the capacitor ratio alone sets the level.

## 3 Figures

The table below is `python3 runs/cm_summary.py` on runs/cm_base.txt, runs/cm_share_1.txt, runs/cm_share_2.txt and runs/cm_share_3.txt, each the output of `python3 runs/cm_variants.py NETLIST --jobs 2`. The delay at ss_1v08 is the bench's, at i-Vcm 0.6 V, and the worst delay is the largest over the seven corners at i-Vcm 0.3, 0.6 and 0.9 V. The sigma is that of the trip points of mismatch seeds 1 to 8 at sf. Sense is 1 at every corner and i-Vcm in all four files, and so is the decision after an opposite one.

| Run | Least gain_int | gain_int tt 0.6 V | Points below 5 | xcm swing tt | Delay ss_1v08 | Worst delay | Energy ff_1v32 | Kickback tt | Sigma sf 0.3 V | Sigma sf 0.9 V |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | 1.50 (fs, 0.3 V) | 5.59 | 17 | -0.323 V | 3.06 ns | 5.45 ns (ss_1v08, 0.3 V) | 0.542 pJ | 85.3 mV | 4.99 mV | 6.64 mV |
| share_1 | 2.88 (ss_1v08, 0.3 V) | 7.56 | 9 | -0.205 V | 2.66 ns | 3.52 ns (ss_1v08, 0.3 V) | 0.531 pJ | 115.0 mV | 4.54 mV | 5.61 mV |
| share_2 | 3.06 (sf, 0.9 V) | 6.57 | 11 | -0.179 V | 2.64 ns | 3.21 ns (ss_1v08, 0.3 V) | 0.553 pJ | 118.6 mV | 4.56 mV | 5.70 mV |
| share_3 | 2.93 (ss_1v08, 0.3 V) | 6.13 | 12 | -0.167 V | 2.64 ns | 3.08 ns (ss_1v08, 0.3 V) | 0.539 pJ | 117.5 mV | 4.67 mV | 5.57 mV |

Every attempt roughly doubles the least gain and lowers the offset sigma at sf and i-Vcm 0.9 V by about 1 mV. The swing of the output common mode falls from -0.32 V to between -0.17 and -0.21 V, and what remains sets the least gain. At i-Vcm 0.3 V the FIA PMOS is in triode at fs (by 40 to 77 mV), and the gain is least at ss_1v08, where both FIA devices are in weak inversion. At 0.9 V the FIA NMOS is in triode by 3 to 27 mV at sf, ff and ss_1v08 in every attempt. A wider join gate shrinks the swing but adds capacitance at both nodes, so the gain at tt and 0.6 V falls from 7.56 to 6.13. No attempt reaches a gain of 5 at every point or 8 at tt and 0.6 V. At tt the gains of share_1 (5.56, 7.56, 4.94) are close to those of the ideal 0.6 V reset source (5.1, 8.3, 8.5), but the ends are reversed, so the limit is now the saturation window of the FIA rather than the reset level.

The latch inputs MI1 and MI2 see XP and XN at 0.46 to 0.49 V at tt and 0.6 V, against 0.56 V in the committed design, so they start regeneration with more gate drive. The delay at ss_1v08 falls from 3.06 ns to 2.64 to 2.66 ns at 0.6 V, and from 5.45 ns to 3.08 to 3.52 ns at 0.3 V. The energy at ff_1v32 stays within 0.011 pJ of the committed figure, because ckb no longer charges the kick capacitors while the join gates add clock load. The kickback at tt grows from 85 mV to between 115 and 119 mV. A scratch probe of share_1 sizing found its peak (-114 mV on INP) 0.15 ns after the edge, while XNn and sbot fall.

## 4 Join timing and level

Scratch probes of the three netlists (outside runs/, not kept) give the time after the CLK edge at which XP first reaches XPn, and the difference XP - XPn at the latch enable edge. The table below gives both for share_3. The latch enable edge follows the CLK edge by 0.69 to 0.78 ns at tt, fs and sf and by 1.06 to 1.08 ns at ss_1v08.

| Corner, i-Vcm | Join time | XP - XPn at latch enable |
|---|---|---|
| tt, 0.3 V | 221 ps | 68 mV |
| tt, 0.6 V | 190 ps | 40 mV |
| tt, 0.9 V | 165 ps | 25 mV |
| ss_1v08, 0.3 V | 521 ps | 88 mV |
| ss_1v08, 0.6 V | 384 ps | 37 mV |
| ff_1v32, 0.6 V | 132 ps | 49 mV |
| fs, 0.3 V | 230 ps | 103 mV |
| sf, 0.9 V | 149 ps | 14 mV |

The sharing settles within a third of the integration at tt and within half of it at ss_1v08 and 0.3 V. The join gate stays in the signal path for the whole integration, and the FIA current drops a voltage across it (21 to 145 mV in share_1 and 13 to 103 mV in share_2 and share_3 at the points above). That drop raises XP above XPn, which takes headroom from the FIA PMOS at 0.3 V and from the FIA NMOS at 0.9 V, so it works against both ends of the range. The join devices run with only about 0.6 V of gate drive at a mid-level node, so halving the drop costs roughly twice the width.

The share charge alone cannot set a level low enough. A later join (NMOS gate on ckb, no overlap with MXP) raised xcm at tt and 0.6 V by about 40 mV, and with the least share capacitor (2 x 2 um) the least gain then fell from 2.88 to 2.39 (fs, 0.3 V). Part of the level in every attempt therefore comes from the charge that MXP and MXN sink while the join NMOS is already on.

## 5 Area

The table below gives the gate area (W x L summed) and MIM area that each attempt adds, against the committed design. MIM capacitors can be placed above devices, but the six new transistors need their own diffusion, contacts and spacing, which take several times their gate area.

| Attempt | Gate area added | MIM area |
|---|---|---|
| share_1 | 3.79 um² | 19.38 um² freed |
| share_2 | 5.46 um² | 19.38 um² freed |
| share_3 | 5.19 um² | 15.86 um² freed |

The cell is at 591 of 600 um², so the added transistors fit only if the freed MIM area or a denser placement makes room. No layout was drawn.

## 6 Hazards

- Level set by a race. The join NMOS (gate CLK) turns on before MXP and MXN (gate clkb) turn off, so part of the share charge goes to VSS and the start level depends on the clkb edge. With 10 fF added on clkb in a scratch run (an ideal capacitor, outside runs/), the least gain of share_2 fell from 3.06 to 2.65 (sf, 0.9 V), share_1 from 2.88 to 2.78, and share_3 held at 2.97. The extracted clkb wire will shift the level in this direction.
- Join-gate drop. See section 4. It grows with the FIA current, so it is largest at fs and 0.3 V, and the latch inputs see the higher of the two nodes.
- sbot preset clipped at 0.3 V. The NMOS follower cannot preset sbot below VSS, so the 0.3 V end keeps part of the committed design's common-mode draw.
- Reset leakage. During reset each side has VDD across the join gate, and MUP, the join gate and MXP form a path from VDD to VSS. The pull-up current at the end of reset was 40 nA per side at tt, 123 nA at ff and 131 nA at ff_1v32 for share_3, all at 27 C (about 3.5 fJ per decision at ff_1v32). The hot crossing was not run, where lvt leakage is much larger.
- Overshoot above VDD. At the CLK edge the gates of MUP and the join NMOS couple XPn and XNn above VDD, to 1.38 V at ff_1v32 (VDD 1.32 V) in a scratch probe of share_1 sizing, which barely forward-biases the MUP drain junction.
- Charge injection. The join gates and MUP inject charge at the edge. Its common part moves the level at every corner alike, and its mismatch is part of the eight offset samples. XP - XN at the end of reset is 0.001 to 0.007 mV and the decision after an opposite one is right at every corner in all three attempts.
- Start-up. From the operating point with CLK low, the first decision at 10 ns was right at all 42 points (seven corners, three i-Vcm, +1 and -1 mV) for all three attempts, in a scratch run.
- Delay. share_1 takes 3.52 ns at ss_1v08 and i-Vcm 0.3 V, above the 3.2 ns that leaves room for the layout. share_2 (3.21 ns) is at that limit, and share_3 (3.08 ns) is below it.

## 7 Result

share_3 is the best attempt. Its least gain (2.93) is 0.13 below that of share_2, but its start level is set by capacitors rather than by the clkb edge, so it held its least gain when clkb was slowed while share_2 lost 0.41. It also has the smallest swing (-0.167 V), the lowest offset sigma at sf and 0.9 V (5.57 mV) and a worst delay of 3.08 ns. share_1 keeps the highest gain at tt and 0.6 V (7.56) and the fewest points below 5 (9), but misses the delay guidance at 0.3 V.

The split drains and charge-sharing start do not reach the aim of a least gain of 3 with margin, and no sizing of the share capacitor, join gates or reset switches in this form reached 5 at every point. About 40 sizings were swept on the transient bench and probe alone, and none exceeded a least gain of 3.06.

## 8 What was run

The study runner was run, whole, on each of the three attempts. During this work the runner gained its delay at 0.3 and 0.9 V and its decision after an opposite one, and all three attempts were run again on that version, which is the one that made runs/cm_base.txt. The runner reports xcm and the presets of XP and XN only, so the level of XPn and XNn and the join-gate drop come from scratch probes that are not part of the project. Its MN1 and MN2 regions use the NMOS devices' own drains (XNn and XPn), so they are correct for this variant.

The sizing sweeps, the join-time, kickback, leakage, clkb and start-up probes were run in a scratch folder and are not kept. The offset was run only at sf on eight seeds. The noise bench, the extracted layout, the other corners of the offset, the 30-sample Monte Carlo and the hot and cold crossings were not run.
