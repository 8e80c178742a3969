# Layout of the outputs-to-inputs reset

## 1 Design

The comparator now resets XP and XN to the inputs while CLK is low, the variant chosen on the schematic (doc/design_review.rst, section 3.1, and runs/cm_follow.md, attempt 3). The layout of that variant first missed the delay row at ss_1v08 and i-Vcm 0.9 V (section 3), so CXP and CXN were moved from VSS to latb as well. The devices that differ from the repaired design are given in the table below.

| Device | Repaired design | Now | Reason |
|---|---|---|---|
| MXP, MXN | nfet_01v8_lvt 0.42/0.35, XP and XN to VSS | nfet_01v8_lvt 4.0/0.35, nf = 1, XP to INP and XN to INN, gate clkb | the NMOS half of the reset to the inputs |
| MYP, MYN (added) | none | pfet_01v8_lvt 4.0/0.35, nf = 1, in parallel with MXP and MXN, gate ckb | the PMOS half |
| CSP, CSN | MIM 3.7 x 3.7 um to ckb | MIM 2.0 x 2.0 um to latb | kick at the latch enable for the PMOS latch inputs |
| CXP, CXN | MIM 2.0 x 2.0 um to VSS | MIM 2.0 x 2.0 um to latb | a kick twice as large for the same integration capacitance (section 3) |
| MCK2P, MCK2N | L = 0.45 um | L = 0.55 um | later latch enable, more integration time at ss_1v08 |
| MCK3N | 1.0 um | 2.0 um | faster latb fall with four capacitors on latb |

The study sized the reset switches with two fingers. They are drawn with one finger of 4 um, which row 0 (4 um tall for MCK1N) and row 1 (6 um for MSP) already allow, because two fingers made rows 0 and 1 wider than rows 2 and 3 and the cell reached 615 um² in a trial layout.

## 2 Layout

The floorplan keeps four rows, mirrored about the axis of the FIA rings. The table below gives what moved.

| Change | Row | Reason |
|---|---|---|
| MYP above MXP (and MYN above MXN) in the half column | 1 | XP and INP join the two halves by links, so row 0, under CRES, needs no track for them |
| MSP above MSN at the left end, MRP above MRN at the right end | 0, 1 | the right end was one column too long; MSP's gate reaches the clkb stub of row 1 |
| ckb on one short track each side of the axis, each fed by its own trunk | 1 | a track across the axis found no free index next to the rail and pushed CRES down by 1.6 um |
| trunks latb, ckb and XP on each side (ckb and VSS before) | 1, 2 | the capacitor bottom plates are on latb, and VSS no longer needs a trunk |

`signoff run signoff/comparator.toml` gives DRC, LVS, extraction and LEF clean, and an area of 593.38 um² (25.56 x 23.09 um) against the 600 um² limit. The guard-ring check passes on both rings (`make check-guard`).

## 3 First layout and the latch enable kick

The first layout carried the studied sizing (CXP and CXN on VSS, CSP and CSN at 2 um on latb). On its extracted netlist the tran bench met every row at 27 C when the delay was taken at i-Vcm 0.6 V only (4.58 ns at ss_1v08), but with the delay taken at the worst of 0.3, 0.6 and 0.9 V it read 6.31 ns at ss_1v08 and 0.9 V, over the 5 ns limit. At that point the outputs sat at 0.667 V when latb fell and the kick took them only to 0.570 V, so the PMOS latch inputs had 0.51 V of gate drive from a 1.08 V supply. The schematic had given 3.07 ns there (runs/cm_follow.md). The first three trials below were built in a scratch copy of the project with `make`, `signoff extract` and `signoff sim signoff/comparator.toml tran --corner C`, and their outputs, like the probe of the output levels, were not kept. They cannot be rebuilt from the committed sources, because CXP and CXN on VSS need the VSS trunk that the layout generator no longer draws. The last row is the committed design (runs/follow_layout_tran.txt).

| Trial | Delay ss_1v08 (ns) | gain_int ss_1v08 at 0.3 / 0.6 / 0.9 V | Kickback tt (mV) |
|---|---|---|---|
| studied sizing | 6.31 (0.9 V) | 4.85 / 5.71 / 6.70 | 75.2 |
| MCK3N at 2 um | 6.20 (0.9 V) | 4.78 / 5.64 / 6.66 | 75.1 |
| MCK3N at 2 um, CSP and CSN at 3 x 3 um | 4.90 (0.9 V) | 4.11 / 4.84 / 5.76 | 134 |
| MCK3N at 2 um, CXP and CXN also on latb | 4.75 (0.3 V) | 4.75 / 5.83 / 6.73 | 139 |

A larger kick capacitor adds to the integration capacitance, so it costs gain. Moving CXP and CXN to latb doubles the kick with the integration capacitance unchanged, because latb is held at VDD through the integration and both plates then act alike. It is the last row, which the committed design carries. The MIM minimum of 2 um rules out a smaller CXP with a larger CSP. A fresh reviewer hunted the faults of this change of topology on a trial layout before the layout was committed (doc/design_review.rst, section 5).

## 4 Figures on the extracted netlist

runs/follow_layout_tran.txt gives every figure of benches/tran.sp at the seven corners, read from the logs of `signoff run` with `python3 runs/tran_table.py`. The table below gives the rows at their worst corner beside the repaired design (runs/repair.md for the tran figures, runs/noise_bench.txt at commit 9219991 for the noise).

| Row | Limit | Repaired design | Now | Corner now |
|---|---|---|---|---|
| sense | 1 | 1 | 1 | every corner |
| delay | 5 ns | 4.76 ns (i-Vcm 0.6 V only) | 4.75 ns (worst of 0.3, 0.6 and 0.9 V) | ss_1v08, 0.3 V |
| energy | 1 pJ | 0.730 pJ | 0.759 pJ | ff_1v32 |
| area | 600 um² | 591.05 um² | 593.38 um² | |
| noise (short bench) | 450 uV | 213.9 uV | 244.95 uV | ss |
| kickback (stretch) | 2 mV | 105 mV | 176 mV | sf |

gain_int is the differential FIA output over dVin at the latch enable edge (latb through VDD/2), for +1 mV. The table below gives it at the 21 points.

| i-Vcm | tt | ss | ff | sf | fs | ss_1v08 | ff_1v32 |
|---|---|---|---|---|---|---|---|
| 0.3 V | 6.92 | 6.09 | 7.19 | 6.55 | 6.53 | 4.75 | 7.73 |
| 0.6 V | 8.55 | 7.64 | 8.85 | 8.27 | 8.08 | 5.83 | 9.49 |
| 0.9 V | 8.98 | 8.29 | 9.23 | 8.81 | 8.68 | 6.73 | 9.97 |

The least gain is 4.75 at ss_1v08 and 0.3 V, and the least at 0.6 V is 5.83 at ss_1v08, so the aims of 3 everywhere and 5 at 0.6 V are met. The repaired design gave 0.573 at sf and 0.9 V (runs/repair.md). The gain now rises with i-Vcm, because the outputs start at the input level, where the repaired design lost its FIA NMOS to triode at 0.9 V. The kick pulls the outputs down as latb falls, so at the latch enable edge the output common mode (xcm) reads 0.09 to 0.60 V. The hand model puts the FIA NMOS out of saturation at that edge at every i-Vcm at tt (runs/hand_model_tt.txt). The regions of the extracted devices during the integration were not probed.

The floating domain still passes the rails as in the repaired design: rbot falls to -0.48 V at fs and 0.3 V, and rtop rises to 1.65 V at ff_1v32 and 0.9 V, 0.33 V above its supply. The junction current at the fast and hot crossing is not measured (odela:junction_current).

## 5 Offset

runs/offset_corners.md gives 30 mismatch samples (seeds 1 to 30) at each of the seven corners, from `odela measure build/fia --benches offset --corners tt --mc 30 --seed 1` and `odela measure build/fia --benches offset --corners ss,ff,sf,fs --vdd 1.08,1.32 --mc 30 --seed 1`, whose two offset.csv files were joined into runs/offset_corners.csv. Both runs were made in a scratch copy of the working tree, whose build/extracted/fia_comparator.spice was byte-identical (`cmp`) to the one that `signoff extract` writes from the committed sources. The tt run took 24 min 50 s on 2 workers and the other six corners 72 min on 5 workers of a shared machine.

Every shift lies within 0.500 mV of zero (the largest -0.500 ± 0.749 mV, 0.3 to 0.9 V at ss_1v08), against -2.95 mV at sf for the repaired design. The sigma at i-Vcm 0.9 V is at most 3.763 mV (sf), against 12.95 mV before (runs/offset_corners.md at commit 9219991). The sigma now grows towards i-Vcm 0.3 V, where the FIA gain is lowest, and reaches 6.087 mV at ss_1v08, over the 6 mV limit. signoff holds the tt samples, where the largest sigma is 4.773 mV at 0.3 V.

## 6 Crossings

runs/crossings_extracted.txt runs the tran bench and a decision after an opposite history at the 48 crossings of process (ss, ff, sf, fs), supply (1.08, 1.32 V), MIM and resistor corner (low, high) and temperature (-40, 27, 85 C) on the extracted netlist. Sense is 1 at all 48. The delay exceeds 5 ns at the four crossings of ss and sf at 1.08 V and -40 C (6.32 to 6.91 ns), where the least gain falls to 3.43 and a +-1 mV decision after two of -+50 mV goes the wrong way, with up to 13.7 mV of the history left on XP - XN. The energy exceeds 1 pJ at fs, 1.32 V and 85 C (1.034 and 1.094 pJ). The repaired schematic made no decision at all at four of these crossings (runs/cm_crossings.txt). These stand in signoff/pending.
