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
figures for the other rows, and draws, extracts and simulates the start so
that its measured figures stand beside the model's. NSGA-II then gives the
front of noise against energy on the hand model.

.. code-block:: text

   odela size fia-comparator --spec specs/comparator.toml --trials 0 --seed 7

The command writes the files below into ``--out`` (default build/fia).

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

Only ``--trials 0`` is accepted so far, because the study on simulated
trials is not built (signoff/pending, odela:size). ``--no-check`` leaves
out the layout check, and the report then says so.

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
fail, which signoff checks as a ``[[fault]]``.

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

6 Results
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
