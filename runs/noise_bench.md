# Noise bench

## 1 Design

The noise figure is the sigma of a Gaussian CDF fitted by maximum likelihood to the decisions of the comparator at steps of dVin about its trip point, at i-Vcm 0.6 V with nominal devices (odela/measure/decisions.py and odela/measure/probit.py). The sources are those of runs/noise.md, sized for each corner on the netlist under test. Each decision is one transient of two periods of the offset bench's clock, delayed by half the trnoise step. The first period only warms the circuit up. The trrandom sources start 1.5 ns before the second rising edge, and the decision is the sign of lp − ln eight latch time constants after the latch enable edge, never later than 8 ns after the edge.

The lead of 1.5 ns is more than three time constants of a reset switch on its node at every corner. At ss_1v08 the switch source of 1.27 pA/sqrt(Hz) (runs/noise_sources.md) is 0.79 of 4kT gds for a gds of 123 uS, and with the hand model's Cx of 51.6 fF the time constant is 0.42 ns. The reset term is about 52 uV of the figure at tt (runs/noise_model.md), so even an unsettled part of a few percent of its variance would not move the figure.

## 2 Read time and step

runs/noise_read.py read 60 noisy decisions at tt, ss_1v08 and ff_1v32 at 4, 5, 7, 10 and 14 latch time constants after the enable edge, in the same transients, and compared each sign with the sign 8 ns after the edge. The table below gives the signs that differed (runs/noise_read_tt.txt, runs/noise_read_ss_1v08.txt, runs/noise_read_ff_1v32.txt).

| Read | tt | ss_1v08 | ff_1v32 |
|---|---|---|---|
| 4 tau | 1 | 0 | 0 |
| 5 tau | 1 | 0 | 0 |
| 7 tau | 0 | 0 | 0 |
| 10 tau | 0 | 0 | 0 |

The bench reads at 8 tau. At that read some decisions still have |lp − ln| under half the supply, and the bench counts them as unresolved while their sign counts. runs/noise_bench_step.txt ran 24 noisy decisions at tt with the same trrandom sequence at a largest step of 200 ps and of 50 ps, and every decision was the same. The noiseless trip points differed by 9.77 uV, within the 10 uV to which the search closes.

## 3 Short form

The short form finds the noiseless trip point by bisection to 10 uV and takes 24 coarse decisions at the trip point plus −1.5, −0.75, −0.25, 0.25, 0.75 and 1.5 times 300 uV. Their fitted sigma, or half the gap around a clean switch, places 72 more decisions at ±1.0, ±1.6 and ±2.2 times it, and the figure is the fit of all 96. The table below gives the short form at each corner on the extracted netlist, with the seed of signoff's header, each corner pinned to its own core, three at a time (`python3 runs/noise_bench.py`, runs/noise_bench.txt).

| Corner | Time | irn_uv | Error | Centre | Noiseless trip point |
|---|---|---|---|---|---|
| tt | 73.7 s | 139.6 | 22.4 | −91.5 uV | −43.9 uV |
| ss | 65.0 s | 171.3 | 29.8 | −20.3 uV | −43.9 uV |
| ff | 84.1 s | 205.2 | 31.4 | −38.9 uV | −63.5 uV |
| sf | 69.9 s | 213.9 | 32.9 | −95.9 uV | −43.9 uV |
| fs | 70.3 s | 197.6 | 30.3 | −81.8 uV | −34.2 uV |
| ss_1v08 | 62.0 s | 150.0 | 24.9 | −104.8 uV | −24.4 uV |
| ff_1v32 | 81.5 s | 130.8 | 20.1 | −102.8 uV | −83.0 uV |

Every corner meets the 450 uV row and the 300 uV stretch row. The slowest corner takes 84 s on one core, within the 100 s of the plan. The corner of least margin is sf. There the Fisher information of the 96 decisions gives an expected error of 32.3 uV (15%), so the limit lies 7.3 expected errors above the figure, and 48 decisions would have kept it five errors away. The count is twice that because the sizer compares designs on this figure.

## 4 Spread over seeds

trrandom repeats under the seed of the header, so the figure of a corner is fixed from run to run. The table below gives the short form at tt under the seeds 2 to 19 (`python3 runs/noise_seeds.py tt 2 18`, runs/noise_seeds_tt.txt), which draw other noise sequences.

| Seeds | Mean | Spread (n − 1) | Mean stated error | Lowest | Highest |
|---|---|---|---|---|---|
| 18 | 188.8 uV | 35.0 uV | 31.1 uV | 124.8 uV (seed 8) | 290.4 uV (seed 19) |

The spread is within 13% of the mean stated error, so the error that the bench states holds for the real decisions as well as for the synthetic ones of tests/test_noise_fit.py. signoff's seed gives 139.6 uV at tt, 1.4 spreads below the mean of the other seeds.

## 5 Full form

`odela measure build/fia --benches noise --corners tt --jobs 7` ran the full form on the extracted netlist with trnoise sources: 71 steps of 0.2 mV from −7 to +7 mV about the noiseless trip point, 200 decisions at each, each step one transient of 201 clock periods of which the first is not counted (runs/noise_full_tt.md, runs/noise_full_tt.csv, and the plot runs/noise_full_tt.png). It took 80 minutes on 7 cores. The fitted sigma is 189.8 ± 9.3 uV with its centre at −63.1 uV. Only the five steps from −0.44 to +0.36 mV gave both 0 and 1.

The short form at tt with signoff's seed, 139.6 ± 22.4 uV, lies 2.1 combined standard errors below the full form, within three. The mean of the 18 other seeds, 188.8 ± 8.2 uV (the spread over the square root of the count), lies 0.1 combined errors from it, so the short form is not biased against the full form, although the two differ in the decisions they count (isolated decisions after one warm-up period against consecutive periods).

## 6 Hand model and figure of merit

The table below sets the hand model's noise terms at tt (runs/noise_faults.md) beside the full form.

| Term | Hand model | Bench |
|---|---|---|
| FIA | 103.3 uV | |
| reset | 58.2 uV | |
| latch | 410.6 uV | |
| total | 427.4 uV | 189.8 ± 9.3 uV |

The model's total is 2.25 times the bench. Its latch term is a fixed 2 mV at the latch input over the gain of 4.871. If the model's FIA and reset terms hold, they give 118.6 uV together, and the latch referred to the input is about 148 uV in the bench, about a third of the model's latch term. This stands in signoff/pending as odela:model_noise.

The figure of merit E sigma² at tt, with the energy of 0.534 pJ per decision from the tran bench on the extracted netlist (runs/repair.md), is 0.534 pJ x (189.8 uV)² = 1.92e-20 J V² from the full form, and 1.04e-20 J V² from the short form's 139.6 uV.

## 7 CI time

`bash .ci/run` on a fresh clone of commit 23d0622 with CI=true, an empty HOME, a bare environment (PATH and PDK_ROOT only) and `taskset -c 0,1` printed CI passed after 1787 s in its steps (29 min 47 s). The tests took 266 s (397 passed) and the sign-off 1423 s, of which spec took 866 s with the noise row at seven corners and faults 556 s with the two noise faults. The sign-off printed SIGNOFF OPEN, open on the two surviving noise faults only, and its noise figures equal those of runs/noise_bench.txt.
