# Hand model noise beside the static cases at tt

`python3 runs/noise_model.py` with the hand model of design/fia_comparator.toml on the tables in build/lut, and the static cases of odela/measure/noise.py biased by the noiseless transient of build/fia/fia_comparator.spice (t_int 915 ps, latch tau 147 ps). The hand model's gain is 9.381 and its Cx 33.9 fF.

## 1 Terms

The table below gives each term of the hand model beside the figure of the static cases that stands for it, both referred to the comparator's input.

| Term | Hand model | Static cases | Static figure from |
|---|---|---|---|
| FIA | 105.2 uV | 200.7 uV | both gate sources of 6.07 nV/sqrt(Hz), integrated over t_int |
| reset | 37.3 uV | 30.8 uV | kT/Cx scaled by the density of both halves of the reset gate over 4kT of their gds (0.685), over the model's gain |
| latch | 213.2 uV | 1226.4 uV | the input pair alone at the balanced latch, 3.32 pA/sqrt(Hz) over gm 16.9 uS, over 1/(4 tau) and the model's gain |
| latch at its input | 2.00 mV (a fixed starting value) | 11.51 mV | as above, before the gain |

## 2 Densities

The table below gives the static densities with their operating points. The drain density of the FIA inverter is beside 2q(Ip + In), the weak-inversion shot noise that the hand model's FIA term assumes.

| Source | Density | Bias |
|---|---|---|
| INP, INN | 6.07 nV/sqrt(Hz) | gm 561 uS; drain 3.40 pA/sqrt(Hz) against 2q(Ip + In) 3.45 pA/sqrt(Hz) |
| MXP | 0.75 pA/sqrt(Hz) | id 0.00 uA, gm 0.0 uS, gds 42.9 uS, overdrive -35 mV |
| MYP | 0.88 pA/sqrt(Hz) | id 0.00 uA, gm 0.0 uS, gds 75.6 uS, overdrive 159 mV |
| MXN | 0.75 pA/sqrt(Hz) | id 0.00 uA, gm 0.0 uS, gds 42.9 uS, overdrive -35 mV |
| MYN | 0.88 pA/sqrt(Hz) | id 0.00 uA, gm 0.0 uS, gds 75.6 uS, overdrive 159 mV |
| MH | 4.25 pA/sqrt(Hz) | id 17.04 uA, gm 26.1 uS, gds 1473.7 uS, overdrive 896 mV |
| MI1 | 3.32 pA/sqrt(Hz) | id 8.53 uA, gm 16.9 uS, gds 892.9 uS, overdrive 706 mV |
| MI2 | 3.32 pA/sqrt(Hz) | id 8.53 uA, gm 16.9 uS, gds 892.9 uS, overdrive 706 mV |
| MLPP | 0.92 pA/sqrt(Hz) | id 8.52 uA, gm 68.8 uS, gds 6.6 uS, overdrive 191 mV |
| MLPN | 0.92 pA/sqrt(Hz) | id 8.52 uA, gm 68.8 uS, gds 6.6 uS, overdrive 191 mV |
| MLNP | 1.74 pA/sqrt(Hz) | id 8.52 uA, gm 101.0 uS, gds 1.5 uS, overdrive 137 mV |
| MLNN | 1.74 pA/sqrt(Hz) | id 8.52 uA, gm 101.0 uS, gds 1.5 uS, overdrive 137 mV |

## 3 Reading

The FIA term of the hand model takes both FIA devices in weak inversion, with gm/I = 1/(n U_T) = 29.7 /V. At mid integration the static inverter gives gm/I = 15.1 /V (gm 561 uS over Ip + In 37.2 uA), and its drain noise is the shot noise 2q(Ip + In), so the input-referred density is higher than the model's by the square of that ratio. The integration over t_int alone leaves out the FIA's integration during regeneration, which lowers the static figure. The latch figure uses the input pair only, in triode at the balanced point, and none of the regeneration, so it is an order of magnitude and not a model. The noise bench gives the figure that both must follow.
