# Offset bench

## 1 Bench

benches/offset.sp finds the noiseless trip point of one sample at i-Vcm 0.30, 0.45, 0.60, 0.75 and 0.90 V in one ngspice run, by a bracket widened up to ±100 mV and a bisection to 0.1 mV (README, section 5). signoff runs it with the 30 mismatch samples of the specification at tt on the extracted netlist. `odela measure --benches offset` runs the same deck, then the thesis ramp in 0.2 mV steps over ±0.6 mV about each trip point. The figures below come from commits 90242f7 to f3003d8, whose benches run the same search. Later commits added only comments to the bench.

## 2 Warm-up and step

The table below is `python3 runs/offset_timing.py --jobs 2` (runs/offset_timing.txt) on the extracted netlist with the mismatch sample of seed 2. A decision taken straight from the operating point (one clock period) moved the trip point by up to 2.78 mV, at sf and i-Vcm 0.9 V, against the bench's decision after one warm-up period. A second warm-up period moved it by at most 0.1 mV, the width of the final bracket, and only at 0.9 V. A largest step of 12.5 ps gave exactly the trip points of the bench's 50 ps at all fifteen points, and 100 ps moved them by up to 0.1 mV.

| Corner | Largest change, first decision | Largest change, third decision | Largest change, 12.5 ps | Largest change, 100 ps |
|---|---|---|---|---|
| ff_1v32 | 0.075 mV | 0 | 0 | 0.100 mV |
| sf | 2.775 mV | 0.075 mV | 0 | 0.050 mV |
| ss_1v08 | 1.625 mV | 0.100 mV | 0 | 0.075 mV |

The bench takes 50 ps, a third of the latch time constant at ff_1v32 (139 ps, runs/latch_tau.txt).

## 3 Cost of one sample

`python3 runs/offset_cost.py` (runs/offset_cost.txt) timed the search of one sample (seed 1) at tt on the extracted netlist, 40 decisions, as a whole ngspice process pinned to one CPU. It took 35.6 s of wall time, the median of three runs (35.3 to 36.5 s), against the 60 s a sample allowed. One sample of `odela measure` on seed 5, search and ramp together, took 83.0 s on the same CPU.

## 4 Samples of signoff and of odela measure

odela measure builds its own model header for each corner, in the order of the kit's .lib sections, with the seed of the sample. With the seed of a signoff sample it gave the same devices, so the search gave the same trip points (section 7, runs/offset_samples.txt).

## 5 Seven corners

`odela measure build/fia --corners tt,ss,ff,sf,fs --vdd 1.08,1.32 --mc 30 --seed 1 --jobs 6 --out build/fia/measure_corners` at commit 90242f7 ran the 210 samples on the extracted netlist, with none failing. Its table is runs/offset_corners.csv, and runs/offset_corners.md renders it (runs/offset_corners.py), with the histogram runs/offset_corners.png.

The offset sigma at i-Vcm 0.6 V lies between 3.44 mV (ff_1v32) and 3.89 mV (ss_1v08), so offset_sigma is met at every corner. The search and the ramp never differ by more than 0.1 mV. The shift rows are met at six corners and missed at sf, on the four rows that end at i-Vcm 0.9 V. The table below gives the worst shift of each corner.

| Corner | Worst mean shift | Row | Sigma at i-Vcm 0.9 V |
|---|---|---|---|
| tt | -0.887 mV | offset_shift_060_090 | 6.34 mV |
| ss | -0.702 mV | offset_shift_075_090 | 5.80 mV |
| ff | -1.032 mV | offset_shift_060_090 | 6.96 mV |
| sf | -2.947 mV | offset_shift_060_090 | 12.95 mV |
| fs | 1.242 mV | offset_shift_030_060 | 4.36 mV |
| ss_1v08 | -1.447 mV | offset_shift_075_090 | 8.84 mV |
| ff_1v32 | -0.729 mV | offset_shift_075_090 | 5.57 mV |

At sf the FIA gain at i-Vcm 0.9 V is 0.573 (runs/repair.md), so the latch offset reaches the input almost undivided there. The sigma at 0.9 V is 12.95 mV there, and the mean shift from 0.6 to 0.9 V carries a standard error of 2.05 mV over 30 samples, more than the 1.5 mV of the rows (runs/offset_corners.md). At ss_1v08 the same error is 1.13 mV. These misses stand in signoff/pending as odela:offset_all_corners. The repair of the FIA's common mode is the next work on the comparator.

## 6 One load

The second review's case 2 loads OUTP with 10 fF and leaves OUTN without a load. `python3 runs/offset_one_load.py` (runs/offset_one_load.txt) ran the offset sample of odela measure with nominal devices at tt on the extracted netlist, with both loads of the bench and with OUTN's load cut to 1 aF (`--param cloadn=1a` in odela measure). The table below gives its trip points.

| Loads | Search at 0.30, 0.45, 0.60, 0.75, 0.90 V | Ramp at 0.60 V |
|---|---|---|
| 10 fF on both | -0.05, 0.00, -0.05, 0.00, -0.05 mV | -0.15 mV |
| 10 fF on OUTP only | -0.05, 0.00, -0.05, 0.00, -0.05 mV | +0.05 mV |

The search gives the same trip points at all five i-Vcm, so one load moves the trip point by less than the 0.1 mV bracket. The two ramp figures lie one 0.2 mV ramp step apart on either side of the search's trip point, so the ramp decided the step at that trip point differently.

## 7 Sign-off at tt and CI time

`bash .ci/run` on a fresh clone of commit f3003d8 in /tmp, under `env -i` with PATH, PDK_ROOT and CI=true, an empty HOME and `taskset -c 0,1`, printed CI passed after 906 s. The venv took 24 s, the build 2 s, the tt tables 72 s, the tests 158 s (272 passed) and signoff 648 s, of which the spec check, with the tran bench at seven corners and the offset bench on 30 samples at tt, took 640 s. signoff printed SIGNOFF OPEN, with the noise row the only open item and lock not applicable, because the clone had no lock folder beside it. The table below gives the offset rows from its report.

| Row | Figure at tt | Limit |
|---|---|---|
| offset_sigma | 3.536 mV | 6 mV |
| offset_shift_030_045 | 0.309 mV | ±1.5 mV |
| offset_shift_030_060 | 0.417 mV | ±1.5 mV |
| offset_shift_030_075 | 0.406 mV | ±1.5 mV |
| offset_shift_030_090 | -0.450 mV | ±1.5 mV |
| offset_shift_045_060 | 0.108 mV | ±1.5 mV |
| offset_shift_045_075 | 0.097 mV | ±1.5 mV |
| offset_shift_045_090 | -0.759 mV | ±1.5 mV |
| offset_shift_060_075 | -0.011 mV | ±1.5 mV |
| offset_shift_060_090 | -0.867 mV | ±1.5 mV |
| offset_shift_075_090 | -0.856 mV | ±1.5 mV |

The search took 38 to 44 decisions a sample. `python3 runs/offset_samples.py` on that run's logs and runs/offset_corners.csv found the same trip points at all five i-Vcm for all 30 samples (runs/offset_samples.txt).
