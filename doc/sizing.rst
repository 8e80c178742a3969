..
   ----------------------------------------------------------------------------
   sizing.rst
   Sizing of the FIA comparator by odela size
   ----------------------------------------------------------------------------

==========================================
Sizing of the FIA comparator
==========================================

1 Description
=============

``odela size`` sizes the FIA comparator against the rows of the
specification. It starts from the committed sizing, minimises the hand
model's input-referred noise at its worst corner under the model's own
figures for the other rows, and NSGA-II then gives the front of noise
against energy on the hand model. With ``--trials 0`` it draws, extracts
and simulates the start so that its measured figures stand beside the
model's. With ``--trials N`` it runs an Optuna study of N trials, each a
comparator drawn, extracted and simulated at the corners where its rows
bind, and chooses the best trial that meets every target (section 6).

.. code-block:: text

   odela size fia-comparator --spec specs/comparator.toml --trials 0 --seed 7
   odela size fia-comparator --spec specs/comparator.toml --trials 60 --seed 7

With ``--trials 0`` the command writes the files below into ``--out``
(default build/fia).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - sizing.toml
     - the start, in the format of design/fia_comparator.toml, which a
       designer promotes by copying it over the committed file
   * - size_report.md
     - the model's figure of every row for the committed design and the
       start, beside their figures on the extracted layouts, and the
       variables
   * - study.csv
     - every sizing the hand model evaluated, with its figures, its
       variables and any error
   * - front.csv, front.png
     - the sizings of the noise-energy front
   * - check/committed, check/start
     - the layout check of each sizing, a small copy of the project in
       which ``signoff extract`` and ``signoff sim`` run

``--no-check`` leaves out the layout check, and the report then says so.

2 Specification file
====================

specs/comparator.toml names the committed sizing, the limits file and the
sizing variables. Its constraints name rows of the limits file, whose
limits the sizer reads from there. Each constraint carries two margins,
which may only tighten its limit. ``margin`` is meant for simulated trials
and ``model_margin`` for the hand model, whose delay and area fall well
short of the extracted layout's. Figures that no row of the specification
holds stand as design floors in their own table. The table below gives the
keys.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Meaning
   * - cell, sizing, limits
     - the cell (fia_comparator), the committed sizing and the limits file
   * - grid, length_grid
     - the step of widths and capacitor sides (0.005 um) and of gate lengths
       (0.01 um, because the kit's generator draws a length on an odd 5 nm
       step 5 nm longer)
   * - [objective]
     - the row minimised (noise) and the corners whose worst is taken
   * - [[constraint]]
     - row, corners, margin and model_margin
   * - [floor.NAME]
     - min or max, and the (corner, i-Vcm) points whose worst is taken
   * - [variable.NAME]
     - the devices or capacitors set together, the field (w, l, nf, or side
       for a square MIM capacitor) and the range
   * - [start], [front], [check]
     - evaluation count of the start, population and generations of the
       front, and the corners of the layout check
   * - [study]
     - the corners of the tran bench and of the short noise bench in each
       trial of the study

A width is the total of one instance, and is stepped so that each finger
stays on the grid. Every range must contain the committed value and lie
inside the kit's rules (0.42 um per finger, 0.35 um of length for the lvt
devices, 2 um per MIM side) and inside the gm/ID tables (1 um of length,
8 um per finger). A garbled file, an unknown key, device or field, a range
outside the kit or the tables, a constraint that names no binding row, a
negative margin and a missing limits file are each reported in one line
with exit status 2, before anything is written.

3 Hand-model start
==================

Every sizing is evaluated by the hand model (odela/model.py) on the tables
of ``make lut`` at i-Vcm 0.6 V at the corners of the objective and the
constraints, and at the (corner, i-Vcm) points of the floors. The model's
figure for each row is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Model figure
   * - noise
     - root-sum-square of the FIA, reset and latch terms
   * - delay
     - latch enable time plus tau ln(VDD / (2 A_V dVin)) at dVin 1 mV
   * - energy
     - VDD (2 Cres dVs + latch and output charge + clock charge)
   * - area
     - device and MIM areas with the ring overhead
   * - sense
     - 1 when the FIA gain is positive at every corner of the row
   * - offset_sigma
     - gm-weighted pair mismatch plus the latch pair over the gain
   * - floor gain_int
     - the FIA gain at the latch enable

The start is found by COBYLA from scipy on the unit cube of the variables,
with every point snapped to the grid before it is evaluated, and a limit on
the number of evaluations. The best sizing that meets every model target is
kept, so the committed sizing is the fallback. COBYLA draws no random
numbers, so the start does not depend on the seed.

The objective comes from one place in odela/size.py, which the start, the
front and the later study share. The planted fault
tests/faults/optimiser_reversed.patch turns it from minimising to
maximising, and the test ``tests/test_size.py -k start_no_worse`` must then
fail, which signoff checks as a ``[[fault]]``. A second ``[[fault]]``
with the same patch runs ``tests/test_study.py -k start_no_worse``, in
which the study must not choose a trial noisier than its start.

The model's figures are no better than the model. For the committed design
it gives 2.41 ns of delay at ss_1v08 against 4.75 ns on the extracted
layout and 0.68 pJ of energy at ff_1v32 against 0.76 pJ (runs/size_start.md),
so the model margins of those rows are wider than the study's, and the
model's delay may not exceed the committed design's. Its area is not the
hand model's sum of device areas, which held the committed design at
465 um2 against 593 um2, but the frame of the floorplan that the layout
generator lays out for the sizing, found without drawing it
(runs/size_attempts.md).

4 Layout check
==============

The committed sizing and the start are each rendered, drawn by the layout
generator, extracted by ``signoff extract`` and run on the tran and noise
benches by ``signoff sim`` at the corners of ``[check]``, in a folder that
holds a small copy of the project, so that nothing of the real build is
touched. The area is the bounding box of the drawn GDS, the outline that
signoff measures. A row that the start misses is reported as a figure with
"(missed)", while a run that prints no figure fails the command. The noise
figure is that of the short noise bench, whose standard error is about 15%
(irn_error_uv against irn_uv in runs/size_attempt_3.txt).

5 Front
=======

NSGA-II from pymoo, seeded, runs on the hand model with the noise objective
and the energy at its corner as the two objectives, and every other row and
floor as constraints. Its first population holds the committed design and
the start. The front is taken over every feasible sizing that the hand
model evaluated in the start and the front, as the sizings that no other
beats in both figures. The figure below shows it, from
``odela size fia-comparator --spec specs/comparator.toml --trials 0 --seed 7``
(odela/size.py draws it, and ``make doc/fia_front.png`` copies it here with
the table doc/fia_front.csv).

.. image:: fia_front.png
   :alt: hand-model noise against energy, with the front, the committed design and the start

6 Study on simulated trials
===========================

With ``--trials N`` the hand model's start and front are found first, as
above, without the layout check. An Optuna study then runs with the TPE
sampler, seeded, minimising the same objective from odela/size.py on
simulated figures. Its first two trials are the start and the committed
sizing, and the sampler proposes the rest inside the ranges of the
variables, each value on its grid. TPE draws at random until the study holds
ten trials (Optuna's default), so the first eight proposals are random.

Each trial runs in its own folder (``trials/NNNN``), which holds a small
copy of the project. Its sizing is rendered to the netlist, drawn by the
layout generator and extracted by ``signoff extract``, whose netlist is the
one sign-off characterises. ``signoff sim`` then runs the tran bench at the
tran corners of ``[study]`` (tt, sf, ss_1v08 and ff_1v32) and the short
noise bench at its noise corners (tt and ss_1v08), one run at a time. The
trial's rows are judged as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Trial figure
   * - noise
     - the objective, worst of the noise corners
   * - delay, energy, sense
     - worst of the tran corners, against the limit tightened by margin
   * - area
     - bounding box of the trial's GDS, against the limit tightened by margin
   * - offset_sigma
     - the hand model's, at the constraint's corners, against the limit
       tightened by model_margin, because a trial runs no offset bench
   * - floor gain_int
     - least of gain_int_030, _060 and _090 of the tran bench at every tran
       corner

Every target enters the sampler as an Optuna constraint, the shortfall over
the row's limit, so that a trial past a target is infeasible and a trial
exactly on it is feasible. A trial that cannot be drawn, extracted or
simulated, or whose bench prints no figure, is recorded as failed with its
reason and the log to read (``trials/NNNN/trial.log``, or ``error.txt``
with the traceback), and the study goes on. A failed trial has no objective
value, never a zero.

The trials run in a pool of ``--jobs`` workers, each with one ngspice run at
a time, and a progress line is printed on stderr as each trial ends, with
its figures and the best feasible objective so far. A worker that dies
(killed, or out of memory) breaks the pool, so the trials running in it are
recorded as failed and a new pool takes the next ones.

The study is stored in ``study.db`` (SQLite) in ``--out``, or in any
storage that Optuna takes given by ``--storage URL``. A study stopped at
any point resumes when the command is given again with the same
specification, seed and storage, and ``--trials N`` counts the trials that
the study already holds, failed ones included. The hand model's start and
front are kept in the study and are not found again. A resumed run seeds
the sampler with the seed plus the number of trials held, so that it does
not propose the first run's candidates again. Trials that a stopped run on
the same machine left running are failed and queued again with the same
sizing. A study made from another specification, limits file, committed
sizing or seed is refused, and another ``--out`` or ``--storage`` must be
given.

The study writes the files below into ``--out``, next to study.csv and
front.csv of the hand model.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - sizing.toml
     - the feasible trial of least noise, or, when no trial meets every
       target, the complete trial least past them, which its header says
   * - size_report.md
     - the chosen trial's figures beside the hand model's for the same
       sizing, every trial's figures, the speed of the run and the hand
       model's start
   * - trials.csv
     - every finished trial with its figures, its sizing and any error
   * - front.png
     - the trials over the hand model's front of noise against energy
   * - study.db, trials/NNNN
     - the study and each trial's folder

The tests of the study run the hand model as the evaluator, in seconds a
trial: the same seed gives the same sizings, a stopped study resumes to the
count asked, a failing trial is recorded and the study goes on, a trial
just past each target is infeasible, and the reversed objective makes the
study choose a trial noisier than its start. One extracted trial of the
committed sizing runs in CI, and its figures must agree within 1% with
those of ``signoff run`` on the same design (tests/fixtures/committed_signoff.csv).
It took 469 s on one core in CI (runs/study_ci.txt), so ``make test`` runs
the study's tests in a second pytest lane beside the others.

7 Results
=========

The table below gives the start of the run of runs/size_start.md beside the
committed design. The model figures are the worst of each row's corners,
and the extracted figures come from the layout check.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - Committed, model
     - Start, model
     - Committed, extracted
     - Start, extracted
   * - noise (tt, ss_1v08, ff_1v32)
     - 340.3 uV
     - 293.5 uV
     - 217.7 uV
     - 157.3 uV
   * - delay (ss_1v08)
     - 2.408 ns
     - 2.410 ns
     - 4.748 ns
     - 4.912 ns
   * - energy (ff_1v32)
     - 0.679 pJ
     - 0.696 pJ
     - 0.759 pJ
     - 0.775 pJ
   * - area
     - 597.8 um2 (frame)
     - 599.8 um2 (frame)
     - 593.4 um2
     - 599.8 um2
   * - least FIA gain (ss_1v08 and sf at 0.3 V)
     - 6.83
     - 7.83
     - not measured
     - not measured

The start widens the FIA pair (PMOS 12.44 um, NMOS 6.79 um per half), Cres
(10.57 um sides) and the latch NMOS, and slows the latch enable a little
(MCK2 at 0.61 um). It meets every row that the check measures, but its
delay of 4.91 ns leaves less than the 0.3 ns that the study's margin asks
for, and its area stands at 599.8 um2. It is not promoted. The committed
design's extracted figures agree with its sign-off run (4.75 ns, 0.759 pJ
and 593.38 um2, runs/follow_layout.md), which checks that the layout check
measures what sign-off measures.

The start depends on the versions of SciPy and NumPy, because COBYLA's path
turns on the last digits of the figures. On a fresh clone with SciPy 1.18.1
and NumPy 2.5.5 the start took 124 evaluations and a slightly different
sizing (PMOS 12.31 um, 4.889 ns and 599.76 um2 on its layout,
runs/study_8.md), so the reports name the versions they were made with.

The study of 8 trials on a fresh clone (runs/study_8.md) found no trial
that meets every target of the study. Its six sampled trials are the
sampler's random start-up trials, each larger than 600 um2 and below the
gain floor of 4.5, one of which (6.71 ns at ss_1v08) the short noise bench
could not measure and which is recorded as failed. The start misses the
study's targets of 4.7 ns and 590 um2, and the committed design, which
misses them by less, is the chosen trial. The figure below, from that
study's rerun, draws the trials over the hand model's front. For the
committed sizing the hand model puts the noise about
1.5 times above the extracted trials and the energy about 10% below (340.3 against 217.7 uV and 0.679 against 0.759 pJ, runs/study_8.md).

.. image:: ../runs/study_8_front.png
   :alt: extracted trials over the hand model's noise-energy front

Each trial measures what sign-off measures. For the chosen trial and for
the start, every figure that the trial and ``signoff run`` on the same
sizing share (delay, energy and sense at four corners, noise at two, and
the area) agrees to the printed digit (runs/study_signoff.txt), and the
extracted trial of the committed sizing in CI is held to 1% of the
committed sign-off figures. The start meets every row of the specification
in ``signoff run`` (noise at most 183.9 uV at ss, delay 4.889 ns, area
599.76 um2), against 244.95 uV of noise for the committed design.

Note that the worst noise corner of both sizings in ``signoff run`` is ss at
1.2 V (183.9 and 244.95 uV), which the study's noise corners, tt and
ss_1v08, leave out (133.3 and 217.7 uV at ss_1v08, runs/study_signoff.txt).

The table below gives the speed of the study with the share of each step,
each trial with one ngspice run at a time.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - Trials an hour
     - tran
     - noise
     - layout and extraction
   * - 2 cores, --jobs 2 (runs/study_speed.md)
     - 18.2
     - 150 s (38%)
     - 237 s (60%)
     - 4 s (1%)
   * - 8 cores, --jobs 8 (runs/study_speed.md)
     - 52.3 to 61.0
     - 150 to 188 s (38 to 40%)
     - 236 to 274 s (58 to 60%)
     - 6 s (2%)

A 60-trial study therefore takes about an hour on eight cores and about
three and a half hours on two, after the hand model's start and front
(about 12 minutes on eight cores, runs/study_8.md).
