# ODELA

## 1 Description

ODELA sizes, lays out and characterises a low-noise dynamic comparator in SKY130 low-threshold devices at a 1.2 V supply. The comparator is a floating inverter amplifier (FIA) preamp, fed from a switched reservoir capacitor, driving a clocked latch. While the clock is low, transmission gates reset the FIA outputs to the inputs, so the floating domain starts at the input common mode, and the integration capacitors step the outputs down when the latch is enabled, which gives the PMOS latch inputs their gate drive at a high input common mode. The sizing is committed as design/fia_comparator.toml, and the schematic netlist and the Magic layout are both generated from it into build/fia. `odela lut` sweeps the kit's transistors into gm/ID, ft and noise tables (doc/lut.rst). A hand model of gain, noise, offset, energy, delay and area reads those tables, gives the sizer its starting point and is checked against simulation. `odela measure` characterises the extracted netlist over corners and mismatch with the offset and noise benches.

## 2 Set-up

The first command builds every netlist and layout from the committed sizing, sweeps the tables of the hand model at all five corners and sizes the comparator on the hand model with specs/comparator.toml (doc/sizing.rst). The second sweeps the tt tables that the tests read, and passes the tests.

```
python3 -m venv .venv && . .venv/bin/activate && pip install -e . && make && make lut && odela size fia-comparator
pip install -e '.[test]' && make lut LUT_CORNERS=tt && make test
```

## 3 Required tools

The tools below must be installed on the machine. PDK_ROOT must point at the folder that holds sky130A.

| Tool | Version | Use |
|---|---|---|
| ngspice | 45 | simulation, batch mode |
| Magic | 8.3 | layout, DRC, extraction |
| netgen | 1.5 | LVS |
| KLayout | 0.30 | DRC; its Python module (PyPI package klayout) runs the guard-ring check |
| sky130A PDK | under PDK_ROOT | models, magicrc, device generators |
| signoff | as installed (`signoff help`) | sign-off of the built design |

Every Python package named in the requirements (numpy, scipy, optuna, pymoo, spicelib, jinja2, matplotlib, pytest) is served by PyPI under its own name, so none was replaced. The guard-ring check also imports klayout, which PyPI serves as well.

## 4 Commands

The commands that exist so far are listed below. Every command takes `--jobs` (default: every core) and `--seed`. A bad input is reported in one line on stderr and exits with status 2.

| Command | Writes |
|---|---|
| `odela netlist [--sizing FILE] [--out DIR]` | DIR/fia_comparator.spice (default build/fia) |
| `odela layout BUILD_DIR [--sizing FILE] [--force]` | BUILD_DIR/fia_comparator.gds, .mag, .lef |
| `odela lut DEVICE... [--vdd 1.2] [--l 0.35,0.5,1.0] [--w ...] [--vsb ...] [--step 0.025] [--corners tt,ss,ff,sf,fs] [--out build/lut]` | OUT/DEVICE/CORNER.npz, one table for each device and corner |
| `odela model [--sizing FILE] [--corner tt] [--vdd 1.2] [--vcm 0.6] [--lut build/lut]` | the hand model's figures, on stdout |
| `odela size fia-comparator [--spec specs/comparator.toml] [--trials 0] [--out build/fia] [--lut build/lut] [--no-check]` | OUT/sizing.toml, size_report.md, study.csv, front.csv, front.png, and the layout check under OUT/check |
| `odela size fia-comparator --trials N [--storage URL] ...` | also OUT/study.db, trials.csv and each trial under OUT/trials; sizing.toml and size_report.md then give the chosen trial |
| `odela measure BUILD_DIR [--benches offset,noise] [--corners tt] [--vdd V,...] [--mc 30] [--netlist extracted] [--param NAME=VALUE] [--out DIR]` | OUT/offset.csv, offset.md and offset.png, and OUT/noise.csv, noise.md and noise.png (default BUILD_DIR/measure) |

`odela size` takes its rows and corners from the limits file that the specification names, finds the hand model's start and the noise-energy front of the hand model, and with `--trials 0` lays the start out and simulates it beside the committed design. With `--trials N` it runs a seeded Optuna study of N trials, each drawn, extracted by `signoff extract` and simulated on the tran and noise benches, stored so that a stopped study resumes (doc/sizing.rst, section 6).

`make lut` runs `odela lut` for nfet_01v8_lvt, pfet_01v8_lvt and nfet_01v8 (the device of MRN) at lengths 0.35, 0.5 and 1.0 um, which `odela model` needs. The table format and its checks are given in doc/lut.rst. `odela layout` refuses a sizing other than design/fia_comparator.toml unless `--force` is given. The committed netlist design/fia_comparator.spice must equal the built one and is regenerated with `make design/fia_comparator.spice`.

`odela measure` takes its corners from signoff/comparator.limits.toml. `--corners` names them, and `--vdd` adds every corner at the given supplies, so `--corners tt,ss,ff,sf,fs --vdd 1.08,1.32` gives all seven. It characterises build/extracted/fia_comparator.spice, which `signoff extract signoff/comparator.toml` writes and which must be newer than the layout in BUILD_DIR. `--netlist schematic` or a path chooses another netlist, and every table names the netlist it used.

## 5 Offset bench

benches/offset.sp finds the noiseless trip point of one mismatch sample at i-Vcm 0.30, 0.45, 0.60, 0.75 and 0.90 V in one ngspice run, so that the sample keeps its mismatch across the searches. Each decision is a transient of two 50 MHz clock periods, of which the first only brings the reservoir and the floating domain to their state in continuous operation (runs/offset_timing.txt). The decision is the sign of lp − ln 8 ns after the second rising edge, and a positive sign means that OUTP wins.

At 0.6 V the bracket starts at ±6.4 mV about zero, and at each other i-Vcm at ±1.6 mV about the trip point of its neighbour towards 0.6 V. A side that does not decide as expected is moved out by doubling its distance from the centre, up to ±100 mV, and the bracket is then bisected until it is 0.1 mV wide. A sample whose trip point lies beyond ±100 mV, or that decides inverted, prints no figure, and ngspice exits with 1. The bench prints the figures below.

| Figure | Meaning |
|---|---|
| vos_mv | trip point at i-Vcm 0.6 V in mV, the dVin = INP − INN at which the decision changes |
| vos_030_mv, vos_045_mv, vos_075_mv, vos_090_mv | trip point at the other i-Vcm |
| shift_A_B_mv | vos at i-Vcm B less vos at A, for the ten pairs of the specification |
| decisions | transients run by the search |

signoff runs it as `[[bench]] offset` on the extracted netlist with the 30 mismatch samples of the specification at tt, which the rows offset_sigma and offset_shift_* hold.

`odela measure --benches offset` runs the same deck with a model header of its own for each corner and sample, then the thesis ramp in a second run of the same sample. The ramp steps dVin in 0.2 mV from 0.6 mV below the trip point of the search to 0.6 mV above it and back, one decision a clock period after one warm-up period. The switching point of each direction lies midway between the last decision before the switch and the first after it, and the figure is the mean of the two. A ramp that does not switch exactly once in each direction fails its sample. With `--seed S`, sample k has the seed S + k − 1, which gives the same devices as signoff's sample of that seed (runs/offset.md). `--mc 0` runs nominal devices, and `--param cloadn=1a` and the like change a parameter of the bench.

## 6 Noise sources

ngspice devices are silent in a transient, so the noise benches add one white source for each noise path, sized for the corner by odela/measure/noise.py (runs/noise.md). The table below lists them.

| Source | Placed | Stands for |
|---|---|---|
| INP, INN | added to the bench's input source at that pin | the FIA inverter the pin drives, referred to its gates |
| MXP, MYP | XP to INP, drain to source of each device | the NMOS and PMOS halves of the gate that resets XP to INP |
| MXN, MYN | XN to INN, drain to source of each device | the NMOS and PMOS halves of the gate that resets XN to INN |
| MH, MI1, MI2, MLPP, MLPN, MLNP, MLNN | drain to source of the device | the latch devices that conduct during a decision |

Each corner first runs one noiseless decision at i-Vcm 0.6 V and dVin 1 mV on the netlist under test. The FIA cases take stop, sbot, XP and XN halfway between the CLK edge and the latch enable edge, and the latch cases the balanced operating point of the latch with its head on and its inputs at the integration common mode of the enable edge. Every device is copied from the schematic netlist and held at those levels, and its thermal density comes from .noise. Each reset half is held closed with its node and its input at i-Vcm, and is checked with the other half of its gate as a noiseless load. With the ideal input sources of the benches, a reset source placed to the input acts as one placed to VSS. A channel source is a behavioural current scaled by the square root of its device's gm shape over the static value, so it is silent while its device is off.

Each source has a trnoise form, for the full bench, and a trrandom form of the same density, for signoff, because trrandom repeats under the seed (it also restarts at `reset`, runs/noise_repeat.txt). The trnoise step is the largest odd multiple of 5 ps at or below a fifth of the corner's latch time constant (55 ps at tt, runs/noise_sources.md), and the trrandom step is 1.41 times that, so that both forms fall alike with frequency (runs/noise_step.txt). A bench using them delays its clock by half the trnoise step, so that no noise sample falls on a clock edge.

tests/test_noise_sources.py runs every static case at tt on the schematic in .noise and in a transient with its sized source, and requires the two variances to agree within 15%, every case to fail at half power, and the two forms to agree within four combined standard errors. The PMOS reset halves give only 0.623 of 4kT gds at tt, because the kit's noise model puts their drain noise below 4kT gds even at zero VDS, so their hand check stands as a listed miss of the test while the sources follow .noise. runs/noise_sources.md gives the sizes and the same checks at the seven corners, where every case is within 15% (0.896 to 1.115).

## 7 Noise bench

The noise figure is the sigma of a Gaussian CDF fitted to the probability of a 1 at steps of dVin about the trip point, at i-Vcm 0.6 V and with nominal devices. odela/measure/decisions.py takes the decisions and odela/measure/probit.py fits them by maximum likelihood with scipy, with the standard errors of the inverse Fisher information. A fit fails when every decision is alike, when the decisions switch cleanly between two steps (sigma below the step), when P(1) falls as dVin rises, or when a decision record is garbled or missing.

Each decision is a transient of two clock periods of the offset bench, with the clock delayed by half the trnoise step. The first period only warms the circuit up, and the sources start 5 ns before the second rising edge, three time constants of the reset gates on XP and XN at ss_1v08 (runs/reset_tau.txt). The decision is the sign of lp − ln eight latch time constants after the latch enable edge, and never later than 8 ns after the edge. In runs/noise_read_tt.txt, runs/noise_read_ss_1v08.txt and runs/noise_read_ff_1v32.txt no sign read after seven time constants differed from the sign at 8 ns in 180 decisions, and one read after five did. The largest step is 200 ps outside the noise, where the first period leaves the same state as at 50 ps, and the sample step of the sources bounds every step inside it.

signoff runs the short form as `[[bench]] noise`, the command benches/noise.py, once for each corner on the extracted netlist. It sizes the trrandom sources for the corner (section 6), finds the noiseless trip point by bisection inside ±10 mV to 10 uV, and takes 24 decisions at the trip point plus −1.5, −0.75, −0.25, 0.25, 0.75 and 1.5 times 300 uV. The sigma fitted to those places 72 more at ±1.0, ±1.6 and ±2.2 times it, about where a decision carries most information on sigma, and the figure is the fit of all 96. No `reset` is given between the transients, because reset starts the trrandom sequence again. The bench prints the figures below.

| Figure | Meaning |
|---|---|
| irn_uv | sigma of the fitted CDF in uV, the figure of the noise and noise_stretch rows |
| irn_error_uv | its standard error |
| mu_uv | centre of the fitted CDF |
| trip_uv | noiseless trip point |
| coarse_uv | sigma of the first 24 decisions, which places the other 72 |
| decisions | decisions fitted |
| unresolved | decisions whose lp − ln was under half the supply when read; the sign still counts |

The full form is `odela measure --benches noise`, with trnoise sources, 200 decisions at every 0.2 mV step from −7 to +7 mV about the noiseless trip point, each step one transient of 201 consecutive clock periods of which the first is not counted. It writes OUT/noise.md, noise.csv and noise.png, the last a plot of P(1) with the fitted CDF.

## 8 Guard-ring check

signoff does not judge guard rings, so the project checks them itself. `make check-guard` runs `python -m odela.layout.guard_check` on build/fia/fia_comparator.gds with the rules in design/fia_comparator.guard.toml, and CI runs it after the build. Each rule names a group, and the group is found on the layout itself as every transistor of the given polarity whose gate reaches one of the given nets through the port labels. A ring passes when all of the following hold:

- a closed ring of the given tap type (p+ outside the n-well, n+ inside it) has an inner edge that encloses every diffusion of the group, with no gap in the tap;
- li1 on that ring is closed around the group as well;
- the tap contacts under li1 are no more than `contact_pitch_um` (0.5 um) apart along every side, centre to centre, and the corners count as the ends of each side;
- no transistor inside the ring has its gate on a net other than the group's or the ring's own (the dummies tie their gates to the ring's net);
- the ring is on the given net.

The check prints one line for each ring and a summary line. It exits with 1 when a ring fails and with 2 when it cannot run (a missing or unreadable GDS or rules file, or an unknown kit). The planted fault tests/faults/guard_ring_deleted.patch leaves out the ring of the FIA PMOS pair, and signoff requires the check to fail on it. runs/guard_check.md records the check on the built comparator and on that fault.

## 9 Sign-off

A design is signed off only when the last line of `signoff run signoff/comparator.toml` (or `make signoff`) is `SIGNOFF PASS`. The file signoff/pending lists every row that is still open, with its reason.

## 10 Results

The runs under runs/ hold the recorded figures. The table below gives the rows of the specification on the extracted layout of the reset to the inputs, from the sign-off run recorded in runs/follow_layout.md (tran and area), runs/noise_bench.txt (noise) and the seven-corner run of runs/offset_corners.md (offset), beside the repaired design before it (runs/repair.md, and runs/noise_bench.txt and runs/offset_corners.md as they stood at commit 9219991). The delay, energy and offset figures were taken with CLK from an ideal source with 50 ps edges, ideal input sources and 10 fF on each output (benches/tran.sp, benches/offset.sp), and hold under those conditions. A heavier output load or a slower CLK edge lengthens the delay, which has 0.25 ns of margin at ss_1v08. Rows that are missed or have no bench yet are listed in signoff/pending.

| Row | Limit | Repaired design | Now | Corner now | State |
|---|---|---|---|---|---|
| sense | 1 | 1 | 1 | every corner | met |
| delay | 5 ns | 4.76 ns at 0.6 V only | 4.75 ns, worst of 0.3, 0.6 and 0.9 V | ss_1v08, 0.3 V | met |
| energy | 1 pJ | 0.730 pJ | 0.759 pJ | ff_1v32 | met |
| area | 600 um² | 591.05 um² | 593.38 um² | | met |
| noise | 450 uV | 213.9 ± 32.9 uV | 245.0 ± 37.3 uV | ss | met |
| offset_sigma at 0.6 V | 6 mV | 3.89 mV | 4.11 mV | ss_1v08 | met |
| offset_sigma at 0.3 to 0.9 V | 6 mV | 12.95 mV (0.9 V) | 6.09 mV (0.3 V) | sf before, ss_1v08 now | met at tt in signoff, missed at ss_1v08 |
| offset_shift (ten rows) | ±1.5 mV | −2.95 mV (0.6 to 0.9 V) | −0.50 mV (0.3 to 0.9 V) | sf before, ss_1v08 now | met |
| noise_stretch (stretch) | 300 uV | 213.9 ± 32.9 uV | 245.0 ± 37.3 uV | ss | met |
| kickback (stretch) | 2 mV | 105 mV | 176 mV | sf | missed |

The FIA gain at the latch enable edge is 8.55 at tt and i-Vcm 0.6 V and at least 4.75 over the 21 points of seven corners and three i-Vcm (ss_1v08, 0.3 V), where the repaired design fell to 0.573 at sf and 0.9 V (runs/follow_layout.md). The layout of the studied sizing first took 6.31 ns at ss_1v08 and 0.9 V, so CXP and CXN were moved to latb beside CSP and CSN, which doubles the kick at the latch enable for the same integration capacitance (runs/follow_layout.md, section 3). A fresh reviewer hunted the faults of that change on a trial layout before the layout was committed (doc/design_review.rst, section 5). It also widens the trip-point move with a resistance in one input and the spread of the offset across i-Vcm, which stand in signoff/pending with the figures.

At the 48 crossings of process, supply, MIM corner and temperature from -40 to 85 C on the extracted layout (runs/crossings_extracted.txt), the delay exceeds 5 ns at the four slow and cold crossings at 1.08 V (up to 6.91 ns), where a decision after an opposite history also goes wrong, and the energy exceeds 1 pJ at fs, 1.32 V and 85 C (1.094 pJ). These stand in signoff/pending as odela:crossings_temperature and odela:reset_history_cold.

The short noise bench gives 202.9 ± 31.4 uV at tt (runs/noise_bench.txt). The full form and the other seeds of runs/noise_bench.md were not rerun on this design. The hand model gives 280.2 uV at tt, 1.10 of the 254.6 ± 17.3 uV that the short bench gives on the schematic with nominal devices, with its FIA, reset and latch terms at 1.09, 1.56 and 0.89 of the bench run with only their own sources on (runs/noise_model.md). Its latch noise and time constant come from the latch devices at their balanced point, and its time constant is 0.62 of the growth measured in the bench. The noise sources start 5 ns before the measured edge, three time constants of the reset gates at ss_1v08 (runs/reset_tau.txt). The two planted noise faults survive: with the FIA pair at half width the row reaches 353.6 uV and with Cres at a quarter 265.0 uV, both under 450 uV (runs/noise_faults.md), and they stand in signoff/pending.

The hand model follows the clock buffers, the reservoir, the FIA and the latch tail in time on the gm/ID tables. The table below sets its gain beside the tran bench on the schematic at tt, at the bench's latch enable (runs/model_gain.txt). The agreement required is 25%.

| i-Vcm | Bench | Model | Model / bench |
|---|---|---|---|
| 0.3 V | 8.334 | 7.909 | 0.949 |
| 0.6 V | 9.311 | 8.918 | 0.958 |
| 0.9 V | 9.742 | 9.505 | 0.976 |

At all 21 points the model lies within 0.83 to 1.07 of the bench (runs/model_corners.txt).

CI (`.ci/run`) passed in 53 min 24 s on 2 cores, of which the sign-off takes 2505 s and the tests 579 s, with the tran bench at three i-Vcm and the noise sources started 5 ns ahead (runs/follow_ci.txt). It took 29 min 47 s with the noise bench and its two faults (runs/noise_bench.md), 16 min 16 s with the static noise cases among the tests (runs/noise.md), 15 min 6 s with the offset bench (runs/offset.md), 7 min 59 s with the tables (runs/lut.md), 3 min 16 s at the repair (runs/repair.md) and 24 min 37 s before it (runs/guard_check.md).
