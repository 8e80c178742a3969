python3 runs/offset_corners.py runs/offset_corners.csv --png runs/offset_corners.png

# Offset of fia_comparator

Netlist: extracted (build/extracted/fia_comparator.spice). ngspice 45.
Mismatch samples with the seeds 1 to 30 at each corner.
Thesis ramp in 0.2 mV steps over ±0.6 mV about the trip point of the search, rising and falling, averaged.

The table below gives the offset at i-Vcm 0.6 V in mV, from the ramp, with the sigma of the search beside it and the largest difference between the two at any i-Vcm.

| Corner | Samples | Mean | Sigma | Sigma, search | Largest ramp - search |
|---|---|---|---|---|---|
| tt | 30 | -0.192 | 3.534 | 3.536 | 0.100 |
| ss | 30 | -0.297 | 3.616 | 3.596 | 0.100 |
| ff | 30 | -0.147 | 3.503 | 3.511 | 0.100 |
| sf | 30 | -0.258 | 3.597 | 3.576 | 0.100 |
| fs | 30 | -0.105 | 3.508 | 3.510 | 0.100 |
| ss_1v08 | 30 | -0.459 | 3.891 | 3.893 | 0.100 |
| ff_1v32 | 30 | -0.119 | 3.439 | 3.445 | 0.100 |

The table below gives the sigma of the offset in mV at each i-Vcm, from the ramp.

| i-Vcm | tt | ss | ff | sf | fs | ss_1v08 | ff_1v32 |
|---|---|---|---|---|---|---|---|
| 0.30 V | 3.864 | 3.930 | 4.306 | 3.677 | 6.263 | 4.374 | 4.255 |
| 0.45 V | 3.528 | 3.645 | 3.443 | 3.585 | 3.550 | 4.011 | 3.431 |
| 0.60 V | 3.534 | 3.616 | 3.503 | 3.597 | 3.508 | 3.891 | 3.439 |
| 0.75 V | 3.707 | 3.765 | 3.669 | 3.863 | 3.609 | 4.188 | 3.560 |
| 0.90 V | 6.337 | 5.800 | 6.960 | 12.953 | 4.355 | 8.839 | 5.572 |

The table below gives the mean offset shift in mV, the offset at the second i-Vcm less the offset at the first, from the ramp.

| Shift | tt | ss | ff | sf | fs | ss_1v08 | ff_1v32 |
|---|---|---|---|---|---|---|---|
| 0.30 to 0.45 V | 0.316 | 0.183 | 0.502 | 0.137 | 1.057 | 0.154 | 0.539 |
| 0.30 to 0.60 V | 0.423 | 0.306 | 0.573 | 0.215 | 1.242 | 0.368 | 0.576 |
| 0.30 to 0.75 V | 0.412 | 0.330 | 0.552 | 0.102 | 1.221 | 0.430 | 0.609 |
| 0.30 to 0.90 V | -0.463 | -0.372 | -0.459 | -2.732 | 1.006 | -1.017 | -0.120 |
| 0.45 to 0.60 V | 0.107 | 0.122 | 0.072 | 0.078 | 0.185 | 0.214 | 0.037 |
| 0.45 to 0.75 V | 0.097 | 0.147 | 0.051 | -0.035 | 0.164 | 0.276 | 0.070 |
| 0.45 to 0.90 V | -0.779 | -0.555 | -0.961 | -2.868 | -0.051 | -1.171 | -0.659 |
| 0.60 to 0.75 V | -0.011 | 0.024 | -0.021 | -0.113 | -0.021 | 0.062 | 0.033 |
| 0.60 to 0.90 V | -0.887 | -0.678 | -1.032 | -2.947 | -0.236 | -1.385 | -0.696 |
| 0.75 to 0.90 V | -0.876 | -0.702 | -1.012 | -2.833 | -0.215 | -1.447 | -0.729 |
