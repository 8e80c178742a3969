# First cut of fia_comparator

## 1 Sign-off run

The layout of commit d968421 (symmetric latch, shielded lp and ln) was built with `make` and checked with `signoff run signoff/comparator.toml` on 8 cores. signoff printed:

```
signoff 1.6c: comparator (analog, sky130); logs in build/signoff/comparator
PASS  lock         3 of 3 items passed, 0 s
PASS  rebuilt      1 of 1 items passed, 0 s
PASS  lef          3 of 3 items passed, 0 s
PASS  lvs          2 of 2 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 3 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
OPEN  spec         4 of 17 items passed, 248 s
        fail noise: there is no [[bench]] named noise yet [open: no noise bench yet; the trrandom bench sized from .noise is later work]
        fail offset_sigma: there is no [[bench]] named offset yet [open: no offset bench yet; the bracketed trip-point search is later work]
        fail offset_shift_030_045: there is no [[bench]] named offset yet [open: no offset bench yet; the shift rows come with the offset bench]
        fail offset_shift_030_060: there is no [[bench]] named offset yet [open: no offset bench yet; the shift rows come with the offset bench]
        fail offset_shift_030_075: there is no [[bench]] named offset yet [open: no offset bench yet; the shift rows come with the offset bench]
        fail offset_shift_030_090: there is no [[bench]] named offset yet [open: no offset bench yet; the shift rows come with the offset bench]
        fail offset_shift_045_060: there is no [[bench]] named offset yet [open: no offset bench yet; the shift rows come with the offset bench]
        fail offset_shift_045_075: there is no [[bench]] named offset yet [open: no offset bench yet; the shift rows come with the offset bench]
        fail offset_shift_045_090: there is no [[bench]] named offset yet [open: no offset bench yet; the shift rows come with the offset bench]
        fail offset_shift_060_075: there is no [[bench]] named offset yet [open: no offset bench yet; the shift rows come with the offset bench]
        fail offset_shift_060_090: there is no [[bench]] named offset yet [open: no offset bench yet; the shift rows come with the offset bench]
        fail offset_shift_075_090: there is no [[bench]] named offset yet [open: no offset bench yet; the shift rows come with the offset bench]
        and 1 more in report.json
        note: stretch row noise_stretch, not measured: there is no [[bench]] named noise yet
        note: stretch row kickback, missed: 116.4498 mV (at most 2) at ff_1v32; 7 values from 59.643 to 116.45, 7 outside
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
PASS  faults       2 of 2 items passed, 5 s
figures: fia_comparator.area_um2=590.82
SIGNOFF OPEN comparator (not signed off): 7 passed; open: spec; not applicable: goals
```

The last line is SIGNOFF OPEN, so the design is not signed off. Every failing item stands in signoff/pending.

## 2 Tran bench on the extracted netlist

The table below gives the tran bench figures at each corner, from the run logs of that sign-off run (`python3 runs/tran_table.py build/signoff/comparator/spec/tran`). gain_int is the FIA gain XP-XN over dVin when latb falls through VDD/2 in the third clock period.

| Figure | tt | ss | ff | sf | fs | ss_1v08 | ff_1v32 |
|---|---|---|---|---|---|---|---|
| sense | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| delay_ns | 2.77 | 3.8 | 2.19 | 3.56 | 2.46 | 5.59 | 1.8 |
| energy_pj | 0.522 | 0.474 | 0.586 | 0.472 | 0.609 | 0.368 | 0.716 |
| kickback_mv | 86.4 | 70.7 | 104 | 88.7 | 81.9 | 59.6 | 116 |
| gain_int_030 | 2.27 | 2.11 | 1.95 | 2.41 | 1.17 | 1.48 | 2.15 |
| gain_int_060 | 4.38 | 3.86 | 4.82 | 3.99 | 4.74 | 2.91 | 5.6 |
| gain_int_090 | 2.43 | 2.63 | 2.15 | 1.01 | 3.98 | 1.56 | 2.84 |
| rtop_max_030 | 1.43 | 1.41 | 1.44 | 1.39 | 1.46 | 1.26 | 1.59 |
| rtop_max_090 | 1.42 | 1.41 | 1.43 | 1.38 | 1.45 | 1.26 | 1.58 |
| rbot_min_030 | -0.39 | -0.405 | -0.367 | -0.351 | -0.417 | -0.374 | -0.382 |
| rbot_min_090 | -0.063 | -0.056 | -0.0702 | -0.0554 | -0.0736 | -0.0407 | -0.0863 |
| stop_max_090 | 1.22 | 1.28 | 1.16 | 1.32 | 1.12 | 1.22 | 1.2 |
| sbot_min_030 | -0.191 | -0.209 | -0.184 | -0.159 | -0.233 | -0.197 | -0.199 |
| sbot_max_090 | 0.382 | 0.36 | 0.406 | 0.407 | 0.344 | 0.363 | 0.402 |

The trip point at tt, 1.2 V and i-Vcm 0.6 V on this extracted netlist, from `python3 runs/one_load_offset.py 10f 10f NETLIST`, is +0.021 mV.

## 3 Latch enable against delay

The latch enable time sets both the delay at ss_1v08 and the FIA gain. The table below gives `signoff sim signoff/comparator.toml tran` on the extracted netlist of this layout with only the length of MCK2 changed.

| MCK2 L | delay at ss_1v08 | delay at tt | gain_int_060 at tt |
|---|---|---|---|
| 0.6 um (committed) | 5.59 ns | 2.77 ns | 4.38 |
| 0.45 um | 5.21 ns | not run | not run |
| 0.35 um | 4.93 ns | 2.40 ns | 2.96 |

The committed sizing keeps 0.6 um, because the latch noise, which ODELA architecture (section "Budgets") names as the largest noise term, is divided by that gain, and leaves the delay row open.

## 4 Crossings outside the locked corners

The tran bench was run once outside CI at every crossing of process, supply (1.08 and 1.32 V) and MIM corner at 27 °C, the only temperature of the specification, with `python3 runs/crossings.py` on the same extracted netlist (runs/crossings.txt). fia_comparator has no resistor, so the resistor corner does not matter. The sense row holds at every crossing, and the energy is at most 0.784 pJ (fs, 1.32 V, MIM high). The delay misses 5 ns at three crossings, which are listed in signoff/pending:

| Process | VDD | MIM | delay |
|---|---|---|---|
| ss | 1.08 V | high | 5.59 ns (the locked corner ss_1v08) |
| sf | 1.08 V | high | 5.39 ns |
| ss | 1.08 V | low | 5.03 ns |

The FIA gain at i-Vcm 0.9 V falls to 0.12 at sf, 1.08 V and MIM low, where the output common mode leaves the FIA NMOS in triode.

## 5 CI time

`bash .ci/run` on a fresh clone of commit 3c72f58, with CI=true, an empty HOME and `taskset -c 0,1`, passed in 15 min 22 s. The sign-off run took 879 s of that, the tests 19 s and the venv 20 s.
