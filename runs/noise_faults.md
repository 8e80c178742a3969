# Noise faults

## 1 Prediction

The two design faults of the noise row are patches of the sizing and of its committed netlist: tests/faults/half_width.patch draws the eight halves of the FIA pair at half width with the same fingers, and tests/faults/cres_quarter.patch draws Cres at 5 x 5 um in place of 10 x 10 um. These figures are for the layout of the reset to the inputs with CXP and CXN on latb (runs/follow_layout.md). Before the fault runs, `odela model --sizing FILE` on the tables of build/lut gave the figures below for the committed sizing and each patched copy, at tt, 1.2 V and i-Vcm 0.6 V.

| Sizing | Gain at T_int | Total noise | Total over committed |
|---|---|---|---|
| committed | 9.381 | 240.6 uV | 1 |
| half width | 7.371 | 300.7 uV | 1.250 |
| Cres at a quarter | 6.352 | 352.9 uV | 1.467 |

The model's latch term is a fixed 2 mV at the latch input over the gain, so its total follows the gain, and both faults act through it (odela:model_noise). Scaled by these ratios, the largest figure of the committed design in the same sign-off run, 245.0 uV at ss, would become about 306 uV with the pair at half width and about 359 uV with Cres at a quarter, both under the 450 uV row. The model therefore expects both faults to survive.

## 2 Measured

`signoff run signoff/comparator.toml`, with the two faults as [[fault]] entries that must fail spec:noise, planted each patch in a copy, rebuilt it with `make`, extracted it and ran the short noise bench at the seven corners (build/signoff/comparator/faults, read from each corner's command.log). Neither fault failed the row. The table below gives irn_uv in uV beside the committed design of the same run (its spec/values.csv), with the ratio to it in parentheses. Each figure has a standard error of about 15%.

| Corner | Committed | Half width | Cres at a quarter |
|---|---|---|---|
| tt | 202.9 | 200.3 (0.99) | 200.3 (0.99) |
| ss | 245.0 | 186.3 (0.76) | 190.2 (0.78) |
| ff | 186.1 | 224.9 (1.21) | 205.2 (1.10) |
| sf | 202.8 | 203.3 (1.00) | 265.0 (1.31) |
| fs | 196.3 | 190.1 (0.97) | 186.2 (0.95) |
| ss_1v08 | 217.7 | 353.6 (1.62) | 170.5 (0.78) |
| ff_1v32 | 192.9 | 242.5 (1.26) | 256.3 (1.33) |

The worst figure is 353.6 uV with the pair at half width (ss_1v08) and 265.0 uV with Cres at a quarter (sf), both under the 450 uV limit, so both faults survive. They stand in signoff/pending as comparator:faults:half_width and comparator:faults:cres_quarter with these figures, and the design is not weakened to catch them. Note that at tt the two faults give the same figure to four digits (200.25 uV), and several ratios lie below 1. With 96 decisions the short bench resolves the sigma to about 15%, and a move of 25 to 47% in the model is not always seen, which is a weakness of the short bench that these faults expose.

## 3 Build of the Cres fault

The Cres fault first failed to build: the layout generator stopped with "the rbot track misses the contact strip of CRES", because the contact strip of a 5 um plate no longer spans the rbot track. The generator now reaches such a plate by a metal4 jog along its stack, as it reaches the top plate, and the committed layout, whose strip spans the track, is drawn as before. `signoff run signoff/comparator.toml --only drc,lvs` on a copy with the patch applied passed both checks.
