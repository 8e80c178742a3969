# Repair of the first cut

## 1 Design

The repaired fia_comparator keeps the circuit of the first cut and changes the sizes in the table below. It meets the delay row at all seven corners on the extracted netlist (4.76 ns at ss_1v08, 5.59 ns before) and raises gain_int_060 at tt from 4.38 to 5.10. The sense, energy and area rows stay met, and the layout is still clean in DRC and LVS.

| Device | First cut | Repaired | Reason |
|---|---|---|---|
| MSP, MSN (connect switches) | 2.0 um, 1.0 um | 6.0 um, 3.0 um | they dropped 0.19 V of the reservoir voltage at tt |
| MCK1P, MCK1N (first clock inverter) | 4.0 um, 2.0 um | 8.0 um, 4.0 um | clkb carries 18 fF of wiring (runs/net_caps.txt) and eight gates |
| MCK2P, MCK2N (latch enable delay) | L = 0.6 um | L = 0.45 um | earlier latch enable for the delay at ss_1v08 |
| CSP, CSN (common-mode kick) | 4.0 x 4.0 um | 3.7 x 3.7 um | lower output common mode, which gives the PMOS latch inputs more overdrive |
| MN1A/B, MN2A/B (FIA NMOS halves) | 5.0 um | 4.0 um | a weaker NMOS sits at a higher VGS, which keeps its VDS at i-Vcm 0.9 V |

Each FIA NMOS (two halves) now has a gate area of 2.8 um², above the 2.5 um² floor that design review R4 sets for the offset.

## 2 Where the gain goes

The FIA nodes were traced against time with `python3 runs/fia_probe.py` on the extracted netlists of the first cut and of the repair (runs/fia_probe.txt). At tt, i-Vcm 0.6 V and 0.6 ns after the CLK edge, the reservoir held 1.148 V and the domain stop - sbot 0.955 V in the first cut, so the connect switches dropped 0.19 V. In the repair the figures are 1.082 V and 1.003 V, a drop of 0.08 V. The domain at the latch enable edge (dom_060) is 0.91 to 1.03 V over the corners (section 3).

The output common mode moves against i-Vcm. The floating domain must follow the input. At tt, 1.0 ns after the edge, stop rises from 0.77 to 1.23 V and sbot from -0.21 to 0.25 V as i-Vcm goes from 0.3 to 0.9 V, and the only path for the charge of that move is through the FIA devices, from XP and XN. While CLK is low the FIA PMOS presets stop to 0.52, 0.75 and 1.01 V at i-Vcm 0.3, 0.6 and 0.9 V, but sbot is held at VSS through the FIA NMOS and XN, and the reservoir plates are charged to VDD and VSS, so the charge grows with the distance of i-Vcm from 0.6 V. At tt on the repaired layout the output common mode at the latch enable edge is 0.652 V at i-Vcm 0.3 V and 0.306 V at 0.9 V. Both FIA devices are saturated only while XP and XN stay between sbot(0.9 V) + 0.1 V and stop(0.3 V) - 0.1 V, which at tt is 0.35 to 0.67 V (sbot 0.253 V and stop 0.774 V at 1.0 ns, runs/fia_probe.txt), a window 0.32 V wide. The 0.35 V swing of the common mode leaves the FIA PMOS at its edge at 0.3 V and the FIA NMOS out of saturation at 0.9 V, and the gain falls to 3.18 and 1.44 there. The layout adds to the swing. On the schematic netlist at tt the gain at 0.9 V is 3.11 (runs/schematic_tt.txt) against 1.44 extracted, which points at the wiring of the domain nodes (17.5 fF on rtop, 26.8 fF on rbot, 18.4 fF on stop and 9.7 fF on sbot, runs/net_caps.txt), but their share of the swing was not measured on its own.

Wider connect switches raise the gain at 0.6 V and lower it at 0.9 V. The first cut gives 2.44 at tt and 0.9 V with the output common mode at 0.37 V, and the first cut with the switches three times wider gives 1.79 at 0.33 V (runs/repair_sweep.txt, part 1). The smaller kick needed for the delay at ss_1v08 lowers the output common mode by a further 0.03 V.

The kick through CSP and CSN arrives after the FIA starts. In the first cut at tt the reservoir starts to discharge 0.2 to 0.3 ns after the edge, while the common mode of XP and XN is 0.167 V at 0.4 ns and reaches 0.499 V only at 0.8 ns. A variant that connects the reservoir only after the kick, from an added inverter on ckb, lowered gain_int_060 at tt from 5.01 to 3.83 on the schematic (part 2), so the early current does add gain and the connect timing was kept.

A reset of XP and XN to a fixed mid-supply level in place of VSS lets both source nodes preset to a level that follows i-Vcm. With an ideal 0.6 V source and the kick capacitors tied to VSS at their least size, the schematic gives 5.11, 8.31 and 8.50 at tt and 15.65 at ss_1v08, with the output common mode moving only from 0.61 to 0.48 V (part 2). This needs a reference that follows the corner, because the centre of the window moves with the balance of NMOS and PMOS thresholds, and it changes the topology, so it is not built here. It stands with the gain aim in signoff/pending.

At ss_1v08 the latch takes about 3.2 ns from its enable edge to the output, against 1.4 ns at tt. The source-gate voltage of the PMOS latch inputs is about 0.62 V (1.08 V less the 0.46 V output common mode), against a PMOS threshold of 0.44 V at ss (tests/cases/fia_vth.txt). The lower kick, the earlier enable and the faster clkb edge together gave the delay margin (part 1).

## 3 Figures at the seven corners

`signoff run signoff/comparator.toml` on 8 cores with this sizing printed SIGNOFF OPEN with lock, rebuilt, lef, lvs, pex, drc and faults passing and spec open on the noise and offset rows only. The table below gives the tran bench figures from the run logs of that run (`python3 runs/tran_table.py build/signoff/comparator/spec/tran`). dom is stop - sbot and xcm the mean of XP and XN, both at the latch enable edge. Kickback is the peak disturbance at an input fed through 10 kOhm.

| Figure | tt | ss | ff | sf | fs | ss_1v08 | ff_1v32 |
|---|---|---|---|---|---|---|---|
| sense | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| delay_ns | 2.38 | 3.26 | 1.88 | 3 | 2.13 | 4.76 | 1.56 |
| energy_pj | 0.534 | 0.485 | 0.6 | 0.483 | 0.624 | 0.378 | 0.73 |
| kickback_mv | 74.5 | 70.4 | 92.2 | 74.8 | 75.1 | 60 | 105 |
| gain_int_030 | 3.18 | 2.83 | 2.96 | 3.09 | 1.78 | 1.93 | 3.18 |
| gain_int_060 | 5.1 | 4.28 | 5.75 | 4.36 | 5.81 | 3.06 | 6.65 |
| gain_int_090 | 1.44 | 1.67 | 1.26 | 0.573 | 3.2 | 0.972 | 1.67 |
| dom_030 | 0.986 | 1.03 | 0.934 | 1.03 | 0.953 | 0.955 | 0.99 |
| dom_060 | 0.978 | 1.03 | 0.914 | 1.02 | 0.918 | 0.958 | 0.967 |
| dom_090 | 0.98 | 1.03 | 0.925 | 1.04 | 0.91 | 0.951 | 0.977 |
| xcm_030 | 0.652 | 0.654 | 0.64 | 0.632 | 0.65 | 0.599 | 0.679 |
| xcm_060 | 0.49 | 0.495 | 0.485 | 0.46 | 0.527 | 0.46 | 0.513 |
| xcm_090 | 0.306 | 0.308 | 0.307 | 0.301 | 0.333 | 0.301 | 0.313 |
| rtop_max_030 | 1.44 | 1.42 | 1.46 | 1.41 | 1.46 | 1.26 | 1.61 |
| rbot_min_030 | -0.395 | -0.419 | -0.365 | -0.371 | -0.409 | -0.392 | -0.376 |
| sbot_min_030 | -0.256 | -0.277 | -0.233 | -0.23 | -0.279 | -0.261 | -0.243 |
| stop_max_090 | 1.23 | 1.28 | 1.18 | 1.32 | 1.14 | 1.22 | 1.22 |

The gain misses the aim of 8 at tt and 5 at every corner and i-Vcm. It is below 5 at 17 of the 21 points, least 0.573 at sf and 0.9 V. Against the first cut (runs/first_cut.md) the gain is higher at 0.3 V at every corner (1.17 to 2.41 before) and lower at 0.9 V at every corner (1.01 to 3.98 before), which is the price of the delay margin (section 2). The offset shift rows will see the latch offset divided by a smaller gain at 0.9 V.

## 4 Sizing steps

The table below repeats some rows of part 1 of runs/repair_sweep.txt, in which each variant was built from the first-cut sizing, checked with `signoff run --only pex,drc,lvs` and run on its own extracted netlist. Each cell gives the delay and gain_int. The first row reproduces the first-cut figures of runs/first_cut.md.

| Variant | ss_1v08, 0.6 V | tt, 0.6 V | tt, 0.3 V | tt, 0.9 V | sf, 0.9 V |
|---|---|---|---|---|---|
| first cut | 5.59 ns, 2.91 | 2.77 ns, 4.38 | 3.25 ns, 2.26 | 2.68 ns, 2.44 | 3.37 ns, 1.02 |
| switches x3 | 5.47 ns, 3.81 | 2.75 ns, 6.11 | 3.39 ns, 3.21 | 2.73 ns, 1.79 | 3.44 ns, 0.66 |
| latch enable L 0.45 | 5.21 ns, 2.33 | 2.55 ns, 3.57 | 3.02 ns, 1.78 | 2.45 ns, 1.80 | 3.04 ns, 0.77 |
| switches x3, enable 0.45, clock x2 | 4.95 ns, 3.09 | 2.41 ns, 5.07 | 3.10 ns, 2.73 | 2.35 ns, 1.54 | 2.95 ns, 0.63 |
| same, kick 3.7 um | 4.56 ns, 3.34 | 2.33 ns, 5.43 | 2.86 ns, 3.14 | 2.39 ns, 0.88 | 2.98 ns, 0.34 |
| repaired (same, NMOS 4 um) | 4.73 ns, 3.06 | 2.37 ns, 5.10 | 2.90 ns, 3.18 | 2.36 ns, 1.44 | 2.95 ns, 0.57 |

Larger latch devices were not taken, because the latch rows set the width of the cell. The repaired sizing with MI1 and MI2 at 9 um or with MH at 14 um fails the area row (part 1 gives the areas).

## 5 Crossings

The tran bench was run once outside CI at every crossing of process, supply (1.08 and 1.32 V) and MIM corner at 27 °C with `python3 runs/crossings.py` on the repaired extracted netlist (runs/crossings_repair.txt). The sense row holds at every crossing. The delay is at most 4.76 ns (ss, 1.08 V, MIM high, the locked corner ss_1v08), so the two crossings that missed 5 ns in the first cut now pass (sf, 1.08 V, MIM high at 4.44 ns and ss, 1.08 V, MIM low at 4.34 ns). The energy is at most 0.802 pJ (fs, 1.32 V, MIM high). gain_int_090 falls to 0.07 at sf, 1.08 V, MIM low (0.12 in the first cut).

## 6 Time step

The bench prints at 20 ps, which is also its largest step. That is a seventh of the latch time constant at ff_1v32, the fastest corner (139 ps from the growth of lp - ln between 100 and 300 mV, 177 ps between 10 and 100 mV), and a ninth of the 10 to 90% rise of OUTP there (175 ps), from `python3 runs/latch_tau.py` on the extracted netlist with a 5 ps step (runs/latch_tau.txt). The table below is `python3 runs/step_check.py EXTRACTED 5 20 50` at tt (runs/step_check.txt). No figure moves by more than 0.64% between 5 and 20 ps.

| Step | delay_ns | energy_pj | gain_int_060 | gain_int_090 | kickback_mv | run time |
|---|---|---|---|---|---|---|
| 5 ps | 2.381 | 0.5344 | 5.110 | 1.429 | 74.63 | 125.2 s |
| 20 ps | 2.381 | 0.5344 | 5.104 | 1.439 | 74.54 | 42.2 s |
| 50 ps | 2.379 | 0.5352 | 5.104 | 1.430 | 74.55 | 23.4 s |

The three runs shared the cores, so their times are longer than a run alone. tests/test_tran_step.py runs the bench on the schematic netlist at the bench's step and at a quarter of it, and requires every figure to agree within 2%.

ngspice drops a matrix solver chosen in .control at `reset`, so the four transients of the first-cut bench after the first one ran without KLU. The bench now chooses KLU as a circuit option (`.option klu`), which reset keeps. On the extracted netlist at tt the four later transients take 7.1 to 8.0 s each with it against 24 to 39 s with KLU chosen in .control only, with the same time points and figures (`python3 runs/klu_reset.py`, runs/klu_reset.txt, both runs sharing the cores).

## 7 Hand model

The hand model (odela/model.py) now follows the integration in time. The reservoir first shares its charge with the source nodes, whose reset level it computes from the discharge of stop through the FIA PMOS while CLK is low. Then the reservoir droops by the FIA current, the domain is the reservoir voltage less the drop across MSP and MSN (each a triode resistance at its own gate drive), and the gain grows by the gm of one inverter over the integration node capacitance, with gm/ID from the EKV interpolation at each step. The weak-inversion formula of the thesis stays beside it. The table below compares the model (runs/hand_model_tt.txt) with the tran bench on the schematic netlist (runs/schematic_tt.txt) at tt, 1.2 V, i-Vcm 0.6 V and the schematic's latch enable of 0.661 ns.

| Figure | Hand model | Tran bench, schematic |
|---|---|---|
| domain at the latch enable edge | 0.962 V | 0.998 V (dom_060) |
| gain at the latch enable edge | 3.46 | 5.59 (gain_int_060) |
| weak-inversion gain of the thesis | 13.0 | |

The integrated model is 38% low, outside the 25% that the plan requires, so tests/test_model_gain.py stands as a listed miss and odela:gain_agreement stays in signoff/pending. Its capacitance estimates (91 fF on each integration node) come from round figures per um of width, which the tables of odela lut are to replace.

## 8 CI time

`bash .ci/run` on a fresh clone of commit 5a2c7a7, with CI=true, an empty HOME, a bare environment (PATH and PDK_ROOT only) and `taskset -c 0,1`, printed CI passed in 175 s. The sign-off run took 96 s of that (90 s in the spec check, which ran the tran bench at the seven corners), the tests 53 s (208 passed and the listed miss of tests/test_model_gain.py) and the venv 22 s. signoff printed SIGNOFF OPEN with lock not applicable, because the clone has no ../shared/lock beside it. The first cut took 15 min 22 s (runs/first_cut.md), before the bench kept KLU across its resets and printed at 20 ps. A second clone of commit 9571065, placed beside ../shared so that the lock is compared, ran the same way and printed CI passed in 182 s, with lock passing and SIGNOFF OPEN on the spec rows only. After the bench moved KLU into a circuit option (commit 3d2e403), a clone of that commit beside ../shared, run the same way, printed CI passed in 196 s (tests 58 s, sign-off 111 s), with lock passing and SIGNOFF OPEN on the spec rows only.
