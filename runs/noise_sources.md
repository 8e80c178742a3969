# Noise sources at the seven corners

`python3 runs/noise_sources.py build/extracted/fia_comparator.spice`, with the bias transient on that netlist and the static cases built from build/fia/fia_comparator.spice. ngspice 45.

## 1 Bias

The table below gives the levels of the noiseless transient at i-Vcm 0.6 V and dVin 1 mV: mid integration is halfway between the CLK edge and the latch enable edge, and tau is the growth of lp - ln from 10 to 100 mV.

| Corner | t_int | tau | step | stop | sbot | XP, XN | xcm at enable | tail | A, B | lp, ln |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1279 ps | 254 ps | 45 ps | 1.016 V | 0.015 V | 0.556 V | 0.324 V | 1.188 V | 1.174 V | 0.686 V |
| ss | 1624 ps | 300 ps | 55 ps | 1.066 V | 0.014 V | 0.561 V | 0.327 V | 1.193 V | 1.184 V | 0.671 V |
| ff | 1067 ps | 217 ps | 35 ps | 0.963 V | 0.019 V | 0.551 V | 0.329 V | 1.182 V | 1.162 V | 0.696 V |
| sf | 1518 ps | 274 ps | 45 ps | 1.107 V | 0.070 V | 0.520 V | 0.284 V | 1.191 V | 1.181 V | 0.605 V |
| fs | 1229 ps | 254 ps | 45 ps | 0.919 V | -0.034 V | 0.598 V | 0.387 V | 1.185 V | 1.166 V | 0.762 V |
| ss_1v08 | 2126 ps | 406 ps | 75 ps | 1.008 V | 0.041 V | 0.569 V | 0.335 V | 1.076 V | 1.070 V | 0.623 V |
| ff_1v32 | 893 ps | 177 ps | 35 ps | 1.005 V | 0.001 V | 0.538 V | 0.327 V | 1.296 V | 1.272 V | 0.742 V |

## 2 Sizes

The table below gives the one-sided density of each source, in nV/sqrt(Hz) for the gate sources and pA/sqrt(Hz) for the channel sources, with the flicker share at 100 MHz in parentheses where it is above 0.5%.

| Corner | INP | INN | MXP | MYP | MXN | MYN | MH | MI1 | MI2 | MLPP | MLPN | MLNP | MLNN |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.43 | 6.43 | 0.75 | 0.88 | 0.75 | 0.88 | 4.25 | 2.75 | 2.75 | 0.92 (1.5%) | 0.92 (1.5%) | 1.73 | 1.73 |
| ss | 7.75 | 7.75 | 0.55 | 0.50 | 0.55 | 0.50 | 3.95 | 2.44 | 2.44 | 0.71 (1.2%) | 0.71 (1.2%) | 1.36 | 1.36 |
| ff | 5.61 | 5.61 | 0.99 | 1.23 | 0.99 | 1.23 | 4.51 | 2.99 | 2.99 | 1.06 (1.6%) | 1.06 (1.6%) | 2.01 | 2.01 |
| sf | 7.38 | 7.38 | 1.10 | 0.34 | 1.10 | 0.34 | 3.89 | 2.48 | 2.48 | 0.78 (1.7%) | 0.78 (1.7%) | 1.49 | 1.49 |
| fs | 5.93 | 5.93 | 0.48 | 1.34 | 0.48 | 1.34 | 4.50 | 2.85 | 2.85 | 0.98 (1.3%) | 0.98 (1.3%) | 1.89 | 1.89 |
| ss_1v08 | 10.14 | 10.14 | 0.12 | 0.57 | 0.12 | 0.57 | 3.54 | 1.91 | 1.91 | 0.49 (0.8%) | 0.49 (0.8%) | 0.97 | 0.97 |
| ff_1v32 | 4.99 | 4.99 | 2.20 | 1.18 | 2.20 | 1.18 | 4.87 | 3.38 | 3.38 | 1.21 (2.2%) | 1.21 (2.2%) | 2.20 | 2.20 |

## 3 Static checks

The table below gives the transient variance of each case over its .noise integral, with trnoise then trrandom, each from 1 us of transient at the corner's step. The limit is 15%.

| Corner | Form | INP | INN | MXP | MYP | MXN | MYN | MH | MI1 | MI2 | MLPP | MLPN | MLNP | MLNN | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | trnoise | 1.020 | 1.008 | 0.901 | 0.918 | 0.936 | 0.909 | 0.953 | 0.940 | 0.936 | 0.915 | 0.944 | 0.948 | 0.955 | none |
| tt | trrandom | 1.000 | 0.990 | 0.896 | 1.042 | 0.964 | 0.966 | 0.946 | 0.982 | 0.987 | 0.957 | 0.952 | 0.948 | 0.946 | none |
| ss | trnoise | 0.954 | 1.083 | 0.995 | 0.969 | 0.941 | 0.922 | 0.965 | 0.984 | 0.988 | 0.973 | 0.928 | 0.941 | 0.986 | none |
| ss | trrandom | 1.018 | 1.000 | 0.921 | 1.097 | 0.987 | 0.960 | 0.949 | 0.991 | 0.986 | 0.965 | 0.952 | 0.941 | 0.947 | none |
| ff | trnoise | 0.965 | 0.988 | 0.937 | 1.007 | 0.979 | 0.929 | 0.932 | 0.950 | 0.978 | 0.938 | 0.972 | 0.951 | 0.980 | none |
| ff | trrandom | 0.993 | 1.042 | 0.936 | 0.999 | 0.939 | 0.957 | 0.957 | 0.983 | 0.996 | 0.953 | 0.961 | 0.956 | 0.990 | none |
| sf | trnoise | 1.002 | 0.993 | 0.914 | 0.918 | 0.920 | 1.025 | 0.992 | 0.957 | 0.968 | 0.924 | 0.987 | 0.997 | 0.945 | none |
| sf | trrandom | 1.009 | 1.001 | 0.896 | 1.051 | 0.970 | 0.973 | 0.949 | 0.984 | 0.991 | 0.957 | 0.954 | 0.951 | 0.950 | none |
| fs | trnoise | 1.023 | 1.030 | 0.919 | 0.900 | 0.945 | 0.942 | 0.984 | 1.014 | 0.919 | 0.931 | 0.957 | 0.967 | 0.988 | none |
| fs | trrandom | 0.999 | 0.989 | 0.897 | 1.023 | 0.949 | 0.968 | 0.946 | 0.982 | 0.987 | 0.958 | 0.953 | 0.947 | 0.946 | none |
| ss_1v08 | trnoise | 1.030 | 0.998 | 1.089 | 0.949 | 0.905 | 1.115 | 0.941 | 0.928 | 0.966 | 0.936 | 0.917 | 0.931 | 0.944 | none |
| ss_1v08 | trrandom | 1.046 | 1.018 | 0.906 | 1.095 | 1.055 | 0.944 | 0.936 | 1.020 | 1.002 | 0.964 | 0.972 | 0.943 | 0.966 | none |
| ff_1v32 | trnoise | 1.048 | 0.989 | 0.941 | 0.921 | 0.962 | 0.945 | 0.940 | 0.932 | 0.938 | 0.938 | 0.923 | 0.975 | 0.945 | none |
| ff_1v32 | trrandom | 0.986 | 1.030 | 0.933 | 0.971 | 0.915 | 0.945 | 0.950 | 0.977 | 0.986 | 0.949 | 0.951 | 0.948 | 0.982 | none |

## 4 Form agreement

The table below gives, for each case, the difference of the trnoise and trrandom variances in combined standard errors, and the cases beyond four.

| Corner | INP | INN | MXP | MYP | MXN | MYN | MH | MI1 | MI2 | MLPP | MLPN | MLNP | MLNN | beyond 4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.4 | 0.3 | 0.1 | 2.6 | 0.5 | 1.2 | 0.2 | 1.1 | 1.3 | 1.2 | 0.3 | 0.0 | 0.3 | none |
| ss | 1.1 | 1.3 | 0.9 | 1.4 | 0.5 | 0.5 | 0.6 | 0.1 | 0.1 | 0.2 | 0.6 | 0.0 | 1.3 | none |
| ff | 0.7 | 1.6 | 0.0 | 0.2 | 0.8 | 0.6 | 0.8 | 0.9 | 0.6 | 0.5 | 0.3 | 0.1 | 0.3 | none |
| sf | 0.1 | 0.2 | 0.4 | 3.0 | 0.8 | 0.8 | 1.2 | 0.6 | 0.6 | 1.1 | 0.9 | 1.3 | 0.1 | none |
| fs | 0.6 | 0.8 | 0.5 | 2.9 | 0.1 | 0.6 | 1.1 | 0.8 | 1.9 | 0.8 | 0.1 | 0.6 | 1.3 | none |
| ss_1v08 | 0.2 | 0.3 | 2.4 | 1.3 | 1.4 | 1.6 | 0.1 | 1.7 | 0.8 | 0.6 | 1.2 | 0.3 | 0.5 | none |
| ff_1v32 | 1.8 | 1.1 | 0.2 | 1.7 | 1.8 | 0.0 | 0.3 | 1.3 | 2.1 | 0.3 | 0.9 | 0.9 | 1.4 | none |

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

Run times, sizing and both checks, 3 corners at a time: tt 42 s, ss 42 s, ff 57 s, sf 47 s, fs 42 s, ss_1v08 31 s, ff_1v32 51 s.
