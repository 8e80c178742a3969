python3 runs/offset_corners.py runs/offset_corners.csv --png runs/offset_corners.png

# Offset of fia_comparator

Netlist: extracted (build/extracted/fia_comparator.spice). ngspice 45.
Mismatch samples with the seeds 1 to 30 at each corner.
Thesis ramp in 0.2 mV steps over ±0.6 mV about the trip point of the search, rising and falling, averaged.

The table below gives the offset at i-Vcm 0.6 V in mV, from the ramp, with the sigma of the search beside it and the largest difference between the two at any i-Vcm.

| Corner | Samples | Mean | Sigma | Sigma, search | Largest ramp - search |
|---|---|---|---|---|---|
| tt | 30 | 0.190 | 3.839 | 3.827 | 0.100 |
| ss | 30 | 0.231 | 3.951 | 3.938 | 0.100 |
| ff | 30 | 0.159 | 3.751 | 3.724 | 0.100 |
| sf | 30 | 0.230 | 4.059 | 4.037 | 0.100 |
| fs | 30 | 0.184 | 3.695 | 3.705 | 0.100 |
| ss_1v08 | 30 | 0.321 | 4.111 | 4.118 | 0.100 |
| ff_1v32 | 30 | 0.108 | 3.661 | 3.655 | 0.100 |

The table below gives the sigma of the offset in mV at each i-Vcm, from the ramp.

| i-Vcm | tt | ss | ff | sf | fs | ss_1v08 | ff_1v32 |
|---|---|---|---|---|---|---|---|
| 0.30 V | 4.758 | 5.190 | 4.436 | 5.380 | 4.337 | 6.087 | 4.172 |
| 0.45 V | 4.174 | 4.406 | 3.992 | 4.544 | 3.901 | 4.710 | 3.842 |
| 0.60 V | 3.839 | 3.951 | 3.751 | 4.059 | 3.695 | 4.111 | 3.661 |
| 0.75 V | 3.688 | 3.753 | 3.602 | 3.837 | 3.620 | 3.797 | 3.551 |
| 0.90 V | 3.582 | 3.632 | 3.552 | 3.763 | 3.549 | 3.736 | 3.498 |

The table below gives the mean offset shift in mV, the offset at the second i-Vcm less the offset at the first, from the ramp, with the standard error of the mean where there are samples.

| Shift | tt | ss | ff | sf | fs | ss_1v08 | ff_1v32 |
|---|---|---|---|---|---|---|---|
| 0.30 to 0.45 V | -0.192 ± 0.162 | -0.185 ± 0.204 | -0.178 ± 0.127 | -0.208 ± 0.217 | -0.148 ± 0.124 | -0.276 ± 0.321 | -0.135 ± 0.094 |
| 0.30 to 0.60 V | -0.297 ± 0.271 | -0.292 ± 0.348 | -0.283 ± 0.216 | -0.333 ± 0.365 | -0.220 ± 0.207 | -0.383 ± 0.520 | -0.268 ± 0.169 |
| 0.30 to 0.75 V | -0.338 ± 0.354 | -0.338 ± 0.452 | -0.311 ± 0.286 | -0.323 ± 0.458 | -0.221 ± 0.269 | -0.456 ± 0.659 | -0.242 ± 0.223 |
| 0.30 to 0.90 V | -0.343 ± 0.414 | -0.364 ± 0.529 | -0.325 ± 0.335 | -0.370 ± 0.525 | -0.288 ± 0.311 | -0.500 ± 0.749 | -0.298 ± 0.262 |
| 0.45 to 0.60 V | -0.106 ± 0.112 | -0.108 ± 0.146 | -0.106 ± 0.094 | -0.125 ± 0.150 | -0.072 ± 0.086 | -0.108 ± 0.203 | -0.133 ± 0.079 |
| 0.45 to 0.75 V | -0.147 ± 0.194 | -0.153 ± 0.251 | -0.133 ± 0.163 | -0.114 ± 0.242 | -0.072 ± 0.148 | -0.180 ± 0.342 | -0.107 ± 0.133 |
| 0.45 to 0.90 V | -0.152 ± 0.255 | -0.179 ± 0.329 | -0.148 ± 0.213 | -0.162 ± 0.311 | -0.140 ± 0.190 | -0.224 ± 0.433 | -0.163 ± 0.172 |
| 0.60 to 0.75 V | -0.041 ± 0.086 | -0.046 ± 0.107 | -0.028 ± 0.074 | 0.011 ± 0.095 | -0.001 ± 0.070 | -0.073 ± 0.143 | 0.026 ± 0.058 |
| 0.60 to 0.90 V | -0.046 ± 0.146 | -0.072 ± 0.185 | -0.042 ± 0.123 | -0.037 ± 0.166 | -0.068 ± 0.110 | -0.117 ± 0.235 | -0.031 ± 0.098 |
| 0.75 to 0.90 V | -0.005 ± 0.064 | -0.026 ± 0.082 | -0.014 ± 0.056 | -0.047 ± 0.074 | -0.068 ± 0.046 | -0.044 ± 0.096 | -0.057 ± 0.047 |
