# Noise of fia_comparator

Netlist: extracted (build/extracted/fia_comparator.spice). ngspice 45. Nominal devices, i-Vcm 0.6 V.
Full form: trnoise sources sized for each corner, 0.2 mV steps over ±7 mV about the noiseless trip point, each step one transient of consecutive clock periods after a first period that is not counted.

The table below gives the fitted sigma of the Gaussian CDF with its standard error, the fitted centre and the noiseless trip point, in uV.

| Corner | Sigma | Error | Centre | Trip point | Steps | Decisions | Unresolved | Source step | Read after edge |
|---|---|---|---|---|---|---|---|---|---|
| tt | 189.8 | 9.3 | -63.1 | -43.9 | 71 | 14200 | 43 | 55 ps | 3.25 ns |

Unresolved decisions had |lp - ln| under half the supply when read; their sign is still the decision.
