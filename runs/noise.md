# Transient noise sources

This record describes the sources as they were built for the reset of XP and XN to VSS. The reset to the inputs replaced the MXP and MXN sources by one source on each half of the reset gates (README, section 6), whose sizes and checks are in runs/noise_sources.md.

## 1 Design

ngspice devices are silent in a transient, so the noise benches add one white source for each noise path of the comparator. odela/measure/noise.py sizes them for a corner from static bias cases and writes them in two forms of the same one-sided density, trnoise for the full bench of `odela measure` and trrandom for the short bench in signoff. The table below lists the sources.

| Source | Kind | Between | Stands for |
|---|---|---|---|
| INP, INN | gate voltage | the input pin and ground, added to the bench's own input source | the channel noise of the FIA inverter that the pin drives, referred to its gates |
| MXP, MXN | channel current | XP or XN and VSS | the reset switch, whose noise leaves kT/C on the integration node |
| MH | channel current | tail and VDD | the latch head |
| MI1, MI2 | channel current | A or B and tail | the latch input pair |
| MLPP, MLPN, MLNP, MLNN | channel current | lp or ln and B, A or VSS | the cross-coupled pairs |

A gate source is the bench's input source with the noise added to its dc value (ngspice adds a trnoise or trrandom value to the dc level). A series source of 0 V at each input, tried first, sent the operating point of the extracted netlist into gmin stepping, and a noiseless decision took 31 s in place of 1.3 s (a trial run, not kept). A channel source is a behavioural current between the drain and the source of its device, set by a unit-free noise voltage and a conduction factor. The factor is the square root of an EKV-like gm shape of the device's gate drive over its value at the static case, so a source is exactly sized at its static case and silent while its device is off. A reset switch is off during integration and a latch device is off during reset, and a source that stayed on would drive a clamped or floating node. Inner nets are reached by their flattened names (xdut.lp), and `check_nets` fails on a net that the netlist does not hold.

The INP and INN sources cover every drain noise of the FIA devices at their static bias, because they are sized from the drain noise of the whole inverter over its transconductance. At the FIA static case nothing is left over for the XP and XN sources to carry, so those carry the reset switches alone. The connect switches, the reservoir and the clock devices have no source, because their noise reaches XP and XN as a common mode. The latch reset devices (MRA, MRB, MRLP, MRLN) have no source either. Their kT/C on A, B, lp and ln at the latch enable edge is left out, and the noise bench figure will not include it.

## 2 Static cases

Each corner takes one noiseless decision at i-Vcm 0.6 V and dVin 1 mV on the netlist under test, with the clock of the offset bench. Mid integration is halfway between the CLK edge and the latch enable edge, and the FIA cases hold stop, sbot and both integration nodes at their levels there. The latch is then simulated alone with its head on and both inputs at the integration common mode of the latch enable edge. Its operating point is the balanced one from which regeneration departs, and every latch case holds its device at those levels. The reset switch cases hold the switch closed with no charge on its node.

Each device is copied from the schematic netlist, so the cases follow the sizing. The sizing run holds every terminal and reads the current into the output net through a current-controlled source of 1 ohm. The thermal density is read at 1 GHz (the total less the kit's flicker share), the gate sources take their transfer at 100 MHz, and the flicker share is reported at 100 MHz. It is at most 2.1% (MLPP and MLPN at ff_1v32), so the sources are white. runs/noise_sources.md gives the levels and sizes at the seven corners on the extracted netlist. At tt the gate sources are 6.09 nV/sqrt(Hz) and the largest latch source is MH at 4.25 pA/sqrt(Hz).

## 3 Check

The check runs every case once in .noise and once in a transient with its sized source, with the device silent. Each case's output net is held by a noiseless load (a controlled source as conductance, a capacitor and a dc current that keeps the bias) whose time constant stands for the path's bandwidth. This is half the integration window for the gate cases, the measured latch time constant for the latch cases, and the switch's own resistance on 100 fF for the reset cases. The variance of 1 us of transient is compared with the integral of the .noise density from 1 MHz to half the sample rate, within the 15% of the requirement. The upper limit is needed because the kit's short-circuit drain noise rises above 10 GHz. MI1 at the balanced latch has 8.3 times its 1 GHz density at 100 GHz, and its case integrated to 1 THz gave 1.28 times its integral to 10 GHz, all of it in a band to which no decision responds (trial runs on the schematic at tt, not kept). Its standard error comes from the spread of the variances of twenty equal parts.

At the seven corners every case of both forms is within 15%, between 0.897 and 1.050 of the .noise figure, and the two forms of each case agree within 2.3 combined standard errors (runs/noise_sources.md). tests/test_noise_sources.py holds the same check at tt on the schematic netlist, each case of each form as its own test, with the trnoise transient 2 us long because trnoise does not repeat. The same tests require every case to fail with the sources at half power, the forms to agree within four combined standard errors, the FIA drain density to be within 15% of 2q(Ip + In) and the reset switch density within 30% of 4kT gds. The switch gives 0.79 of 4kT gds in the kit's model (runs/noise_model.md).

## 4 Sample step

A trnoise value is interpolated between its samples, so its density falls as sinc⁴(f NT), and a trrandom value is held, so its density falls as sinc²(f TS). Both forms put a breakpoint at every sample. runs/noise_step.txt gives the share of an ideal white source's variance that each keeps in a one-pole node. At NT = tau/5 trnoise keeps 0.913, and trrandom at TS = 1.41 NT keeps 0.912, with the same fall to the second order in frequency, which is why the two forms agree.

The step of a corner is therefore the largest odd multiple of 5 ps at or below a fifth of the latch time constant, measured from the growth of lp − ln from 10 to 100 mV in the bias transient. It is 55 ps at tt, 35 ps at ff and ff_1v32 and 125 ps at ss_1v08 (runs/noise_sources.md). trrandom takes the odd multiple of 5 ps nearest 1.41 times that step (75 ps at tt). A noise sample on a clock edge stopped a trial decision with "timestep too small" at 1 ns (a trial run, not kept), so a bench delays its clock by half a step. The noise samples then sit on the 5 ps grid and the clock edges 2.5 ps off it.

## 5 Cost

runs/noise_timing.txt times one decision of the offset bench (two clock periods, read 8 ns after the second edge) on the extracted netlist at tt with the eleven sources, pinned to one core. The noiseless decision takes 0.95 s (median of three runs). With trnoise over both periods at 55 ps it takes 2.85 s, and with trrandom at 75 ps from 3 ns before the second edge 1.55 s, so the noise costs about 0.06 s for each nanosecond during which it runs, with 3.8 times the time points of the noiseless decision for trnoise and 1.7 times for trrandom.

## 6 Repeatability

runs/noise_repeat.sp, run twice, shows that trrandom gives the same values in both runs under the same seed while trnoise does not (runs/noise_repeat.txt). A second transient in the same run draws new trrandom values, but `reset` starts the sequence again. A noise bench must therefore never reset between decisions that are meant to be independent.

## 7 Hand model

runs/noise_model.md sets the hand model's three noise terms at tt beside the static cases. The FIA term is 103 uV in the model against 229 uV from the gate sources integrated over the integration window. The model takes both FIA devices in weak inversion (gm/I of 29.7 /V), while the static inverter gives 14.8 /V with a drain noise of exactly 2q(Ip + In). The reset term is 58.2 uV against 51.7 uV. The model's latch term is a fixed 2 mV at the latch input, and the input pair alone gives 2.88 mV there, an order of magnitude only.

## 8 CI time

`bash .ci/run` on a fresh clone of commit 48908d1 beside ../shared, with CI=true, an empty HOME, a bare environment (PATH and PDK_ROOT only) and `taskset -c 0,1`, printed CI passed after 976 s in its steps (16 min 16 s). The tests took 250 s (344 passed, the static noise cases among them) and the sign-off 616 s, which printed SIGNOFF OPEN with lock passing and spec open on the noise row only.
