# gm/ID tables and the hand model on them

## 1 Tables

`odela lut nfet_01v8_lvt pfet_01v8_lvt --vdd 1.2 --l 0.35,0.5,1.0` writes one table for each device and corner under build/lut. The format, the grid and the checks are given in doc/lut.rst. The default command took 161 s on 8 workers and 705 s of CPU time (runs/lut_speed.txt). pygmid 1.2.12 calls spectre only, so a serial ngspice sweep of the same analyses stood in for it. On an equal grid odela lut was 3.37 times faster in wall time on 8 workers, and the serial sweep took 0.69 of odela's time on one worker (runs/lut_speed.txt).

The checks against separate ngspice decks are recorded in runs/lut_points.txt. The table below gives them.

| Quantity | Table over independent figure |
|---|---|
| ID and gm of both types at one point | 1.00000 |
| ft against the unity current gain of an AC sweep | 0.936 |
| thermal density against a resistor-loaded .noise run | 0.9997 |

## 2 Hand model

The hand model now integrates the clock buffers, the reservoir with its switches and the FIA in time, with every current and capacitance read from the tables, and the differential gain along that path from gm and gds. runs/integration_probe.txt measured the schematic first. Its integration node holds 43 to 47 fF, against the 91 fF that the earlier model assumed, and the FIA current starts 0.1 to 0.3 ns after the clock edge, once clkb has fallen and ckb has risen.

The table below sets the model beside the tran bench on the schematic at tt, at the bench's latch enable (runs/model_gain.txt). The agreement required is 25%, and tests/test_model_gain.py holds it in CI.

| i-Vcm | Bench | Model | Model / bench | Latch enable, bench | Latch enable, model |
|---|---|---|---|---|---|
| 0.3 V | 3.209 | 3.615 | 1.127 | 0.656 ns | 0.652 ns |
| 0.6 V | 5.586 | 4.932 | 0.883 | 0.661 ns | 0.656 ns |
| 0.9 V | 3.112 | 2.580 | 0.829 | 0.665 ns | 0.658 ns |

At the other corners the model holds 25% at 15 of 18 further points. It misses at i-Vcm 0.3 V at fs, ff and ff_1v32, where it gives 1.5 to 1.9 times the bench (runs/model_corners.txt). The closest pass is sf at 0.9 V, at 0.756 of the bench. At fs and 0.3 V its output common mode is 0.593 V against 0.684 V in the bench, so the bench's FIA PMOS sits deeper in triode. These points stand in signoff/pending as odela:model_corners.

The same run found that ngspice stops every transient of the tran bench on the schematic at its 70 ns stop time with "timestep too small", and at ss it then exits with status 1. The extracted runs of signoff do not show it. It stood in signoff/pending as odela:tran_schematic_stop until each transient was made to stop half a step past 70 ns (runs/tran_stop.txt).

## 3 CI

`.ci/run` on a fresh clone of commit bbf3012 beside the shared folder, on 2 cores (taskset -c 0,1) with an empty HOME, passed in 479 s. The table below gives its steps.

| Step | Time |
|---|---|
| venv | 40 s |
| build | 4 s |
| tables (`make lut LUT_CORNERS=tt`) | 114 s |
| tests (199 passed) | 181 s |
| signoff | 136 s |

signoff ended with SIGNOFF OPEN, open only on the noise and offset rows, which have no bench yet. The lock compared clean.
