..
   ----------------------------------------------------------------------------
   lut.rst
   Format and checks of the gm/ID tables
   ----------------------------------------------------------------------------

==========================================
gm/ID tables of odela lut
==========================================

1 Description
=============

``odela lut`` sweeps one transistor of each given width and length over a
bias grid with ngspice and writes one table for each device and corner.
The hand model reads its currents, transconductances and capacitances from
these tables, and the noise sources of the noise bench are to be sized from
them. The models are those of libs.tech/combined/sky130.lib.spice under
PDK_ROOT, at the corner sections tt, ss, ff, sf and fs.

.. code-block:: text

   odela lut nfet_01v8_lvt pfet_01v8_lvt --vdd 1.2 --l 0.35,0.5,1.0

Each device and corner is one ngspice run in its own folder, with one
thread, and the runs are spread over ``--jobs`` workers (default every
core). The tables are written to a staging folder and moved into place only
when every run has succeeded, so a failure leaves no table behind. The same
grid gives the same bytes.

2 Grid
======

The table below gives the options that set the grid and their defaults.

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Option
     - Default
     - Meaning
   * - ``--vdd``
     - 1.2
     - top of the VGS and VDS sweeps, V
   * - ``--step``
     - 0.025
     - VGS and VDS step, V, which must divide VDD
   * - ``--l``
     - 0.35,0.5,1.0
     - lengths, um, each at least the device's minimum
   * - ``--w``
     - 0.42,1,2,3,5,8
     - finger widths, um, one finger each
   * - ``--vsb``
     - -0.3,-0.15,0,0.15,0.3,0.45,0.6
     - source-bulk voltages, V, positive for reverse bias
   * - ``--temp``
     - 27
     - temperature, C
   * - ``--corners``
     - tt,ss,ff,sf,fs
     - corner sections of the combined library

The widths are finger widths because the kit's models are binned on the
width of one finger. At 0.6 V, ID/W of nfet_01v8_lvt at L = 0.35 um is 16%
lower at a 2 um finger than at a 5 um finger (runs/lut_points.txt), so a
table of one width does not scale to the others. The negative VSB values
cover the floating FIA sources, which pass the rails (sbot reaches -0.24 V
at tt and i-Vcm 0.3 V, runs/integration_probe.txt).

The command above, with the default grid, took 161 s on 8 workers and 705 s
of CPU time, about 70 s for each device and corner (runs/lut_speed.txt).
Most of that time is the noise analysis, which ngspice runs once for each
grid point.

pygmid 1.2.12 cannot sweep this kit, because its sweep calls spectre only
and reads only its PSF results. A serial ngspice sweep of the same analyses
stands in for it in runs/lut_speed.txt. On a grid of one 1 um finger, both
devices and five corners, odela lut took 35.4 s on 8 workers against
112.2 s for the serial sweep, a median ratio of 3.37. With one worker
odela lut takes 1.45 times as long as the serial sweep (ratio 0.69),
because each device runs in its own process with its own noise analysis.
ID, gm, gds and the two noise densities of the two agree to 6e-12 wherever ID exceeds 1 nA.

3 Table file
============

Each table is build/lut/DEVICE/CORNER.npz, a zip of .npy members that
``numpy.load`` reads without the project. Voltages are source-referred
magnitudes for both types, so for a PMOS ``vgs`` is VSG, ``vds`` is VSD and
``vsb`` is VBS. ID is positive in conduction for both types.

The table below lists the axes and the scalar members.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Member
     - Unit
     - Content
   * - ``vgs``, ``vds``
     - V
     - grid from 0 to VDD
   * - ``vsb``
     - V
     - source-bulk voltages
   * - ``l``, ``w``
     - um
     - lengths and finger widths
   * - ``vdd``, ``temperature``
     - V, C
     - sweep top and temperature
   * - ``flicker_frequency``
     - Hz
     - frequency of ``sfl`` (1 Hz)
   * - ``device``, ``kind``, ``corner``, ``kit``, ``ngspice``
     - text
     - device name, nfet or pfet, corner, sky130A and the ngspice release
   * - ``format``
     -
     - 1

Every other member has the shape (l, w, vsb, vds, vgs), as listed in the
table below. The capacitances are positive. ``cgg`` includes the gate
overlaps, and ``cdd`` and ``css`` include the overlap and the junction at
the instance's default geometry, which is also the geometry of the
schematic netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Member
     - Unit
     - Content
   * - ``id``
     - A
     - drain current of one finger
   * - ``gm``, ``gds``, ``gmb``
     - S
     - transconductance, output and body conductance
   * - ``vth``, ``vdsat``
     - V
     - threshold and saturation voltage as ngspice gives them
   * - ``cgg``, ``cgs``, ``cgd``
     - F
     - gate capacitance, gate-source and gate-drain parts
   * - ``cdd``, ``css``
     - F
     - drain and source node capacitance
   * - ``sth``
     - A²/Hz
     - thermal drain-current density (channel term of ngspice's .noise)
   * - ``sfl``
     - A²/Hz
     - flicker drain-current density at ``flicker_frequency``
   * - ``id_w``, ``cgg_w``, ``sth_w``, ``sfl_w``
     - per um
     - the above divided by the finger width
   * - ``gm_id``, ``gds_id``
     - 1/V
     - ratios to ID, NaN where ID is not positive
   * - ``ft``
     - Hz
     - gm / (2 pi cgg)

The kit's flicker model divides zero by zero at VDS = 0 for some devices,
and ngspice prints nan there (two entries of pfet_01v8_lvt at fs in the
default run of runs/lut_speed.txt).
Such entries stay NaN at VDS = 0, and a NaN anywhere else fails the run.

4 Checks
========

The checks in tests/test_lut.py run a small grid in CI and compare it with
separate ngspice decks in tests/cases. Their figures at the default grid
are recorded in runs/lut_points.txt, and the table below summarises them.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Quantity
     - Independent figure
     - Table over independent
   * - ID and gm, both types
     - .op of the device lifted off ground (PMOS under a 1.2 V source)
     - 1.00000
   * - ft, nfet_01v8_lvt at 0.6 V
     - unity short-circuit current gain of an AC sweep
     - 0.936
   * - thermal density, same point
     - .noise across a 10 kOhm load, whose own density matches 4kT/R to 1.0002
     - 0.9997

The ft of the table leaves out the drain transcapacitance that the AC sweep
keeps, so the test allows 15%. A table with the intrinsic gate capacitance
only would read 5.27 GHz, 23% high (runs/lut_points.txt), and a factor of
2 pi fails at once.

In weak inversion (0.2 V, VDS 0.6 V) the kit's channel noise of
nfet_01v8_lvt reads 1.93 to 2.01 times 2 q ID, and that of pfet_01v8_lvt
0.44 to 0.83 times, over the five corners (runs/lut_points.txt). Shot noise
would give 1. The noise sources of the noise bench therefore take the
density from the tables, not from 2 q ID.

5 Summary for the datasheet
===========================

doc/lut_summary.csv and doc/lut_summary.png give gm/ID against ID/W at
VDS = VDD/2, VSB = 0 and a 5 um finger for each device, corner and length.
Both are generated by doc/lut_summary.py from the tables of the default
grid.
