# Noise sources at the seven corners

`python3 runs/noise_sources.py build/extracted/fia_comparator.spice`, with the bias transient on that netlist and the static cases built from build/fia/fia_comparator.spice. ngspice 45.

## 1 Bias

The table below gives the levels of the noiseless transient at i-Vcm 0.6 V and dVin 1 mV: mid integration is halfway between the CLK edge and the latch enable edge, and tau is the growth of lp - ln from 10 to 100 mV.

| Corner | t_int | tau | step | stop | sbot | XP, XN | xcm at enable | tail | A, B | lp, ln |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 961 ps | 283 ps | 55 ps | 1.014 V | 0.004 V | 0.385 V | 0.489 V | 1.189 V | 1.166 V | 0.682 V |
| ss | 1200 ps | 400 ps | 75 ps | 1.066 V | 0.005 V | 0.421 V | 0.495 V | 1.193 V | 1.178 V | 0.668 V |
| ff | 813 ps | 223 ps | 35 ps | 0.959 V | 0.007 V | 0.355 V | 0.484 V | 1.183 V | 1.153 V | 0.692 V |
| sf | 1077 ps | 361 ps | 65 ps | 1.104 V | 0.055 V | 0.345 V | 0.460 V | 1.192 V | 1.172 V | 0.601 V |
| fs | 969 ps | 263 ps | 45 ps | 0.917 V | -0.043 V | 0.440 V | 0.526 V | 1.185 V | 1.159 V | 0.759 V |
| ss_1v08 | 1534 ps | 653 ps | 125 ps | 1.004 V | 0.028 V | 0.392 V | 0.460 V | 1.076 V | 1.065 V | 0.620 V |
| ff_1v32 | 694 ps | 177 ps | 35 ps | 1.004 V | -0.011 V | 0.383 V | 0.512 V | 1.297 V | 1.262 V | 0.737 V |

## 2 Sizes

The table below gives the one-sided density of each source, in nV/sqrt(Hz) for the gate sources and pA/sqrt(Hz) for the channel sources, with the flicker share at 100 MHz in parentheses where it is above 0.5%.

| Corner | INP | INN | MXP | MXN | MH | MI1 | MI2 | MLPP | MLPN | MLNP | MLNN |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.09 | 6.09 | 1.54 | 1.54 | 4.25 | 2.11 | 2.11 | 0.90 (1.4%) | 0.90 (1.4%) | 1.70 | 1.70 |
| ss | 7.31 | 7.31 | 1.39 | 1.39 | 3.95 | 1.72 | 1.72 | 0.69 (1.2%) | 0.69 (1.2%) | 1.33 | 1.33 |
| ff | 5.34 | 5.34 | 1.69 | 1.69 | 4.51 | 2.43 | 2.43 | 1.05 (1.6%) | 1.05 (1.6%) | 1.99 | 1.99 |
| sf | 6.93 | 6.93 | 1.60 | 1.60 | 3.89 | 1.70 | 1.70 | 0.76 (1.6%) | 0.76 (1.6%) | 1.46 | 1.46 |
| fs | 5.67 | 5.67 | 1.47 | 1.47 | 4.50 | 2.37 | 2.37 | 0.97 (1.2%) | 0.97 (1.2%) | 1.88 | 1.88 |
| ss_1v08 | 9.48 | 9.48 | 1.27 | 1.27 | 3.54 | 1.32 | 1.32 | 0.48 (0.8%) | 0.48 (0.8%) | 0.95 | 0.95 |
| ff_1v32 | 4.78 | 4.78 | 1.78 | 1.78 | 4.87 | 2.75 | 2.75 | 1.20 (2.1%) | 1.20 (2.1%) | 2.18 | 2.18 |

## 3 Static checks

The table below gives the transient variance of each case over its .noise integral, with trnoise then trrandom, each from 1 us of transient at the corner's step. The limit is 15%.

| Corner | Form | INP | INN | MXP | MXN | MH | MI1 | MI2 | MLPP | MLPN | MLNP | MLNN | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | trnoise | 0.914 | 0.965 | 0.930 | 0.975 | 0.968 | 1.009 | 0.925 | 0.933 | 0.927 | 0.936 | 0.904 | none |
| tt | trrandom | 0.970 | 0.945 | 0.957 | 1.009 | 0.978 | 0.983 | 0.920 | 0.929 | 0.901 | 0.945 | 0.933 | none |
| ss | trnoise | 0.974 | 0.957 | 0.940 | 0.998 | 0.918 | 0.972 | 0.923 | 0.910 | 0.937 | 0.966 | 0.926 | none |
| ss | trrandom | 0.985 | 0.959 | 0.985 | 1.044 | 0.967 | 0.973 | 0.897 | 0.938 | 0.914 | 0.944 | 0.944 | none |
| ff | trnoise | 0.976 | 0.979 | 0.986 | 0.958 | 0.965 | 0.946 | 0.985 | 0.982 | 0.992 | 0.952 | 0.965 | none |
| ff | trrandom | 1.020 | 0.916 | 1.000 | 1.021 | 0.980 | 0.957 | 0.933 | 0.954 | 0.929 | 0.969 | 0.957 | none |
| sf | trnoise | 0.958 | 0.975 | 0.939 | 1.012 | 0.960 | 0.941 | 0.951 | 0.905 | 1.005 | 0.916 | 0.946 | none |
| sf | trrandom | 0.976 | 0.941 | 0.970 | 1.016 | 0.967 | 0.983 | 0.908 | 0.930 | 0.916 | 0.933 | 0.941 | none |
| fs | trnoise | 1.007 | 0.963 | 0.991 | 0.987 | 0.960 | 0.998 | 0.942 | 0.947 | 0.916 | 0.904 | 0.935 | none |
| fs | trrandom | 0.979 | 0.931 | 0.959 | 1.037 | 0.990 | 0.966 | 0.914 | 0.938 | 0.900 | 0.961 | 0.937 | none |
| ss_1v08 | trnoise | 0.996 | 0.975 | 0.985 | 0.943 | 0.979 | 0.913 | 0.956 | 0.930 | 0.945 | 0.961 | 0.921 | none |
| ss_1v08 | trrandom | 1.026 | 0.973 | 0.975 | 1.050 | 0.941 | 0.970 | 0.913 | 0.978 | 0.931 | 0.978 | 0.937 | none |
| ff_1v32 | trnoise | 1.029 | 0.972 | 1.000 | 0.946 | 0.915 | 0.939 | 0.932 | 0.979 | 0.928 | 0.938 | 0.927 | none |
| ff_1v32 | trrandom | 1.012 | 0.915 | 0.993 | 1.011 | 0.972 | 0.948 | 0.932 | 0.948 | 0.924 | 0.960 | 0.951 | none |

## 4 Form agreement

The table below gives, for each case, the difference of the trnoise and trrandom variances in combined standard errors, and the cases beyond four.

| Corner | INP | INN | MXP | MXN | MH | MI1 | MI2 | MLPP | MLPN | MLNP | MLNN | beyond 4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.4 | 0.3 | 0.6 | 0.7 | 0.3 | 0.9 | 0.1 | 0.1 | 0.7 | 0.2 | 1.0 | none |
| ss | 0.3 | 0.0 | 0.8 | 0.8 | 1.3 | 0.0 | 0.6 | 0.6 | 0.7 | 0.4 | 0.4 | none |
| ff | 1.0 | 1.9 | 0.3 | 1.5 | 0.6 | 0.3 | 1.8 | 0.9 | 2.2 | 0.5 | 0.3 | none |
| sf | 0.4 | 0.6 | 0.7 | 0.1 | 0.2 | 1.1 | 1.2 | 0.6 | 2.2 | 0.4 | 0.1 | none |
| fs | 0.6 | 0.8 | 0.7 | 1.0 | 0.9 | 0.9 | 0.8 | 0.3 | 0.5 | 1.6 | 0.1 | none |
| ss_1v08 | 0.5 | 0.0 | 0.2 | 1.8 | 0.7 | 0.9 | 0.9 | 0.9 | 0.4 | 0.3 | 0.2 | none |
| ff_1v32 | 0.4 | 1.5 | 0.2 | 1.4 | 2.3 | 0.3 | 0.0 | 1.2 | 0.2 | 0.7 | 1.0 | none |

Run times, sizing and both checks, four corners at a time: tt 20 s, ss 16 s, ff 30 s, sf 18 s, fs 24 s, ss_1v08 11 s, ff_1v32 31 s.
