# ----------------------------------------------------------------------------
# noise_step.py
# Noise kept by sampled sources in a one-pole node
# ----------------------------------------------------------------------------
#
# python3 runs/noise_step.py > runs/noise_step.txt
# A trnoise source is linear between its samples, so its density falls as
# sinc^4(f NT); a trrandom source holds each value, so its density falls as
# sinc^2(f TS). The table gives the share of the variance of an ideal white
# source that each keeps in a one-pole node of time constant tau, over all
# frequencies, for trnoise at NT and trrandom at TS = sqrt(2) NT.

import numpy as np

frequency = np.logspace(-4, 5, 400001)                   # in 1/tau
print("python3 runs/noise_step.py, one-pole node, white source of the same density")
print(f"{'NT/tau':>8s} {'trnoise at NT':>14s} {'trrandom at 1.41 NT':>20s}")
for ratio in (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5):
    node = 1 / (1 + (2 * np.pi * frequency) ** 2)
    whole = np.trapezoid(node, frequency)
    linear = np.trapezoid(np.sinc(frequency * ratio) ** 4 * node, frequency) / whole
    held = np.trapezoid(np.sinc(frequency * ratio * 2 ** 0.5) ** 2 * node, frequency) / whole
    print(f"{ratio:8.2f} {linear:14.3f} {held:20.3f}")
