# Speed of the study

Both runs resumed a copy of the 8-trial study of runs/study_8.md (its out folder with study.db) at commit c41c795, from the fresh clone, in a bare environment (PATH and PDK_ROOT). Each trial runs one ngspice run at a time, so --jobs trials run at once. A resumed run keeps the hand model's start and front, so only trials ran.

1. Two cores: `taskset -c 6,7 odela size fia-comparator --spec specs/comparator.toml --trials 12 --seed 7 --jobs 2 --out COPY`, 13 min 36 s real, while a `signoff run` on four other cores and lighter work shared the machine.
2. Eight cores: `odela size fia-comparator --spec specs/comparator.toml --trials 16 --seed 7 --jobs 8 --out COPY`, 9 min 33 s real, with nothing else running.

The table below gives the speed sections of the two reports, the trial rate over the run's wall time and the mean time of each step of a trial.

| Run | Trials | Wall time | Trials an hour | layout | extract | tran (4 corners) | noise (2 corners) | hand model |
|---|---|---|---|---|---|---|---|---|
| 2 cores, --jobs 2 | 4 | 793 s | 18.2 | 1.6 s (0%) | 2.5 s (1%) | 150.0 s (38%) | 237.0 s (60%) | 1.5 s (0%) |
| 8 cores, --jobs 8 | 8 | 550 s | 52.3 | 2.4 s (1%) | 3.4 s (1%) | 188.0 s (40%) | 273.8 s (58%) | 2.1 s (0%) |
| 8 cores, --jobs 8, new study (runs/study_8.md, rerun) | 8 | 472 s | 61.0 | 2.4 s (1%) | 3.5 s (1%) | 149.8 s (38%) | 235.8 s (60%) | 1.8 s (0%) |

The third row is the trial part of the rerun of the 8-trial study at commit 7291e2f on a fresh clone, on eight idle cores, whose trials are the start, the committed sizing and six random ones. The short noise bench at tt and ss_1v08 takes about 60% of a trial and the tran bench at four corners about 40%. In the resumed eight-core run each step took about 20% longer than with two trials at once, while in the rerun on idle cores it took as long, and each eight-core run is a single round whose length is that of its slowest trial. The trials of the two runs that share a number (8, 9, 10 and 11, both runs seeded with 7 plus the 8 trials held) have the same sizings and the same figures to the printed digit.

## Two cores, report section


This run finished 4 trials in 793 s with --jobs 2, 18.2 trials an hour. The table below gives the mean time of each step of its completed trials, each trial on one core.

| Step | Mean time (s) | Share |
|---|---|---|
| layout | 1.6 | 0% |
| extract | 2.5 | 1% |
| tran | 150.0 | 38% |
| noise | 237.0 | 60% |
| model | 1.5 | 0% |

Progress lines:

    trial 8 (9 of 12): noise 231.4, delay 4.573, energy 0.7477, area 693.9, sense 1, offset_sigma 3.756, gain_int 3.156, infeasible
    trial 9 (10 of 12): noise 300.2, delay 6.146, energy 0.7855, area 606.8, sense 1, offset_sigma 3.157, gain_int 3.792, infeasible
    trial 10 (11 of 12): noise 264.1, delay 6.534, energy 0.7235, area 583.5, sense 1, offset_sigma 3.792, gain_int 3.913, infeasible
    trial 11 (12 of 12): noise 317.1, delay 7.234, energy 0.799, area 631.6, sense 1, offset_sigma 3.872, gain_int 3.11, infeasible

## Eight cores, report section


This run finished 8 trials in 550 s with --jobs 8, 52.3 trials an hour. The table below gives the mean time of each step of its completed trials, each trial on one core.

| Step | Mean time (s) | Share |
|---|---|---|
| layout | 2.4 | 1% |
| extract | 3.4 | 1% |
| tran | 188.0 | 40% |
| noise | 273.8 | 58% |
| model | 2.1 | 0% |

Progress lines:

    trial 14 (9 of 16): noise 301, delay 5.893, energy 0.7156, area 631.8, sense 1, offset_sigma 3.295, gain_int 3.192, infeasible
    trial 11 (10 of 16): noise 317.1, delay 7.234, energy 0.799, area 631.6, sense 1, offset_sigma 3.872, gain_int 3.11, infeasible
    trial 8 (11 of 16): noise 231.4, delay 4.573, energy 0.7477, area 693.9, sense 1, offset_sigma 3.756, gain_int 3.156, infeasible
    trial 12 (12 of 16): noise 274, delay 6.302, energy 0.7038, area 582.2, sense 1, offset_sigma 3.491, gain_int 3.336, infeasible
    trial 10 (13 of 16): noise 264.1, delay 6.534, energy 0.7235, area 583.5, sense 1, offset_sigma 3.792, gain_int 3.913, infeasible
    trial 9 (14 of 16): noise 300.2, delay 6.146, energy 0.7855, area 606.8, sense 1, offset_sigma 3.157, gain_int 3.792, infeasible
    trial 13 (15 of 16): noise 230.7, delay 5.699, energy 0.8146, area 703.7, sense 1, offset_sigma 3.343, gain_int 3.734, infeasible
    trial 15 (16 of 16): noise 281.4, delay 6.37, energy 0.7674, area 649.4, sense 1, offset_sigma 3.326, gain_int 4.273, infeasible
