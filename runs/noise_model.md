# Hand model noise beside the static cases at tt

`python3 runs/noise_model.py` with the hand model of design/fia_comparator.toml on the tables in build/lut, and the static cases of odela/measure/noise.py biased by the noiseless transient of build/fia/fia_comparator.spice (t_int 662 ps, latch tau 168 ps). The hand model's gain is 4.871 and its Cx 51.6 fF.

## 1 Terms

The table below gives each term of the hand model beside the figure of the static cases that stands for it, both referred to the comparator's input.

| Term | Hand model | Static cases | Static figure from |
|---|---|---|---|
| FIA | 103.3 uV | 228.9 uV | both gate sources of 5.89 nV/sqrt(Hz), integrated over t_int |
| reset | 58.2 uV | 51.7 uV | kT/Cx scaled by the switch density over 4kT gds (0.790), over the model's gain |
| latch | 410.6 uV | 591.7 uV | the input pair alone at the balanced latch, 1.83 pA/sqrt(Hz) over gm 34.6 uS, over 1/(4 tau) and the model's gain |
| latch at its input | 2.00 mV (a fixed starting value) | 2.88 mV | as above, before the gain |

## 2 Densities

The table below gives the static densities with their operating points. The drain density of the FIA inverter is beside 2q(Ip + In), the weak-inversion shot noise that the hand model's FIA term assumes.

| Source | Density | Bias |
|---|---|---|
| INP, INN | 5.89 nV/sqrt(Hz) | gm 623 uS; drain 3.67 pA/sqrt(Hz) against 2q(Ip + In) 3.67 pA/sqrt(Hz) |
| MXP | 1.54 pA/sqrt(Hz) | id 0.00 uA, gm 0.0 uS, gds 180.5 uS, overdrive 665 mV |
| MXN | 1.54 pA/sqrt(Hz) | id 0.00 uA, gm 0.0 uS, gds 180.5 uS, overdrive 665 mV |
| MH | 4.25 pA/sqrt(Hz) | id 15.38 uA, gm 23.6 uS, gds 1476.2 uS, overdrive 896 mV |
| MI1 | 1.83 pA/sqrt(Hz) | id 7.69 uA, gm 34.6 uS, gds 260.7 uS, overdrive 309 mV |
| MI2 | 1.83 pA/sqrt(Hz) | id 7.69 uA, gm 34.6 uS, gds 260.7 uS, overdrive 309 mV |
| MLPP | 0.89 pA/sqrt(Hz) | id 7.69 uA, gm 64.6 uS, gds 6.2 uS, overdrive 178 mV |
| MLPN | 0.89 pA/sqrt(Hz) | id 7.69 uA, gm 64.6 uS, gds 6.2 uS, overdrive 178 mV |
| MLNP | 1.69 pA/sqrt(Hz) | id 7.69 uA, gm 94.9 uS, gds 1.4 uS, overdrive 128 mV |
| MLNN | 1.69 pA/sqrt(Hz) | id 7.69 uA, gm 94.9 uS, gds 1.4 uS, overdrive 128 mV |

## 3 Reading

The FIA term of the hand model takes both FIA devices in weak inversion, with gm/I = 1/(n U_T) = 29.7 /V. At mid integration the static inverter gives gm/I = 14.8 /V (gm 623 uS over Ip + In 42.0 uA), and its drain noise is the shot noise 2q(Ip + In), so the input-referred density is higher than the model's by the square of that ratio. The integration over t_int alone leaves out the FIA's integration during regeneration, which lowers the static figure. The latch figure uses the input pair only, in triode at the balanced point, and none of the regeneration, so it is an order of magnitude and not a model. The noise bench gives the figure that both must follow.
