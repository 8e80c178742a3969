# Noise faults

## 1 Prediction

The two design faults of the noise row are patches of the sizing and of its committed netlist: tests/faults/half_width.patch draws the eight halves of the FIA pair at half width with the same fingers, and tests/faults/cres_quarter.patch draws Cres at 5 x 5 um in place of 10 x 10 um. Before the fault runs, `odela model --sizing FILE` on the tt tables of build/lut gave the figures below for the committed sizing and each patched copy, at tt, 1.2 V and i-Vcm 0.6 V.

| Sizing | Cres | Gain at T_int | FIA | Reset | Latch | Total | Total over committed |
|---|---|---|---|---|---|---|---|
| committed | 206 fF | 4.871 | 103.3 uV | 58.19 uV | 410.6 uV | 427.4 uV | 1 |
| half width | 206 fF | 3.697 | 110.3 uV | 80.0 uV | 540.9 uV | 557.8 uV | 1.305 |
| Cres at a quarter | 53.04 fF | 2.703 | 136.8 uV | 104.9 uV | 739.9 uV | 759.7 uV | 1.777 |

The model's latch term is a fixed 2 mV at the latch input over the gain, so its total follows the gain, and both faults act through it. The model's total for the committed sizing is about twice the bench's figure at tt (runs/noise_bench.md), so the ratios are the prediction and not the totals. Scaled by them, the largest figure of the committed design in runs/noise_bench.txt, 213.9 uV at sf, would become about 279 uV with the pair at half width and about 380 uV with Cres at a quarter, both under the 450 uV row. The model therefore expects both faults to survive. The half-width fault was expected to survive by the plan's review as well. The Cres fault is run because the model's latch term is not derived from the latch (odela:model_noise), and the bench may move further than the model.

## 2 Measured

`signoff run signoff/comparator.toml` on 8 cores, with the two faults as [[fault]] entries that must fail spec:noise, planted each patch in a copy, rebuilt it with `make`, extracted it and ran the short noise bench at the seven corners (build/signoff/comparator/faults, read from each corner's command.log). Neither fault failed the row. The table below gives irn_uv in uV beside the committed design of the same run, with the ratio to it in parentheses. Each figure has a standard error of about 15%.

| Corner | Committed | Half width | Cres at a quarter |
|---|---|---|---|
| tt | 139.6 | 233.1 (1.67) | 242.2 (1.73) |
| ss | 171.3 | 171.9 (1.00) | 243.1 (1.42) |
| ff | 205.2 | 293.9 (1.43) | 250.6 (1.22) |
| sf | 213.9 | 179.1 (0.84) | 223.7 (1.05) |
| fs | 197.6 | 186.6 (0.94) | 269.5 (1.36) |
| ss_1v08 | 150.0 | 265.0 (1.77) | 269.1 (1.79) |
| ff_1v32 | 130.8 | 297.6 (2.27) | 161.5 (1.23) |

The worst figure is 297.6 uV with the pair at half width (ff_1v32) and 269.5 uV with Cres at a quarter (fs), both under the 450 uV limit, so both faults survive. They stand in signoff/pending as comparator:faults:half_width and comparator:faults:cres_quarter with these figures, and the design is not weakened to catch them.

The Cres fault first failed to build: the layout generator stopped with "the rbot track misses the contact strip of CRES", because the contact strip of a 5 um plate no longer spans the rbot track. The generator now reaches such a plate by a metal4 jog along its stack, as it reaches the top plate, and the committed layout, whose strip spans the track, is drawn as before. `signoff run signoff/comparator.toml --only drc,lvs` on a copy with the patch applied passed both checks.
