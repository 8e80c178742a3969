# Common-mode variant: larger integration capacitance

## 1 Circuit

The variant keeps the topology and enlarges the integration capacitors CXP and CXN, so that the charge that the floating domain takes from XP and XN moves their common mode less. The kick capacitors CSP and CSN grow with them, so that the kick lifts XP and XN to the same level as before in two of the three attempts. Each netlist is a hand-written copy of build/fia/fia_comparator.spice with only the four capacitor lines changed.

The table below gives the capacitor sides of each attempt.

| Attempt | CXP, CXN | CSP, CSN | Integration node at tt, estimated | Netlist |
|---|---|---|---|---|
| committed | 2.0 um | 3.7 um | 45 fF | build/fia/fia_comparator.spice |
| 1 | 3.0 um | 4.9 um | 77 fF | runs/cm_variants/intcap_1.spice |
| 2 | 4.0 um | 6.15 um | 120 fF | runs/cm_variants/intcap_2.spice |
| 3 | 4.0 um | 4.9 um (lower kick) | 95 fF | runs/cm_variants/intcap_3.spice |

The estimate takes 2 fF/um² and 0.155 fF/um of perimeter for each MIM capacitor, which gives the 9.24 and 29.65 fF of runs/integration_probe.txt for the committed sides, plus 5.8 fF of drain junctions and latch gate.

## 2 Figures

The table below is `python3 runs/cm_summary.py` on the outputs of `python3 runs/cm_variants.py NETLIST` for each attempt (runs/cm_base.txt, runs/cm_intcap_1.txt, runs/cm_intcap_2.txt and runs/cm_intcap_3.txt). The delay at ss_1v08 is the bench's, at i-Vcm 0.6 V, and the worst delay is the largest over the seven corners and i-Vcm 0.3, 0.6 and 0.9 V. The sigma is that of the trip points of mismatch seeds 1 to 8 at sf.

| Run | Least gain_int | gain_int tt 0.6 V | Points below 5 | xcm swing tt | Delay ss_1v08 | Worst delay | Energy ff_1v32 | Kickback tt | Sigma sf 0.3 V | Sigma sf 0.9 V |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | 1.50 (fs, 0.3 V) | 5.59 | 17 | -0.323 V | 3.06 ns | 5.45 ns (ss_1v08, 0.3 V) | 0.542 pJ | 85.3 mV | 4.99 mV | 6.64 mV |
| 1 | 1.19 (fs, 0.3 V) | 3.54 | 21 | -0.205 V | 3.97 ns | 6.62 ns (ss_1v08, 0.3 V) | 0.566 pJ | 84.3 mV | 5.43 mV | 6.23 mV |
| 2 | 0.94 (ss_1v08, 0.9 V) | 2.38 | 21 | -0.157 V | 4.90 ns | 7.33 ns (ss_1v08, 0.3 V) | 0.597 pJ | 77.3 mV | 5.98 mV | 6.83 mV |
| 3 | 1.05 (ss_1v08, 0.9 V) | 3.07 | 21 | -0.186 V | 3.04 ns | 3.68 ns (ss_1v08, 0.3 V) | 0.586 pJ | 74.5 mV | 5.74 mV | 7.32 mV |

The swing of the output common mode falls as the integration node grows, as the charge balance of runs/cm_cause.txt expects, but the gain falls with it at every point, because the FIA charges a larger node in the same time. Attempt 1 leaves the FIA PMOS in triode at tt and i-Vcm 0.3 V (-54 mV), and no attempt raises the least gain. The delay at ss_1v08 grows with the kick capacitance that ckb must drive in attempts 1 and 2 (3.97 and 4.90 ns on the schematic, against 3.06 ns), which leaves no room for the 1.7 ns that the layout adds, and at i-Vcm 0.3 V the delay there reaches 6.62 and 7.33 ns. The committed design itself takes 5.45 ns at ss_1v08 and i-Vcm 0.3 V on the schematic, a miss that the bench at 0.6 V does not see. Attempt 3 keeps the delay by a smaller kick, and its output common mode then starts lower, so the FIA NMOS at i-Vcm 0.9 V comes within 84 mV of triode.

## 3 Result

The variant is rejected. It trades gain for a smaller swing at every size tried, and the offset sigma at sf and i-Vcm 0.9 V does not improve (6.23 to 7.32 mV against 6.64 mV on the same eight seeds). Each MIM capacitor also grows by up to 24 um², which the cell, at 591 of 600 um², can hold only above other devices.
