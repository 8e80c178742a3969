# ----------------------------------------------------------------------------
# study_8_plot.py
# Redraws the plot of the 8-trial study with its front's axes mended
# ----------------------------------------------------------------------------
#
# python3 runs/study_8_plot.py STUDY_DB OUT_PNG
#
# The study of runs/study_8.md was made at commit 9e5640e, which stored the
# hand model's front as (noise, energy) pairs. The plot reads them as
# (energy, noise), so they are swapped here before odela draws the plot.

import sys

from odela import spec, study

specification = spec.load("specs/comparator.toml")
stored = study.open_study(specification, f"sqlite:///{sys.argv[1]}", 7)
phase = dict(stored.user_attrs["model"])
for key in ("feasible", "front"):
    phase[key] = [[energy, noise] for noise, energy in phase[key]]
records = study.trial_records(stored)
study.plot(specification, sys.argv[2], phase, records, study.best(records) or study.least_past(records))
print(sys.argv[2])
