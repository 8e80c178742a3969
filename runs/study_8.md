# Study of 8 trials on a fresh clone

Commit 9e5640e, cloned afresh beside the shared folder. The README's first set-up command (venv, make, make lut at five corners, odela size fia-comparator) ran in a bare environment (PATH and PDK_ROOT only) pinned to six cores with taskset -c 2-7, from 14:28:39 to 14:48:42, while a CI run took the other two cores. Then:

    odela size fia-comparator --spec specs/comparator.toml --trials 8 --seed 7

ran in the same environment on the same six cores with the default --jobs of 8 (every core of the machine), in 24 min 10 s (real), from 14:48:42 to 15:12:52. The hand model's start and front took about 13.5 min of it and the trials 633 s. The library versions were SciPy 1.18.1, NumPy 2.5.5, pymoo 0.6.2 and Optuna 5.1.0 (pip freeze of the clone's venv; this commit's report does not print them yet). The progress lines on stderr were:

    trial 3 (1 of 8): failed, /work/fresh19/build/fia/trials/0003/build/trial/noise/spec/values.csv: no figure for noise at tt, noise at ss_1v08, see /work/fresh19/build/fia/trials/0003/trial.log
    trial 5 (2 of 8): noise 238, delay 5.922, energy 0.7957, area 721.3, sense 1, offset_sigma 2.852, gain_int 4.034, infeasible
    trial 4 (3 of 8): noise 208, delay 4.848, energy 0.799, area 664.6, sense 1, offset_sigma 3.778, gain_int 3.359, infeasible
    trial 2 (4 of 8): noise 231.2, delay 5.502, energy 0.8266, area 693.5, sense 1, offset_sigma 3.555, gain_int 3.097, infeasible
    trial 0 (5 of 8): noise 160.4, delay 4.889, energy 0.7746, area 599.8, sense 1, offset_sigma 3.099, gain_int 4.847, infeasible
    trial 6 (6 of 8): noise 273, delay 4.704, energy 0.7849, area 643.1, sense 1, offset_sigma 4.016, gain_int 2.559, infeasible
    trial 7 (7 of 8): noise 278.2, delay 4.852, energy 0.7792, area 635.6, sense 1, offset_sigma 3.386, gain_int 3.131, infeasible
    trial 1 (8 of 8): noise 217.7, delay 4.748, energy 0.7589, area 593.4, sense 1, offset_sigma 3.75, gain_int 4.753, infeasible

No trial meets every target of the study. The six sampled trials are Optuna's random start-up trials (TPE samples at random until it holds 10 trials), and each is larger than the 600 um2 of the area row and below the 4.5 floor of the gain. The start misses the study's delay target of 4.7 ns (4.889 ns) and its area target of 590 um2 (599.8 um2), and the committed design misses both by less (4.748 ns, 593.4 um2), so the committed design is the trial least past the targets and is the one written to sizing.toml. Trial 3 (delay 6.71 ns at ss_1v08) could not be measured by the short noise bench at ss_1v08, whose bias run found no latch regeneration to 100 mV, and is recorded as failed with its log. The hand model found no latch balance for the committed sizing at sf and i-Vcm 0.9 V, so the report of this commit has no hand-model column. Commit c41c795 takes the prediction over the points that the model solves.

The trial table with each trial's sizing is runs/study_8_trials.csv. The plot that this commit drew took the hand model's front with its axes swapped (noise as energy), because the study stored the pairs as (noise, energy); commit c41c795 stores them as (energy, noise). runs/study_8_front.png is the plot of the rerun at commit 7291e2f below, whose trials are the same.

The report of the run follows unchanged. Below it is the report that `odela size` at commit c41c795 rewrote from a copy of the same study with `--trials 8` (no trial was run, so its speed section is empty), which adds the hand model's figures for the chosen sizing.


## Report of the run

Written by `odela size fia-comparator --spec specs/comparator.toml --trials 8 --seed 7`. The study odela_size in sqlite:////work/fresh19/build/fia/study.db holds 8 finished trials, 1 of them failed. Each trial is drawn, extracted by signoff extract and run on the tran bench at tt, sf, ss_1v08, ff_1v32 and on the short noise bench at tt, ss_1v08. Its area is the bounding box of its GDS. The sampler is Optuna's TPE, seeded with 7 plus the number of trials already held when a run starts, and its first two trials are the hand model's start and the committed sizing.

### 1 Chosen trial

Trial 1 (committed) misses a target of the study, and no trial met them all, and sizing.toml holds it. The table below gives each row at the worst of the corners where it was judged, with the target that the study holds it to (the limit tightened by margin, or by model_margin where the hand model stands in), beside the hand model's figure for the same sizing.

| Row | Judged at | Limit | Study target | Trial | Hand model | Source |
|---|---|---|---|---|---|---|
| noise (uV) | tt, ss_1v08 | at most 450 | objective | 217.7 | - | noise |
| delay (ns) | tt, sf, ss_1v08, ff_1v32 | at most 5 | 4.7 | 4.748 | - | tran |
| energy (pJ) | tt, sf, ss_1v08, ff_1v32 | at most 1 | 0.9 | 0.7589 | - | tran |
| area (um2) | GDS outline | at most 600 | 590 | 593.4 | - | layout |
| sense | tt, sf, ss_1v08, ff_1v32 | at least 1 | 1 | 1 | - | tran |
| offset_sigma (mV) | tt | at most 6 | 4.7 | 3.75 | - | hand model |
| floor gain_int | tt, sf, ss_1v08, ff_1v32 at 0.3, 0.6, 0.9 V | min 4.5 | 4.5 | 4.753 | - | tran |

The hand model could not evaluate the chosen sizing: hand model at sf, 0.9 V: the latch found no balanced point with its inputs at 0.411 V: The iteration is not making good progress, as measured by the 
 improvement from the last ten iterations.

### 2 Trials

The table below gives every finished trial at the worst of its corners. trials.csv holds the same figures with each trial's sizing, and a failed trial names its log.

| Trial | Origin | noise | delay | energy | area | sense | offset_sigma | gain_int | Feasible |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 160.4 | 4.889 | 0.7746 | 599.8 | 1 | 3.099 | 4.847 | no |
| 1 | committed | 217.7 | 4.748 | 0.7589 | 593.4 | 1 | 3.75 | 4.753 | no |
| 2 | tpe | 231.2 | 5.502 | 0.8266 | 693.5 | 1 | 3.555 | 3.097 | no |
| 3 | tpe | - | - | - | - | - | - | - | failed: /work/fresh19/build/fia/trials/0003/build/trial/noise/spec/values.csv: no figure for noise at tt, noise at ss_1v08 |
| 4 | tpe | 208 | 4.848 | 0.799 | 664.6 | 1 | 3.778 | 3.359 | no |
| 5 | tpe | 238 | 5.922 | 0.7957 | 721.3 | 1 | 2.852 | 4.034 | no |
| 6 | tpe | 273 | 4.704 | 0.7849 | 643.1 | 1 | 4.016 | 2.559 | no |
| 7 | tpe | 278.2 | 4.852 | 0.7792 | 635.6 | 1 | 3.386 | 3.131 | no |

### 3 Speed

This run finished 8 trials in 633 s with --jobs 8, 45.5 trials an hour. The table below gives the mean time of each step of its completed trials, each trial on one core.

| Step | Mean time (s) | Share |
|---|---|---|
| layout | 2.5 | 0% |
| extract | 4.0 | 1% |
| tran | 198.1 | 37% |
| noise | 334.3 | 62% |
| model | 1.7 | 0% |

### 4 Hand model

The start took 124 hand-model evaluations and the front 284 (study.csv, front.csv). The start's model noise is 295.1 uV against 340.3 uV for the committed design. front.png draws the trials over the hand model's front of noise against energy.


---

Report rewritten at commit c41c795 from a copy of the study:

## Rewritten report

Written by `odela size fia-comparator --spec specs/comparator.toml --trials 8 --seed 7` with SciPy 1.18.1, NumPy 2.5.5, pymoo 0.6.2, Optuna 5.1.0. The study odela_size in sqlite:////work/report8/study.db holds 8 finished trials, 1 of them failed. Each trial is drawn, extracted by signoff extract and run on the tran bench at tt, sf, ss_1v08, ff_1v32 and on the short noise bench at tt, ss_1v08. Its area is the bounding box of its GDS. The sampler is Optuna's TPE, seeded with 7 plus the number of trials already held when a run starts, and its first two trials are the hand model's start and the committed sizing.

### 1 Chosen trial

Trial 1 (committed) misses a target of the study, and no trial met them all, and sizing.toml holds it. The table below gives each row at the worst of the corners where it was judged, with the target that the study holds it to (the limit tightened by margin, or by model_margin where the hand model stands in), beside the hand model's figure for the same sizing.

| Row | Judged at | Limit | Study target | Trial | Hand model | Source |
|---|---|---|---|---|---|---|
| noise (uV) | tt, ss_1v08 | at most 450 | objective | 217.7 | 340.3 | noise |
| delay (ns) | tt, sf, ss_1v08, ff_1v32 | at most 5 | 4.7 | 4.748 | 2.408 | tran |
| energy (pJ) | tt, sf, ss_1v08, ff_1v32 | at most 1 | 0.9 | 0.7589 | 0.679 | tran |
| area (um2) | GDS outline | at most 600 | 590 | 593.4 | 597.8 | layout |
| sense | tt, sf, ss_1v08, ff_1v32 | at least 1 | 1 | 1 | 1 | tran |
| offset_sigma (mV) | tt | at most 6 | 4.7 | 3.75 | 3.75 | hand model |
| floor gain_int | tt, sf, ss_1v08, ff_1v32 at 0.3, 0.6, 0.9 V | min 4.5 | 4.5 | 4.753 | 6.827 | tran |

The hand model found no solution for this sizing at sf 0.9 V, so its figures leave those points out.

### 2 Trials

The table below gives every finished trial at the worst of its corners. trials.csv holds the same figures with each trial's sizing, and a failed trial names its log there.

| Trial | Origin | noise | delay | energy | area | sense | offset_sigma | gain_int | Feasible |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 160.4 | 4.889 | 0.7746 | 599.8 | 1 | 3.099 | 4.847 | no |
| 1 | committed | 217.7 | 4.748 | 0.7589 | 593.4 | 1 | 3.75 | 4.753 | no |
| 2 | tpe | 231.2 | 5.502 | 0.8266 | 693.5 | 1 | 3.555 | 3.097 | no |
| 3 | tpe | - | - | - | - | - | - | - | failed: /work/fresh19/build/fia/trials/0003/build/trial/noise/spec/values.csv: no figure for noise at tt, noise at ss_1v08 |
| 4 | tpe | 208 | 4.848 | 0.799 | 664.6 | 1 | 3.778 | 3.359 | no |
| 5 | tpe | 238 | 5.922 | 0.7957 | 721.3 | 1 | 2.852 | 4.034 | no |
| 6 | tpe | 273 | 4.704 | 0.7849 | 643.1 | 1 | 4.016 | 2.559 | no |
| 7 | tpe | 278.2 | 4.852 | 0.7792 | 635.6 | 1 | 3.386 | 3.131 | no |

The table below gives the variables of every finished trial.

| Trial | fia_p_w | fia_n_w | fia_p_l | fia_n_l | cres | cx | cs | reset_n_w | reset_p_w | connect_p_w | connect_n_w | head_w | head_nf | latch_in_w | latch_p_w | latch_n_w | enable_l | enable_p_w | enable_n_w |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 12.31 | 6.82 | 0.35 | 0.35 | 10.54 | 2 | 2 | 3.64 | 3.96 | 6.22 | 3.075 | 10.14 | 3 | 7.6 | 3.37 | 1.42 | 0.61 | 1.955 | 1.835 |
| 1 | 10 | 4 | 0.35 | 0.35 | 10 | 2 | 2 | 4 | 4 | 6 | 3 | 10 | 3 | 8 | 3 | 1 | 0.55 | 2 | 2 |
| 2 | 5.84 | 6.68 | 0.42 | 0.46 | 11.89 | 2.81 | 2.75 | 2.285 | 3.075 | 5.5 | 3.88 | 12.435 | 3 | 4.52 | 2.505 | 2.33 | 0.49 | 2.355 | 3.795 |
| 3 | 5.27 | 5.6 | 0.5 | 0.38 | 9.745 | 3.365 | 2.2 | 4.095 | 5.005 | 6.345 | 3.135 | 7.635 | 3 | 6.98 | 3.17 | 1.295 | 0.9 | 3.305 | 1.94 |
| 4 | 11.3 | 3.66 | 0.42 | 0.4 | 10.29 | 2.555 | 2.69 | 4.88 | 3.65 | 7.535 | 2.13 | 11.925 | 3 | 7.41 | 3.72 | 1.595 | 0.62 | 1 | 1.275 |
| 5 | 12.8 | 5.14 | 0.46 | 0.5 | 10.415 | 2.075 | 2.46 | 4.37 | 2.94 | 7.825 | 4.81 | 12.795 | 3 | 10.74 | 1.955 | 1.185 | 0.65 | 3.225 | 2.455 |
| 6 | 6.5 | 4.06 | 0.4 | 0.39 | 7.825 | 2.62 | 2.67 | 5.1 | 5.185 | 5.61 | 3.11 | 12.22 | 4 | 9.4 | 4.305 | 2.385 | 0.37 | 3.63 | 1.83 |
| 7 | 10.23 | 6.78 | 0.46 | 0.37 | 10.295 | 2.1 | 2.535 | 5.255 | 3.71 | 6 | 4.05 | 12.56 | 4 | 4.05 | 2.97 | 1.48 | 0.38 | 2.625 | 2.825 |

### 3 Speed

This run added no trial.

### 4 Hand model

The start took 124 hand-model evaluations and the front 284 (study.csv, front.csv). The start's model noise is 295.1 uV against 340.3 uV for the committed design. front.png draws the trials over the hand model's front of noise against energy.


---

## Rerun at commit 7291e2f

The README's first set-up command and the same study ran again on a fresh clone of commit 7291e2f (whose last code change is 259f537) in the same bare environment, now on all eight cores with nothing else running. The set-up, with `odela size fia-comparator` at --trials 0 and its layout check through the trial's code, took from 16:56:59 to 17:18:12; its check gave the committed design 217.7 uV, 4.748 ns, 0.7589 pJ and 593.4 um2 and the start 160.4 uV, 4.889 ns, 0.7746 pJ and 599.8 um2, as the trials below do. The study took 19 min 35 s (real), with the same library versions. Its eight trials have the same sizings and the same figures as the first run (trials.csv compared column by column), and its report follows unchanged.

### Report of the rerun

Written by `odela size fia-comparator --spec specs/comparator.toml --trials 8 --seed 7` with SciPy 1.18.1, NumPy 2.5.5, pymoo 0.6.2, Optuna 5.1.0. The study odela_size in sqlite:////work/fresh19b/build/fia/study.db holds 8 finished trials, 1 of them failed. Each trial is drawn, extracted by signoff extract and run on the tran bench at tt, sf, ss_1v08, ff_1v32 and on the short noise bench at tt, ss_1v08. Its area is the bounding box of its GDS. The sampler is Optuna's TPE, seeded with 7 plus the number of trials already held when a run starts, and its first two trials are the hand model's start and the committed sizing.

#### 1 Chosen trial

Trial 1 (committed) misses a target of the study, and no trial met them all, and sizing.toml holds it. The table below gives each row at the worst of the corners where it was judged, with the target that the study holds it to (the limit tightened by margin, or by model_margin where the hand model stands in), beside the hand model's figure for the same sizing.

| Row | Judged at | Limit | Study target | Trial | Hand model | Source |
|---|---|---|---|---|---|---|
| noise (uV) | tt, ss_1v08 | at most 450 | objective | 217.7 | 340.3 | noise |
| delay (ns) | tt, sf, ss_1v08, ff_1v32 | at most 5 | 4.7 | 4.748 | 2.408 | tran |
| energy (pJ) | tt, sf, ss_1v08, ff_1v32 | at most 1 | 0.9 | 0.7589 | 0.679 | tran |
| area (um2) | GDS outline | at most 600 | 590 | 593.4 | 597.8 | layout |
| sense | tt, sf, ss_1v08, ff_1v32 | at least 1 | 1 | 1 | 1 | tran |
| offset_sigma (mV) | tt | at most 6 | 4.7 | 3.75 | 3.75 | hand model |
| floor gain_int | tt, sf, ss_1v08, ff_1v32 at 0.3, 0.6, 0.9 V | min 4.5 | 4.5 | 4.753 | 6.827 | tran |

The hand model found no solution for this sizing at sf 0.9 V, so its figures leave those points out.

#### 2 Trials

The table below gives every finished trial at the worst of its corners. trials.csv holds the same figures with each trial's sizing, and a failed trial names its log there.

| Trial | Origin | noise | delay | energy | area | sense | offset_sigma | gain_int | Feasible |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | 160.4 | 4.889 | 0.7746 | 599.8 | 1 | 3.099 | 4.847 | no |
| 1 | committed | 217.7 | 4.748 | 0.7589 | 593.4 | 1 | 3.75 | 4.753 | no |
| 2 | tpe | 231.2 | 5.502 | 0.8266 | 693.5 | 1 | 3.555 | 3.097 | no |
| 3 | tpe | - | - | - | - | - | - | - | failed: /work/fresh19b/build/fia/trials/0003/build/trial/noise/spec/values.csv: no figure for noise at tt, noise at ss_1v08 |
| 4 | tpe | 208 | 4.848 | 0.799 | 664.6 | 1 | 3.778 | 3.359 | no |
| 5 | tpe | 238 | 5.922 | 0.7957 | 721.3 | 1 | 2.852 | 4.034 | no |
| 6 | tpe | 273 | 4.704 | 0.7849 | 643.1 | 1 | 4.016 | 2.559 | no |
| 7 | tpe | 278.2 | 4.852 | 0.7792 | 635.6 | 1 | 3.386 | 3.131 | no |

The table below gives the variables of every finished trial.

| Trial | fia_p_w | fia_n_w | fia_p_l | fia_n_l | cres | cx | cs | reset_n_w | reset_p_w | connect_p_w | connect_n_w | head_w | head_nf | latch_in_w | latch_p_w | latch_n_w | enable_l | enable_p_w | enable_n_w |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 12.31 | 6.82 | 0.35 | 0.35 | 10.54 | 2 | 2 | 3.64 | 3.96 | 6.22 | 3.075 | 10.14 | 3 | 7.6 | 3.37 | 1.42 | 0.61 | 1.955 | 1.835 |
| 1 | 10 | 4 | 0.35 | 0.35 | 10 | 2 | 2 | 4 | 4 | 6 | 3 | 10 | 3 | 8 | 3 | 1 | 0.55 | 2 | 2 |
| 2 | 5.84 | 6.68 | 0.42 | 0.46 | 11.89 | 2.81 | 2.75 | 2.285 | 3.075 | 5.5 | 3.88 | 12.435 | 3 | 4.52 | 2.505 | 2.33 | 0.49 | 2.355 | 3.795 |
| 3 | 5.27 | 5.6 | 0.5 | 0.38 | 9.745 | 3.365 | 2.2 | 4.095 | 5.005 | 6.345 | 3.135 | 7.635 | 3 | 6.98 | 3.17 | 1.295 | 0.9 | 3.305 | 1.94 |
| 4 | 11.3 | 3.66 | 0.42 | 0.4 | 10.29 | 2.555 | 2.69 | 4.88 | 3.65 | 7.535 | 2.13 | 11.925 | 3 | 7.41 | 3.72 | 1.595 | 0.62 | 1 | 1.275 |
| 5 | 12.8 | 5.14 | 0.46 | 0.5 | 10.415 | 2.075 | 2.46 | 4.37 | 2.94 | 7.825 | 4.81 | 12.795 | 3 | 10.74 | 1.955 | 1.185 | 0.65 | 3.225 | 2.455 |
| 6 | 6.5 | 4.06 | 0.4 | 0.39 | 7.825 | 2.62 | 2.67 | 5.1 | 5.185 | 5.61 | 3.11 | 12.22 | 4 | 9.4 | 4.305 | 2.385 | 0.37 | 3.63 | 1.83 |
| 7 | 10.23 | 6.78 | 0.46 | 0.37 | 10.295 | 2.1 | 2.535 | 5.255 | 3.71 | 6 | 4.05 | 12.56 | 4 | 4.05 | 2.97 | 1.48 | 0.38 | 2.625 | 2.825 |

#### 3 Speed

This run finished 8 trials in 472 s with --jobs 8, 61.0 trials an hour. The table below gives the mean time of each step of its completed trials, each trial on one core.

| Step | Mean time (s) | Share |
|---|---|---|
| layout | 2.4 | 1% |
| extract | 3.5 | 1% |
| tran | 149.8 | 38% |
| noise | 235.8 | 60% |
| model | 1.8 | 0% |

#### 4 Hand model

The start took 124 hand-model evaluations and the front 284 (study.csv, front.csv). The start's model noise is 295.1 uV against 340.3 uV for the committed design. front.png draws the trials over the hand model's front of noise against energy.
