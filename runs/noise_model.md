# Hand model noise beside the noise bench at tt

`python3 runs/noise_model.py` with the hand model of design/fia_comparator.toml on the tables in build/lut, the bench figures of runs/latch_noise.txt (written by runs/latch_noise.py on build/fia/fia_comparator.spice), and the static cases of odela/measure/noise.py biased by the noiseless transient of the same netlist (t_int 915 ps, latch tau 147 ps). The hand model's gain is 9.381 and its Cx 33.9 fF.

## 1 Terms

The latch is taken at its balanced point with the head on and both inputs at the model's output common mode at T_int (0.153 V). Its tau is the differential capacitance of lp over the gm of the cross-coupled pair less its gds. The drain noise of MLPP, MLNP and an input device steering the branch current in saturation is referred to the input through that device's gm, over 1/(4 tau), for both branches. The table below gives each term beside the bench with only that group of sources on, all referred to the comparator's input.

| Term | Hand model | Bench | Bench error | Decisions | Model / bench |
|---|---|---|---|---|---|
| FIA | 210.4 uV | 193.2 uV | 13.2 uV | 576 | 1.09 |
| reset | 37.3 uV | 23.9 uV | 1.5 uV | 576 | 1.56 |
| latch | 181.2 uV | 204.1 uV | 17.1 uV | 576 | 0.89 |
| total | 280.2 uV | 254.6 uV | 17.3 uV | 576 | 1.10 |

The three groups of the bench add in root-sum-square to 282.1 uV, beside 254.6 uV with every source on.

## 2 Latch

The table below gives the model's latch figures beside the bench and the static cases.

| Figure | Hand model | Simulation | Simulated figure from |
|---|---|---|---|
| tau | 91.8 ps | 146.9 ps | growth of lp - ln from 10 to 100 mV in the noiseless decision, runs/latch_noise.txt |
| cross-coupled gm less gds | 161.5 uS | 161.6 uS | static latch case |
| lp node capacitance | 14.82 fF | not simulated | |
| input device gm | 96.7 uS in saturation | 16.9 uS in triode | static latch case |
| latch noise at its input | 1.70 mV | 1.91 mV | bench latch group times the model's gain |

## 3 Static cases

The table below gives the figures that the static cases alone give for the FIA and reset terms.

| Term | Hand model | Static cases | Static figure from |
|---|---|---|---|
| FIA | 210.4 uV | 200.7 uV | both gate sources of 6.07 nV/sqrt(Hz), integrated over t_int |
| reset | 37.3 uV | 30.8 uV | kT/Cx scaled by the density of both halves of the reset gate over 4kT of their gds (0.685), over the model's gain |

## 4 Reading

The latch term is 0.89 of the bench's latch group and the total 1.10 of the bench with every source on. The model's tau is 0.62 of the measured growth, which starts before the NMOS pair conducts fully and so runs slower than the balanced point. The FIA term is 1.09 of the bench. It takes the shot noise 2q(Ip + In) of each inverter, with gm over the branch current from the tables at mid integration (29.7 /V), where the static inverter gives 30.2 /V (gm over the mean of Ip and In). The weak-inversion form q (n U_T)^2 / (Cres dVs) of the plan reads a quarter of that variance, about half the bench in rms, and the static gate case gives 1.04 of the bench. The reset term is 1.56 of the bench, whose reset group leaves many decisions unresolved at the read time because its noise is small.
