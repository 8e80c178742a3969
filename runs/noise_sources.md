# Noise sources at the seven corners

`python3 runs/noise_sources.py build/extracted/fia_comparator.spice`, with the bias transient on that netlist and the static cases built from build/fia/fia_comparator.spice. ngspice 45.

## 1 Bias

The table below gives the levels of the noiseless transient at i-Vcm 0.6 V and dVin 1 mV: mid integration is halfway between the CLK edge and the latch enable edge, and tau is the growth of lp - ln from 10 to 100 mV.

| Corner | t_int | tau | step | stop | sbot | XP, XN | xcm at enable | tail | A, B | lp, ln |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1270 ps | 253 ps | 45 ps | 1.016 V | 0.015 V | 0.552 V | 0.435 V | 1.188 V | 1.170 V | 0.684 V |
| ss | 1588 ps | 302 ps | 55 ps | 1.066 V | 0.014 V | 0.558 V | 0.436 V | 1.193 V | 1.181 V | 0.670 V |
| ff | 1072 ps | 216 ps | 35 ps | 0.963 V | 0.019 V | 0.547 V | 0.442 V | 1.182 V | 1.156 V | 0.693 V |
| sf | 1446 ps | 264 ps | 45 ps | 1.107 V | 0.069 V | 0.519 V | 0.396 V | 1.191 V | 1.176 V | 0.603 V |
| fs | 1271 ps | 257 ps | 45 ps | 0.918 V | -0.034 V | 0.591 V | 0.501 V | 1.185 V | 1.161 V | 0.760 V |
| ss_1v08 | 2072 ps | 430 ps | 85 ps | 1.008 V | 0.040 V | 0.566 V | 0.443 V | 1.076 V | 1.066 V | 0.621 V |
| ff_1v32 | 900 ps | 174 ps | 25 ps | 1.005 V | 0.001 V | 0.533 V | 0.439 V | 1.297 V | 1.267 V | 0.740 V |

## 2 Sizes

The table below gives the one-sided density of each source, in nV/sqrt(Hz) for the gate sources and pA/sqrt(Hz) for the channel sources, with the flicker share at 100 MHz in parentheses where it is above 0.5%.

| Corner | INP | INN | MXP | MYP | MXN | MYN | MH | MI1 | MI2 | MLPP | MLPN | MLNP | MLNN |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.42 | 6.42 | 0.75 | 0.88 | 0.75 | 0.88 | 4.25 | 2.33 | 2.33 | 0.91 (1.4%) | 0.91 (1.4%) | 1.71 | 1.71 |
| ss | 7.73 | 7.73 | 0.55 | 0.50 | 0.55 | 0.50 | 3.95 | 1.98 | 1.98 | 0.70 (1.2%) | 0.70 (1.2%) | 1.34 | 1.34 |
| ff | 5.61 | 5.61 | 0.99 | 1.23 | 0.99 | 1.23 | 4.51 | 2.59 | 2.59 | 1.05 (1.6%) | 1.05 (1.6%) | 2.00 | 2.00 |
| sf | 7.34 | 7.34 | 1.10 | 0.34 | 1.10 | 0.34 | 3.89 | 2.00 | 2.00 | 0.77 (1.6%) | 0.77 (1.6%) | 1.47 | 1.47 |
| fs | 5.95 | 5.95 | 0.48 | 1.34 | 0.48 | 1.34 | 4.50 | 2.46 | 2.46 | 0.97 (1.2%) | 0.97 (1.2%) | 1.88 | 1.88 |
| ss_1v08 | 10.10 | 10.10 | 0.12 | 0.57 | 0.12 | 0.57 | 3.54 | 1.41 | 1.41 | 0.48 (0.8%) | 0.48 (0.8%) | 0.95 | 0.95 |
| ff_1v32 | 4.99 | 4.99 | 2.20 | 1.18 | 2.20 | 1.18 | 4.87 | 3.01 | 3.01 | 1.20 (2.2%) | 1.20 (2.2%) | 2.19 | 2.19 |

## 3 Static checks

The table below gives the transient variance of each case over its .noise integral, with trnoise then trrandom, each from 1 us of transient at the corner's step. The limit is 15%.

| Corner | Form | INP | INN | MXP | MYP | MXN | MYN | MH | MI1 | MI2 | MLPP | MLPN | MLNP | MLNN | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | trnoise | 0.962 | 1.006 | 1.022 | 0.981 | 0.997 | 0.947 | 0.961 | 0.949 | 0.923 | 0.942 | 0.934 | 0.937 | 0.965 | none |
| tt | trrandom | 1.000 | 0.990 | 0.896 | 1.042 | 0.964 | 0.966 | 0.946 | 0.981 | 0.987 | 0.957 | 0.952 | 0.948 | 0.946 | none |
| ss | trnoise | 0.971 | 1.079 | 1.006 | 0.999 | 0.984 | 1.103 | 0.924 | 0.936 | 0.956 | 0.965 | 0.958 | 0.975 | 0.983 | none |
| ss | trrandom | 1.018 | 0.999 | 0.921 | 1.097 | 0.987 | 0.960 | 0.949 | 0.991 | 0.987 | 0.966 | 0.952 | 0.941 | 0.948 | none |
| ff | trnoise | 1.033 | 1.055 | 0.996 | 0.984 | 1.000 | 0.982 | 0.980 | 0.954 | 0.981 | 0.978 | 0.974 | 0.977 | 0.941 | none |
| ff | trrandom | 0.993 | 1.042 | 0.936 | 0.999 | 0.939 | 0.957 | 0.957 | 0.983 | 0.995 | 0.953 | 0.961 | 0.956 | 0.990 | none |
| sf | trnoise | 1.003 | 0.995 | 1.039 | 0.989 | 1.024 | 0.976 | 0.957 | 0.977 | 0.966 | 0.893 | 0.975 | 0.967 | 0.951 | none |
| sf | trrandom | 1.009 | 1.000 | 0.896 | 1.051 | 0.970 | 0.973 | 0.948 | 0.983 | 0.990 | 0.957 | 0.953 | 0.950 | 0.948 | none |
| fs | trnoise | 1.043 | 1.012 | 0.981 | 0.946 | 0.921 | 0.939 | 0.942 | 0.971 | 1.005 | 0.926 | 0.994 | 0.936 | 0.915 | none |
| fs | trrandom | 1.000 | 0.990 | 0.897 | 1.023 | 0.949 | 0.968 | 0.947 | 0.982 | 0.988 | 0.958 | 0.954 | 0.948 | 0.947 | none |
| ss_1v08 | trnoise | 1.004 | 0.993 | 0.949 | 0.966 | 1.028 | 1.050 | 0.870 | 0.966 | 0.926 | 0.952 | 0.982 | 0.944 | 0.943 | none |
| ss_1v08 | trrandom | 1.051 | 0.992 | 0.925 | 1.063 | 1.031 | 0.923 | 0.945 | 0.985 | 1.007 | 0.942 | 0.957 | 0.949 | 0.960 | none |
| ff_1v32 | trnoise | 1.010 | 1.024 | 0.966 | 0.940 | 0.935 | 0.982 | 1.013 | 0.941 | 0.977 | 0.941 | 0.959 | 0.951 | 0.964 | none |
| ff_1v32 | trrandom | 0.991 | 1.038 | 0.923 | 0.963 | 0.942 | 0.966 | 0.964 | 0.973 | 0.986 | 0.946 | 0.971 | 0.960 | 0.986 | none |

## 4 Form agreement

The table below gives, for each case, the difference of the trnoise and trrandom variances in combined standard errors, and the cases beyond four.

| Corner | INP | INN | MXP | MYP | MXN | MYN | MH | MI1 | MI2 | MLPP | MLPN | MLNP | MLNN | beyond 4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9 | 0.3 | 2.2 | 1.4 | 0.6 | 0.4 | 0.5 | 0.8 | 1.7 | 0.4 | 0.5 | 0.3 | 0.7 | none |
| ss | 0.7 | 1.7 | 1.0 | 1.0 | 0.0 | 1.7 | 0.9 | 1.3 | 1.1 | 0.0 | 0.2 | 0.8 | 1.0 | none |
| ff | 0.8 | 0.2 | 1.1 | 0.3 | 1.4 | 0.5 | 0.8 | 0.8 | 0.5 | 0.8 | 0.5 | 0.7 | 1.5 | none |
| sf | 0.1 | 0.1 | 2.5 | 1.2 | 1.0 | 0.0 | 0.3 | 0.1 | 0.7 | 1.7 | 0.7 | 0.5 | 0.1 | none |
| fs | 1.0 | 0.4 | 1.7 | 1.7 | 0.6 | 0.7 | 0.2 | 0.3 | 0.4 | 0.9 | 1.2 | 0.4 | 1.2 | none |
| ss_1v08 | 0.7 | 0.0 | 0.3 | 0.9 | 0.0 | 1.2 | 2.1 | 0.4 | 1.9 | 0.2 | 0.5 | 0.1 | 0.5 | none |
| ff_1v32 | 0.5 | 0.3 | 1.3 | 0.8 | 0.3 | 0.4 | 1.4 | 0.8 | 0.4 | 0.2 | 0.4 | 0.4 | 0.9 | none |

## 5 Reset gates

The table below gives each half of the reset gates at its static case, closed with its node and input at i-Vcm, as gds, gate overdrive over the threshold with body effect, and density over 4kT gds. Both sides are alike, so XP alone is shown.

| Corner | MXP gds | MXP overdrive | MXP / 4kT gds | MYP gds | MYP overdrive | MYP / 4kT gds | gate gds |
|---|---|---|---|---|---|---|---|
| tt | 42.9 uS | -35 mV | 0.794 | 75.6 uS | 159 mV | 0.623 | 118.5 uS |
| ss | 23.7 uS | -61 mV | 0.782 | 28.7 uS | 46 mV | 0.521 | 52.4 uS |
| ff | 73.0 uS | -9 mV | 0.806 | 133.5 uS | 274 mV | 0.680 | 206.5 uS |
| sf | 89.3 uS | 5 mV | 0.814 | 15.1 uS | -11 mV | 0.453 | 104.4 uS |
| fs | 18.0 uS | -75 mV | 0.777 | 153.8 uS | 336 mV | 0.704 | 171.8 uS |
| ss_1v08 | 1.1 uS | -181 mV | 0.778 | 35.7 uS | 68 mV | 0.543 | 36.8 uS |
| ff_1v32 | 343.9 uS | 111 mV | 0.852 | 124.7 uS | 254 mV | 0.673 | 468.6 uS |

Run times, sizing and both checks, 3 corners at a time: tt 48 s, ss 53 s, ff 65 s, sf 48 s, fs 44 s, ss_1v08 23 s, ff_1v32 63 s.
