# Common-mode variant: reset to a replica level

## 1 Circuit

While CLK is low, XP and XN are held at a reference vref instead of VSS. MXP and MXN keep their lines and now return to vref, and a PMOS with gate CLK is placed beside each of them, so that the pair works as a transmission gate. Near 0.6 V neither device has much gate drive. The kick capacitors CSP and CSN no longer kick. Their bottom plates are tied to VSS, where they add integration capacitance. With XP and XN at a mid level, the FIA devices preset the source nodes to levels that follow the input. At tt in attempt 3, stop is preset to 0.60, 0.75 and 0.98 V and sbot to -0.01, 0.24 and 0.50 V at i-Vcm 0.3, 0.6 and 0.9 V (runs/cm_replica_3.txt). The committed design presets sbot to VSS at every i-Vcm.

vref comes from a two-transistor replica at the FIA's L of 0.35 um. It draws current only while CLK is low, through a PMOS head switch (gate CLK) and an NMOS foot switch (gate clkb). Attempt 1 uses a self-biased inverter, with gates and drains tied to vref. That level moves the wrong way with the process skew (section 3). Attempts 2 and 3 therefore swap the connections to a source-coupled pair in place of the self-biased inverter. In that pair an NMOS with its gate on VDD and its drain on the head switch sits above a PMOS with its gate on VSS and its drain on the foot switch, and their sources join at vref. Attempts 2 and 3 add a 50 fF hold capacitor on vref. Attempt 3 adds an equaliser from XP to XN, shrinks CSP and CSN, and sets the replica ratio for a level near 0.6 V at tt.

The devices that were added or changed are listed below. The pin order is drain, gate, source and bulk, and every L is 0.35 um.

| Device | Kind | Pins | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| CSP, CSN | cap_mim_m3_1 | XP/XN to VSS (was ckb) | 3.7 x 3.7 um | 3.7 x 3.7 um | 2.4 x 2.4 um |
| MXP, MXN | nfet_01v8_lvt | XP/XN, clkb, vref (was VSS), VSS | W 2.0 (was 0.42) | W 2.0 | W 2.0 |
| MXPP, MXNP | pfet_01v8_lvt | XP/XN, CLK, vref, VDD | W 2.0 | W 2.0 | W 2.0 |
| MREFH (head) | pfet_01v8_lvt | rhead, CLK, VDD, VDD | W 1.0 | W 1.0 | W 1.0 |
| MREFP | pfet_01v8_lvt | Inverter: vref, vref, rhead, VDD. Pair: rfoot, VSS, vref, VDD | W 0.42 | W 1.05 | W 1.05 |
| MREFN | nfet_01v8_lvt | Inverter: vref, vref, rfoot, VSS. Pair: rhead, VDD, vref, VSS | W 1.05 | W 2.6 | W 6.3 |
| MREFF (foot) | nfet_01v8_lvt | rfoot, clkb, VSS, VSS | W 0.42 | W 0.42 | W 0.42 |
| CREF | cap_mim_m3_1 | vref to VSS | none | 5 x 5 um | 5 x 5 um |
| MEQN | nfet_01v8_lvt | XP, clkb, XN, VSS | none | none | W 2.0 |
| MEQP | pfet_01v8_lvt | XP, CLK, XN, VDD | none | none | W 2.0 |

The inverter of attempt 1 has its NMOS wider than its PMOS. With the FIA's own PMOS to NMOS ratio of 2.5, vref is 0.68 V at tt, which is above the best level (section 3). The ratios of attempts 2 and 3 set the tt level to 0.57 and 0.60 V.

The area that each attempt adds is given below, as gate area (W x L summed) and MIM area. The MIM capacitors can be placed above devices. The ckb buffer (MCK4P, MCK4N) now drives no load. It was left at its size, although shrinking it to the least size would free 1.8 um² of gate area and some clock energy.

| Attempt | Gate area | MIM area |
|---|---|---|
| 1 | +3.52 um² | 0 |
| 2 | +4.28 um² | +25.0 um² |
| 3 | +6.98 um² | +9.1 um² (CREF +25.0, CSP and CSN -15.9) |

## 2 Figures

The table below is `python3 runs/cm_summary.py` on runs/cm_base.txt and on the outputs of `python3 runs/cm_variants.py NETLIST --jobs 2` for runs/cm_variants/replica_1.spice, replica_2.spice and replica_3.spice (runs/cm_replica_1.txt, runs/cm_replica_2.txt and runs/cm_replica_3.txt). The worst delay is the largest over the seven corners and the three i-Vcm. The sigma is that of the trip points of mismatch seeds 1 to 8 at sf.

| Run | Least gain_int | gain_int tt 0.6 V | Points below 5 | xcm swing tt | Delay ss_1v08 | Worst delay | Energy ff_1v32 | Kickback tt | Sigma sf 0.3 V | Sigma sf 0.9 V |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | 1.50 (fs, 0.3 V) | 5.59 | 17 | -0.323 V | 3.06 ns | 5.45 ns (ss_1v08, 0.3 V) | 0.542 pJ | 85.3 mV | 4.99 mV | 6.64 mV |
| 1 | 0.95 (fs, 0.3 V) | 5.39 | 12 | -0.163 V | 2.71 ns | 3.40 ns (ss_1v08, 0.3 V) | 0.550 pJ | 83.0 mV | 5.04 mV | 6.16 mV |
| 2 | 3.00 (ss_1v08, 0.9 V) | 5.44 | 11 | -0.158 V | 2.64 ns | 2.96 ns (ss_1v08, 0.3 V) | 0.605 pJ | 84.3 mV | 4.96 mV | 5.64 mV |
| 3 | 2.92 (ss_1v08, 0.9 V) | 7.32 | 9 | -0.220 V | 2.60 ns | 3.11 ns (ss_1v08, 0.3 V) | 0.637 pJ | 85.8 mV | 4.73 mV | 5.44 mV |

Sense is 1 at every corner and i-Vcm in all three attempts, and every transient completed. The swing of the output common mode is about half that of the committed design. The delay at i-Vcm 0.3 V falls from 5.45 ns to 2.96 to 3.40 ns at ss_1v08, because the output common mode at the latch enable edge is lower there (0.52 to 0.57 V against 0.65 V), which gives the PMOS latch inputs more overdrive. Attempt 1 exceeds the 3.2 ns aim at that point. In attempt 1 at fs and 0.3 V the FIA PMOS is 185 mV into triode, because vref sits at 0.69 V there. In attempt 3 the least gain outside ss_1v08 is 3.04 (ff_1v32, 0.3 V). At ss_1v08 both FIA devices run in weak inversion, and the gain there is limited by the current as well as by the level. Attempt 3 is the best of the three. Its gain at tt and 0.6 V is 7.32, with 9 points below 5, and unlike attempts 1 and 2 it carries no memory of the last decision (section 5.1). The least-gain figure of attempt 2 is higher, but it is inflated by that memory.

## 3 Reference level over the corners

The table below gives vref at the end of the third reset at i-Vcm 0.6 V. It is compared with the best fixed level of an ideal source that replaced the replica in a study copy (section 6), taken on a 50 mV grid as the level with the largest least gain over the three i-Vcm. In that copy the pass devices were an NMOS of 0.42 um and a PMOS of 1.0 um.

| Corner | Attempt 1 | Attempt 2 | Attempt 3 | Best level, CSP 3.7 um | Best level, CSP 2.0 um |
|---|---|---|---|---|---|
| tt | 0.610 V | 0.566 V | 0.598 V | 0.50 V (4.40) | 0.60 V (5.15) |
| ss | 0.590 V | 0.576 V | 0.607 V | 0.55 V (4.47) | 0.55 V (5.57) |
| ff | 0.620 V | 0.559 V | 0.593 V | 0.55 V (3.97) | 0.60 V (3.61) |
| sf | 0.525 V | 0.632 V | 0.660 V | 0.65 V (3.83) | 0.65 V or above (5.24) |
| fs | 0.688 V | 0.504 V | 0.541 V | 0.45 V (4.32) | 0.50 V (4.10) |
| ss_1v08 | 0.540 V | 0.492 V | 0.524 V | 0.55 V (5.35) | 0.55 V (3.90) |
| ff_1v32 | 0.653 V | 0.641 V | 0.680 V | 0.55 V (4.86) | 0.60 V (4.26) |

The best level falls at fs and rises at sf. Both FIA devices are saturated only while XP and XN lie between about i-Vcm(0.9 V) - Vgs_n and i-Vcm(0.3 V) + |Vgs_p|. The centre of that window is 0.6 V + (|Vgs_p| - Vgs_n)/2, which falls when the PMOS is the stronger device. A self-biased inverter sets vref = Vgs_n at the current where Vgs_n + |Vgs_p| is the supply, so its level rises when the PMOS is the stronger device. Over the corners it spans 0.163 V from sf to fs in the wrong sense. The source-coupled pair gives vref = |Vgs_p| = VDD - Vgs_n, which moves in the same sense as the window, and it spans 0.149 V (attempt 2) and 0.156 V (attempt 3).

A different ratio only moves the level at every corner together. With the DC operating point of each replica held in reset (section 6), the inverter gives 0.683, 0.660 and 0.641 V at tt for PMOS to NMOS ratios of 2.5, 1.5 and 1.0. The spread from sf to fs stays near 0.2 V for each of them. The source-coupled pair moves by only 0.04 V for a change of ratio of 6, because both devices are near weak inversion.

Both replica forms also follow the supply, the inverter with a slope of 0.3 to 0.4 and the pair with a slope of about 0.7 (0.576 V at ss and 0.492 V at ss_1v08 in attempt 2), while the best level hardly moves with it. So the pair sits 0.03 to 0.06 V low at ss_1v08 and 0.08 to 0.09 V high at ff_1v32. These two points (ss_1v08 at 0.9 V and ff_1v32 at 0.3 V) set the least gain of attempts 2 and 3. No level from these two devices removes that slope.

A hold capacitor does not change the level. Study copies of attempts 2 and 3 without CREF give the same vref within 4 mV at the end of reset, and gains within 0.33 of the runner's at every point (least 3.09 at ss_1v08 and 0.9 V for attempt 2, and 2.87 at ff_1v32 and 0.3 V for attempt 3). Without CREF, vref drifts while it floats during the comparison (at tt and 0.6 V in attempt 2, 0.467 V at the next reset instead of 0.555 V). It then swings over 0.43 to 0.62 V in the reset, against 0.54 to 0.58 V with CREF. CREF could be left out of attempt 3 to save 25 um² of MIM, at the cost of that swing.

## 4 Settling and energy

The figures below come from a probe of the third reset at the seven corners and three i-Vcm (section 6). Settling is the time after CLK falls at which vref, or the mean of XP and XN, last leaves a 5 mV band about its value 0.1 ns before CLK rises, taken at the worst point. The replica energy is VDD times the charge through the head switch over one 20 ns period, and it includes the charge that the replica returns to XP and XN.

| Attempt | vref settled | XP/XN mean settled | Replica energy tt | Replica energy ss_1v08 | Replica energy ff_1v32 |
|---|---|---|---|---|---|
| 1 | 8.60 ns (ss_1v08, 0.9 V) | 8.79 ns (ss, 0.9 V) | 34 fJ | 9.5 fJ | 87 fJ |
| 2 | 7.98 ns (ss_1v08, 0.9 V) | 8.32 ns (ss_1v08, 0.9 V) | 41 fJ | 9.5 fJ | 138 fJ |
| 3 | 7.69 ns (ss_1v08, 0.9 V) | 8.55 ns (ss_1v08, 0.9 V) | 54 fJ | 12 fJ | 171 fJ |

Everything settles inside the 10 ns reset, but with only 1.2 to 1.7 ns to spare. The last part is the FIA draining stop and sbot towards their presets through XP and XN, not the replica. The replica energy is at most 0.17 pJ per period at ff_1v32, which is 17% of the 1 pJ row. Part of it is offset by the ckb buffer, which no longer drives CSP and CSN, so the row energy at ff_1v32 rises from 0.542 to 0.637 pJ in attempt 3. The pair takes 14 times more energy at ff_1v32 than at ss_1v08, so its width is set by the settling at ss_1v08.

## 5 Hazards

### 5.1 Memory of the last decision

With vref near mid-supply, each pass device has a gate drive of only 0.5 to 0.6 V against a threshold that its body effect raises. At ss_1v08 they run near threshold and leave part of the last decision on XP - XN. The runner repeats the same input in every period, so it cannot see this. A study bench drove -20 mV for two periods and +1 mV in the third (section 6). The table below gives XP - XN 0.1 ns before CLK rises and at the latch enable edge of the third period, after +1 mV and after -20 mV, at i-Vcm 0.3 V.

| Corner | Committed | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| tt, reset end | +0.01 / +0.01 mV | +0.01 / +0.01 mV | +0.01 / +0.01 mV | +0.00 / +0.00 mV |
| ss, reset end | +0.01 / +0.01 mV | +0.10 / -0.83 mV | +0.08 / -0.55 mV | +0.01 / +0.01 mV |
| ss_1v08, reset end | +0.01 / +0.01 mV | +1.13 / -17.40 mV | +1.19 / -17.38 mV | +0.04 / -0.04 mV |
| ss_1v08, latch edge | +2.02 / +2.02 mV | +3.00 / -12.15 mV | +3.10 / -11.93 mV | +2.97 / +2.92 mV |

In attempts 1 and 2 a +1 mV input after a -20 mV decision is resolved the wrong way at ss_1v08, which is a hysteresis of several millivolts. For the same reason, their runner gains at ss_1v08 include a residue of about 1 mV on XP - XN from the earlier +1 mV decisions. At 0.6 V the residue reaches -23 mV in attempt 1. A study copy of attempt 2 with pass devices of 4 um still left -2.4 mV. The equaliser of attempt 3 brings the residue below 0.1 mV. The thesis ramp, which runs up and then down, would show this hysteresis as a shift of the trip point, but it was not run.

### 5.2 Other hazards

- Supply. The source-coupled pair follows VDD with a slope of about 0.7, and the inverter with 0.3 to 0.4, as section 3 describes. The least gain of attempts 2 and 3 sits at the supply corners, and a temperature crossing was not run.
- Charge injection and timing. The PMOS pass devices and MEQP open on CLK, one inverter before the NMOS devices open on clkb, while MSN already connects rbot. Between the reset level (xcm pre) and the latch edge, the runner's figures include this injection. No separate figure was taken.
- Leakage. In attempt 1 vref is held only by off devices during the comparison, and it falls to 0.13 V at tt and to -0.11 V at sf, so the junctions on vref are forward-biased slightly. In attempt 3 vref drifts by at most 0.03 V during the comparison.
- Start-up. From all nodes at 0 V (`tran ... uic`), attempt 3 reaches its reset level within the first reset at tt, sf, fs, ss_1v08 and ff_1v32 and decides correctly from the first period. Attempt 1 reaches 0.45 V of its 0.52 V at ss_1v08 in the first reset.
- Settling margin. XP and XN need up to 8.8 ns of the 10 ns reset at ss and ss_1v08 (section 4). A faster clock or a shorter low phase would leave XP and XN short of vref.

## 6 What was run

The runner was run on each attempt, on the schematic at the seven corners, with the offset search at sf on seeds 1 to 8. The three attempts were run again after the runner gained the decisions at i-Vcm 0.3 and 0.9 V, and every figure that both versions print came out the same. The outputs in runs/ are from the second run. The studies behind sections 3 to 5 were run with short scripts in /tmp/replica, which are not kept in the project. They cover vref, settling and replica energy at the seven corners, the ideal-level sweep (0.45 to 0.8 V with CSP 3.7 um, and 0.45 to 0.65 V with CSP 2.0 um), the DC level of three inverter and four source-coupled ratios, the residue after a -20 mV decision at tt, ss, sf and ss_1v08, and the start-up from 0 V. The same scripts gave gain at the 21 points for candidate sizes before each attempt, and on the netlists of attempts 2 and 3 they reproduce the runner's gain_int to two decimals. The ideal-level sweep at 0.6 V with CSP at 2 um gave 5.15, 8.33 and 6.98 at tt, which is close to the earlier ideal trial except at 0.9 V.

The following were not run: layout and extraction, sign-off, the noise bench, the thesis ramp and its hysteresis, the temperature crossings, Monte Carlo beyond the eight seeds at sf, and the runner on attempt 3 without CREF.
