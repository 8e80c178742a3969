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

The table below gives the mean offset shift in mV, the offset at the second i-Vcm less the offset at the first, from the ramp, with the standard error of the mean where there are samples.

| Shift | tt | ss | ff | sf | fs | ss_1v08 | ff_1v32 |
|---|---|---|---|---|---|---|---|
| 0.30 to 0.45 V | 0.316 ± 0.179 | 0.183 ± 0.128 | 0.502 ± 0.332 | 0.137 ± 0.115 | 1.057 ± 0.759 | 0.154 ± 0.162 | 0.539 ± 0.367 |
| 0.30 to 0.60 V | 0.423 ± 0.250 | 0.306 ± 0.271 | 0.573 ± 0.364 | 0.215 ± 0.226 | 1.242 ± 0.822 | 0.368 ± 0.372 | 0.576 ± 0.386 |
| 0.30 to 0.75 V | 0.412 ± 0.281 | 0.330 ± 0.350 | 0.552 ± 0.337 | 0.102 ± 0.286 | 1.221 ± 0.809 | 0.430 ± 0.491 | 0.609 ± 0.370 |
| 0.30 to 0.90 V | -0.463 ± 0.688 | -0.372 ± 0.653 | -0.459 ± 0.692 | -2.732 ± 2.051 | 1.006 ± 0.670 | -1.017 ± 1.180 | -0.120 ± 0.453 |
| 0.45 to 0.60 V | 0.107 ± 0.101 | 0.122 ± 0.149 | 0.072 ± 0.080 | 0.078 ± 0.115 | 0.185 ± 0.096 | 0.214 ± 0.213 | 0.037 ± 0.059 |
| 0.45 to 0.75 V | 0.097 ± 0.161 | 0.147 ± 0.235 | 0.051 ± 0.124 | -0.035 ± 0.195 | 0.164 ± 0.133 | 0.276 ± 0.337 | 0.070 ± 0.102 |
| 0.45 to 0.90 V | -0.779 ± 0.760 | -0.555 ± 0.640 | -0.961 ± 0.891 | -2.868 ± 2.055 | -0.051 ± 0.272 | -1.171 ± 1.155 | -0.659 ± 0.623 |
| 0.60 to 0.75 V | -0.011 ± 0.078 | 0.024 ± 0.095 | -0.021 ± 0.080 | -0.113 ± 0.120 | -0.021 ± 0.064 | 0.062 ± 0.141 | 0.033 ± 0.066 |
| 0.60 to 0.90 V | -0.887 ± 0.745 | -0.678 ± 0.603 | -1.032 ± 0.890 | -2.947 ± 2.048 | -0.236 ± 0.282 | -1.385 ± 1.134 | -0.696 ± 0.622 |
| 0.75 to 0.90 V | -0.876 ± 0.688 | -0.702 ± 0.554 | -1.012 ± 0.818 | -2.833 ± 1.940 | -0.215 ± 0.245 | -1.447 ± 1.062 | -0.729 ± 0.567 |
