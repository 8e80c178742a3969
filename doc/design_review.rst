..
   ----------------------------------------------------------------------------
   design_review.rst
   Review findings of the comparator and their cover
   ----------------------------------------------------------------------------

==========================================
FIA comparator design review
==========================================

1 Scope
=======

The plan of the comparator was reviewed before design, and the findings
below were then worked through the first cut of fia_comparator. Rows R1 to
R10 come from that review. Rows S1 to S3 are cases from a second reading of
the plan, rows D1 to D7 were found while the first cut was simulated and
extracted, and row D8 while the offset bench was built. Rows F1 and F2 come
from the review of the first cut and its repair. Row F3 comes from the gm/ID
tables and the hand model built on them. Rows C1 to C3 come from the work
on the FIA's common mode, section 3 compares its variants on the schematic,
and section 4 gives the review of the chosen variant before its layout.
Section 5 gives its layout, the move of CXP and CXN to latb that the layout
needed, and the review of that change.
Every figure names the run that gave it.

2 Findings
==========

The table below gives each finding with its severity, the fix (or the reason
for none), what covers it and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
     - State
   * - R1
     - high
     - XP and XN reset to VSS put the FIA NMOS in triode at every i-Vcm above
       its threshold, so the gain fell to about 1 at 0.6 V and 0.04 at 0.9 V.
     - XP and XN are reset to VSS, and a capacitor from each (CSP, CSN) to a
       clock-driven plate (ckb) lifts both to VDD·Cs/(Cs+Cx+Cpar) when CLK
       rises. The level is set by a capacitor ratio. The plan's switched
       share capacitors settled too slowly (D1).
     - tran bench gain_int_030, gain_int_060, gain_int_090 at every corner
     - fixed; the gain is still below 5 (D3)
   * - R2
     - medium
     - The floating domain passes the rails at the ends of the input range,
       and an off lvt charge switch with rbot below VSS conducts.
     - MRN is nfet_01v8 (standard threshold). MRP is pfet_01v8_lvt with
       L = 1 um, because a standard-threshold PMOS could not recharge Cres
       at 1.2 V (D2). The tran bench prints the extremes of rtop, rbot, stop
       and sbot at i-Vcm 0.3, 0.6 and 0.9 V. The junction current at the
       fast and hot crossing is not measured yet.
     - tran bench rtop_min_*, rbot_min_*, stop_max_*, sbot_min_* at every
       corner
     - partly open (odela:measure)
   * - R3
     - medium
     - With OUTP on the branch of MI1 the block decides inverted, and no row
       sees it.
     - OUTP is taken from the latch branch of MI2 (gate XN). The sense row
       holds it at every corner.
     - spec row sense; tests/test_tran_bench.py (swapped stand-in gives 0)
     - fixed
   * - R4
     - high
     - 2 um² FIA devices give 6.1 mV of offset from the FIA alone.
     - Each FIA device is 7 um² (PMOS, 2 x 10 um x 0.35 um) and 2.8 um²
       (NMOS, 2 x 4 um x 0.35 um), which the hand model puts at 3.6 mV
       from the FIA and 4.1 mV with the latch share divided by the gain
       (runs/hand_model_tt.txt).
     - tests/test_model.py (4.2 mV at 5 and 2.5 um²); spec row offset_sigma
       (3.54 mV on 30 samples at tt in signoff, runs/offset.md, and 3.44
       to 3.89 mV at the seven corners, runs/offset_corners.md)
     - met at every corner
   * - R5
     - high
     - A noise bench with sources at the FIA only misses the latch, which
       sets the noise.
     - A drain-source source on every conducting latch device (MH, MI1, MI2
       and the cross-coupled pairs), each sized from its own static case at
       the balanced latch, beside the FIA gate sources and the reset switch
       sources (runs/noise.md).
     - tests/test_noise_sources.py (every case within 15% of .noise at tt,
       every case failing at half power); runs/noise_sources.md (the seven
       corners); spec row noise (130.8 to 213.9 uV at the seven corners,
       runs/noise_bench.txt)
     - met at every corner
   * - R6
     - high
     - trnoise does not repeat, so a noise figure near the limit flips
       between landings.
     - Each source has a trnoise and a trrandom form of the same density.
       trrandom takes 1.41 times the trnoise step, so that both fall alike
       with frequency. trrandom repeats under the seed and restarts at
       reset (runs/noise_repeat.txt).
     - tests/test_noise_sources.py (the forms agree within four combined
       standard errors in every case at tt); runs/noise_sources.md (within
       2.3 at the seven corners); the short bench gives the same figures in
       signoff and in runs/noise_bench.txt, and its trrandom figure at tt
       lies 2.1 combined errors from the trnoise full form (runs/noise_bench.md)
     - met
   * - R7
     - high
     - A breakpoint at every trnoise step multiplies the time points by 40.
     - The step is the largest odd multiple of 5 ps at or below a fifth of
       the corner's latch time constant (55 ps at tt, 35 ps at ff_1v32,
       runs/noise_sources.md), where a one-pole node keeps 91% of the noise
       (runs/noise_step.txt). One
       noisy decision on the extracted netlist at tt takes 2.85 s with
       trnoise and 1.55 s with trrandom from 3 ns before the decision edge,
       against 0.95 s without noise (runs/noise_timing.txt).
     - runs/noise_timing.txt; runs/noise_bench.txt (with the reset to the
       inputs and the sources started 5 ns ahead, the short bench takes
       at most 180 s a corner on one core); the CI time on 2 cores, 53 min
       24 s with the two noise faults, is in runs/follow_ci.txt
     - met
   * - R8
     - medium
     - The half-width fault moves the noise by only about 12%, so it survives
       a design with margin.
     - The prediction goes into the fault entry. A surviving fault stays as a
       listed miss.
     - fault half_width (at most 297.6 uV at the seven corners against the
       450 uV limit, runs/noise_faults.md)
     - survives, listed in signoff/pending
   * - R9
     - medium
     - A fixed ±15 mV ramp clips samples near the offset limit.
     - The offset bench starts a bracket at ±6.4 mV at i-Vcm 0.6 V and at
       ±1.6 mV about the neighbouring trip point elsewhere, doubles a side
       that does not decide as expected up to ±100 mV, and bisects it to
       0.1 mV. A sample with no bracket prints no figure and fails. odela
       measure then runs the thesis ramp in 0.2 mV steps centred on the
       trip point.
     - tests/test_offset_bench.py (a 20 mV offset planted by a series source
       in the schematic is found within 0.2 mV, 150 mV fails, trip points
       at ±99.95 mV are found and at ±100.05 mV fail, an inverted
       comparator fails); tests/test_measure.py (search and ramp within
       0.2 mV on one sample)
     - fixed
   * - R10
     - medium
     - The sizing could reach schematic and layout by different routes, and a
       stale extraction could be reported as current.
     - One make target builds schematic and layout from
       design/fia_comparator.toml. [[rebuilt]] compares the committed
       netlist. odela layout refuses another sizing without --force.
     - signoff rebuilt; tests/test_cli.py
     - fixed for the build; the stale-netlist refusal waits for odela signoff
   * - S1
     - high
     - Both latch outputs can pass VDD/2 together before the latch decides,
       and a delay taken at the winner's crossing then reads early.
     - The delay is taken at the last rise of (winner − loser) through VDD/2
       in the measured period. A run in which it never rises has no delay
       figure and fails.
     - tests/test_tran_bench.py (stand-in with a 2 ns delay, and one that
       never decides)
     - fixed
   * - S2
     - medium
     - The latch nodes drove the pins, so a load on one output only shifted
       the offset.
     - Both latch nodes drive identical two-inverter buffers, which are
       counted in area, energy and delay. With 10 fF on one output only, the
       trip point at tt moved by less than 1 uV on the schematic
       (runs/one_load_offset.txt). On the extracted netlist the offset
       bench gives the same trip points with one load as with two at all
       five i-Vcm, so the move is below its 0.1 mV resolution
       (runs/offset.md).
     - runs/one_load_offset.txt; runs/offset.md
     - fixed
   * - S3
     - medium
     - Mismatch rows run only at tt, although offset must hold at every
       corner, and the gain that divides the latch offset is lowest at ss
       and 1.08 V.
     - Rule for odela signoff: the offset samples run at every corner of the
       specification on the extracted netlist, and a miss exits non-zero.
       odela measure ran them once on the repaired design, where the shift
       rows to i-Vcm 0.9 V missed at sf (-2.73 to -2.95 mV) with an FIA gain
       of 0.573 at 0.9 V (D3), and again on the reset to the inputs
       (runs/offset_corners.md), where every shift is within 0.500 mV and
       the sigma at i-Vcm 0.3 V misses at ss_1v08 with 6.087 mV (W4).
     - odela:offset_all_corners; runs/offset_corners.md
     - measured; odela signoff not built
   * - D1
     - medium
     - The plan's share switches (0.42 um transmission gates) settled XP
       and XN near VDD/2 too slowly, while the FIA already integrated with
       its NMOS in triode (exploration runs at tt, not kept).
     - Capacitive kick from the buffered clock ckb through CSP and CSN,
       which is driven by a 4 um clock inverter and needs no switch.
     - tran bench gain_int_*
     - fixed
   * - D2
     - medium
     - A 1 um pfet_01v8 charge switch left rtop well short of VDD at the
       end of reset, because its threshold is close to 1.2 V, so later
       decisions had less gain than the first (exploration runs at tt, not
       kept).
     - MRP is pfet_01v8_lvt, 2 um x 1 um. The bench measures the third
       period only.
     - tran bench gain_int_060
     - fixed
   * - D3
     - medium
     - The common mode of XP and XN moves with i-Vcm, because the floating
       domain must shift to balance the inverter currents and charges its
       parasitics (the FIA gate capacitance most) from the outputs. A smaller
       Cx speeds the gain but widens that shift, so the gain at the latch
       enable edge stays below 5 (4.38 at tt and 0.6 V, 1.01 at sf and
       0.9 V, runs/first_cut.md).
     - None yet. The repair of the first cut (F1) measured the cause. While
       CLK is low the FIA PMOS presets stop to follow i-Vcm, but sbot is held
       at VSS and the reservoir plates at VDD and VSS, so the charge for the
       move comes from XP and XN. At tt the output common mode at the latch
       enable edge falls from 0.652 V at i-Vcm 0.3 V to 0.306 V at 0.9 V,
       more than the 0.32 V window in which both FIA devices stay saturated
       (runs/repair.md).
     - tran bench gain_int_*, xcm_*; runs/follow_layout.md
     - fixed by the reset of the outputs to the inputs (least gain 4.75 at
       the 21 points on the extracted netlist, runs/follow_layout.md)
   * - D4
     - low
     - The kit's sf library gives the faster NMOS and the slower PMOS (nfet
       lvt threshold 0.50 V against 0.54 V at tt in tests/cases/fia_vth.txt),
       the reverse of its header.
     - None. The corners keep the kit's names, and reports say so.
     - tests/cases/fia_vth.txt
     - noted
   * - D5
     - high
     - The first layout put unequal wiring on the two halves of the latch and
       the FIA outputs (node A 4.5 fF against B 3.7 fF, lp 8.4 fF against ln
       10.1 fF, runs/net_caps.txt), which gave a trip point of -6.0 mV at tt on the extracted
       netlist (runs/first_layout.txt), so the sense row failed at ±1 mV.
       1 fF on node A alone moves the trip point by -3.4 mV and 1 fF on lp
       by +2.5 mV with the current sizing (runs/offset_sensitivity.txt).
     - The latch, the output buffers and the XP and XN nets are drawn as
       mirror images about one axis, and the latch devices were made larger
       (MH 10 um, MI1 and MI2 8 um), which halved the sensitivity. The trip
       point at tt is now +0.02 mV on the extracted netlist, and the sense
       row holds at every corner (runs/first_cut.md).
     - spec row sense; runs/offset_sensitivity.txt; tests/test_layout.py
       (mirror placement and tracks)
     - fixed
   * - D6
     - high
     - After extraction the latch enable came 2.2 ns after CLK at tt and
       3.8 ns at ss and 1.08 V, because latb and clkd carry wiring, and the
       latch regeneration slowed, so the delay at ss and 1.08 V reached 7.9 ns
       (runs/first_layout.txt).
     - MCK2 is shortened to L = 0.6 um and MCK3 doubled, the latch head and
       input pair are widened, Cx is cut to 2 um x 2 um because the wiring on
       XP and XN adds about 18 fF, and the lp and ln wiring was cut from 17.7
       to 8.2 fF with a VSS shield between them (runs/net_caps.txt). The delay at ss and 1.08 V
       is 5.59 ns (runs/first_cut.md). The repair (F1) doubles the first
       clock inverter, which drives 18 fF of clkb wiring
       (runs/net_caps.txt).
     - spec row delay at ss_1v08
     - fixed (4.76 ns at ss_1v08, runs/repair.md)
   * - D7
     - high
     - The delay row and the FIA gain pull against each other at ss and
       1.08 V. With MCK2 at L = 0.35 um the latch is enabled early enough
       for 4.93 ns, but the gain at tt falls from 4.4 to 3.0, and the latch
       noise, divided by that gain, is the largest noise term.
     - The repair (F1) takes the latch enable at MCK2 L = 0.45 um and a
       smaller kick (CSP and CSN 3.7 um) for the delay, and wider connect
       switches for the gain. The delay at ss and 1.08 V is 4.76 ns and the
       gain at tt 5.10, but the gain at i-Vcm 0.9 V fell at every corner
       (least 0.573 at sf, runs/repair.md). Larger latch devices fail the
       area row (runs/repair_sweep.txt).
     - spec rows delay and noise; runs/repair.md; runs/follow_layout.md
     - fixed (delay 4.75 ns and gain_int_060 5.83 at ss_1v08 on the
       extracted layout of the reset to the inputs, runs/follow_layout.md)
   * - D8
     - medium
     - A decision taken straight from the operating point, with CLK low
       since the start, does not see the reservoir and the floating domain
       as a 50 MHz clock leaves them, and moved the trip point by up to
       2.8 mV at sf and i-Vcm 0.9 V (runs/offset_timing.txt).
     - Each decision of the offset bench is a transient of two clock
       periods, of which the first only warms the circuit up. A third
       period moved the trip point by at most 0.1 mV, the resolution of the
       search.
     - runs/offset_timing.txt
     - fixed
   * - D9
     - medium
     - The hand model's FIA noise term takes both FIA devices in weak
       inversion (gm/I 29.7 /V). At mid integration the static inverter
       runs at 14.8 /V, and its gate sources integrated over the
       integration window give 229 uV against the model's 103 uV at tt
       (runs/noise_model.md). A start that trusts the model underrates the
       FIA's share.
     - The model's noise terms are to follow the static cases and the noise
       bench (the sizer's first part). Until then runs/noise_model.md gives
       both.
     - runs/noise_model.md
     - open
   * - D10
     - low
     - The latch reset devices (MRA, MRB, MRLP, MRLN) open at the latch
       enable edge and leave kT/C on A, B, lp and ln, which no source
       carries.
     - Left out of the sources, and written down in runs/noise.md, so that
       the noise bench figure is read as lacking it.
     - runs/noise.md, section 1
     - open
   * - F1
     - high
     - The first cut ran its FIA from a domain of 0.96 V while the reservoir
       held 1.15 V (runs/fia_probe.txt), its gain at the latch enable edge
       was 4.38 at tt against 12.5 from the weak-inversion hand model
       (runs/hand_model_tt.txt at commit 267cb5d), and the delay missed 5 ns
       at ss and 1.08 V (runs/first_cut.md).
     - The connect switches are three times wider (their drop at tt fell from
       0.19 to 0.08 V, runs/fia_probe.txt), the first clock inverter twice
       as wide, MCK2 at L = 0.45 um, CSP and CSN at 3.7 um and the FIA NMOS
       halves at 4 um. The delay row is met at every corner (4.76 ns at
       ss_1v08) and gain_int_060 at tt is 5.10. The gain aim of 8 at tt and
       5 everywhere is not met (D3, D7). A reset of XP and XN to an ideal
       0.6 V level gave 8.31 at tt on the schematic (runs/repair_sweep.txt,
       part 2), but it needs an on-chip reference that follows the corner
       and changes the topology, so it waits for its own review. The hand
       model of the repair gave 3.46 against 5.59 on the schematic at tt
       (runs/hand_model_tt.txt at commit 2c6f0ec), which F3 mends.
     - runs/repair.md; tran bench gain_int_*, dom_*, xcm_* at every corner
     - fixed (gain_int_060 8.55 at tt and at least 5.83 at every corner,
       runs/follow_layout.md)
   * - F2
     - medium
     - The tran bench printed at 5 ps, which is also its largest step, and a
       70 ns transient of the extracted netlist took 28 s.
     - The bench prints at 20 ps, a seventh of the latch time constant and a
       ninth of the output edge at ff_1v32 (runs/latch_tau.txt). Figures move
       by at most 0.64% from 5 ps at tt on the extracted netlist
       (runs/step_check.txt). KLU is a circuit option (.option klu), because
       ngspice drops a solver chosen in .control at every reset and the
       later transients ran three to five times slower (runs/klu_reset.txt).
     - tests/test_tran_step.py (the bench at its step and a quarter of it,
       within 2%)
     - fixed
   * - F3
     - medium
     - The hand model took its devices from one recorded operating point per
       corner through the EKV interpolation and estimated 91 fF on each
       integration node (runs/hand_model_tt.txt at commit 2c6f0ec), where
       the schematic holds 43 to 47 fF (runs/integration_probe.txt). Its
       gain was 38% low at tt and i-Vcm 0.6 V, and the FIA current starts
       only 0.1 to 0.3 ns after the clock edge, when clkb has fallen and
       ckb risen, which the model did not follow.
     - odela lut writes gm/ID tables for each device, length, finger width
       and corner (doc/lut.rst). The model integrates the clock buffers,
       the reservoir with its switches and the FIA in time, with every
       current and capacitance read from the tables, and the differential
       gain along that path from gm and gds. The capacitances first were
       held at their mean over a first pass, because bias-dependent
       capacitances had let the floating reservoir drift with the solver
       tolerance in trial runs (not kept). With the reset to the inputs that
       left the outputs 0.12 V low at the latch enable, while tolerances
       from 1e-5 to 1e-8 gave the same figures within 0.05%, so the
       capacitances now follow the state. The model also integrates the
       latch tail, starts XP - XN at +dVin and carries the offsets of XP and
       XN as charges. At tt it gives 7.91, 8.92 and 9.51 against 8.33, 9.31
       and 9.74 from the tran bench on the schematic at i-Vcm 0.3, 0.6 and
       0.9 V, and 0.83 to 1.07 of the bench at all 21 points
       (runs/model_gain.txt, runs/model_corners.txt).
     - tests/test_model_gain.py (gain within 25% at three i-Vcm, latch
       enable within 10%); tests/test_model.py (the same figures at a
       tighter tolerance); tests/test_lut.py
     - fixed
   * - C1
     - medium
     - On the schematic every transient of the tran bench aborted at its
       70 ns stop with "timestep too small" on an input source branch, and
       at ss ngspice exited with 1 (review of the repair). Once the circuit
       is quiet ngspice takes 20 ps steps, whose rounded sum ends 1.9e-21 s
       short of a stop on that grid. That sliver of a last step does not
       converge. Of 51 stops from 69.95 to 70.05 ns at ss, the two on the
       grid whose sum rounded that way (69.96 and 70.00 ns) aborted and the
       others ended cleanly with the same gain (runs/tran_stop.txt).
     - Each transient stops half a largest step past 70 ns (70.01 ns), off
       the step grid. Every transient at the seven corners now ends
       cleanly with the same figures as before (runs/model_corners.txt).
       An odela run that aborts a transient fails even when ngspice exits
       with 0.
     - tests/test_tran_bench.py (schematic at ss, exit 0, every figure
       printed, no abort in the log); tests/test_measure.py (an aborted
       transient fails odela measure)
     - fixed
   * - C2
     - high
     - The floating domain must sit at a common mode that follows i-Vcm,
       and it takes the charge for that move from XP and XN. On the
       schematic the output common mode at the latch enable edge falls by
       0.27 to 0.34 V from i-Vcm 0.3 to 0.9 V at the seven corners. Before
       CLK rises stop is preset to 0.37 to 1.09 V, following i-Vcm, but
       sbot is held within 55 mV of VSS at every point, so at 0.9 V it must
       rise by 0.22 to 0.31 V and at 0.3 V fall by 0.15 to 0.22 V. At the
       latch enable edge the FIA PMOS is in triode at 0.3 V at tt, ff, fs
       and ff_1v32 (down to 150 mV below saturation at fs) and the FIA NMOS
       at 0.9 V at sf, within 30 mV of it at four more corners, and the
       gain is below 5 at 17 of 21 points, least 1.50 at fs and 0.3 V
       (runs/cm_base.txt). A charge balance from the tables gives the
       island 2.8 to 9.1 fC at 0.3 V and 18 to 22 fC at 0.9 V, and the
       output level at 0.6 V within 0.03 V at every corner, but only 42 to
       73% of the schematic's swing, because endpoint means of the table
       capacitances do not follow the FIA devices through triode. With the
       extracted wiring of the domain nets the same balance gives 72 to 105%
       of the extracted swing (runs/cm_cause.txt).
     - Four variants were tried on the schematic (section 3). The chosen
       one, the reset of the outputs to the inputs, is laid out with
       CXP and CXN also on latb (section 5). On its extracted netlist the
       least gain over the 21 points is 4.75 (ss_1v08, 0.3 V).
     - runs/cm_base.txt; runs/cm_cause.txt; section 3; runs/follow_layout.md
     - fixed
   * - C3
     - high
     - The tran bench takes its delay at i-Vcm 0.6 V only. Run at 0.3 V,
       the committed schematic takes 5.45 ns at ss_1v08, against 3.06 ns at
       0.6 V and the 5 ns of the delay row, before the 1.7 ns that its
       layout adds at 0.6 V (runs/cm_base.txt, section 2). The PMOS latch
       inputs see the high output common mode that the domain's draw leaves
       at 0.3 V (C2).
     - benches/tran.sp now takes the delay row at the worst of +1 and -1 mV
       at i-Vcm 0.3, 0.6 and 0.9 V and the sense row at all six decisions.
       The laid-out reset to the inputs gives 4.75 ns at ss_1v08 and 0.3 V
       (runs/follow_layout.md).
     - spec rows delay and sense; tests/test_tran_bench.py (stand-ins whose
       delay is worst at each i-Vcm in turn and at the negative sign, and
       one that never decides at 0.9 V)
     - fixed

3 Common-mode variants
======================

Each variant was built as a hand-written copy of the committed schematic
under runs/cm_variants/, with every existing instance kept in its place, so
that the eight mismatch samples draw the same devices. Each attempt was run
with ``python3 runs/cm_variants.py NETLIST`` at the seven corners and
i-Vcm 0.3, 0.6 and 0.9 V, with the offset search at sf on seeds 1 to 8. The
table below gives the best attempt of each variant from
``python3 runs/cm_summary.py``, beside the committed design. The worst delay
is the largest over the seven corners and three i-Vcm, and every attempt
shown decides a +1 mV input right after two decisions of -50 mV.

.. list-table::
   :header-rows: 1
   :widths: 18 14 10 8 8 12 9 9 9 12

   * - Variant
     - Least gain_int
     - gain_int tt, 0.6 V
     - Points below 5
     - xcm swing tt
     - Worst delay
     - Energy ff_1v32
     - Kickback tt
     - Sigma sf, 0.9 V
     - Record
   * - committed (kick from ckb, reset to VSS)
     - 1.50 (fs, 0.3 V)
     - 5.59
     - 17
     - -0.323 V
     - 5.45 ns (ss_1v08, 0.3 V)
     - 0.542 pJ
     - 85.3 mV
     - 6.64 mV
     - runs/cm_base.txt
   * - larger integration capacitance, attempt 1 of 3
     - 1.19 (fs, 0.3 V)
     - 3.54
     - 21
     - -0.205 V
     - 6.62 ns (ss_1v08, 0.3 V)
     - 0.566 pJ
     - 84.3 mV
     - 6.23 mV
     - runs/cm_intcap.md
   * - charge sharing from split NMOS drains (design review R1), attempt 3
       of 3
     - 2.93 (ss_1v08, 0.3 V)
     - 6.13
     - 12
     - -0.167 V
     - 3.08 ns (ss_1v08, 0.3 V)
     - 0.539 pJ
     - 117.5 mV
     - 5.57 mV
     - runs/cm_share.md
   * - reset to a clocked replica level, attempt 3 of 3
     - 2.92 (ss_1v08, 0.9 V)
     - 7.32
     - 9
     - -0.220 V
     - 3.11 ns (ss_1v08, 0.3 V)
     - 0.637 pJ
     - 85.8 mV
     - 5.44 mV
     - runs/cm_replica.md
   * - outputs reset to the inputs, attempt 3 of 3
     - 5.65 (ss_1v08, 0.3 V)
     - 9.78
     - 0
     - +0.477 V
     - 3.07 ns (ss_1v08, 0.9 V)
     - 0.525 pJ
     - 112.6 mV
     - 4.83 mV
     - runs/cm_follow.md

A larger integration capacitance shrinks the swing but lowers the gain at
every point and lengthens the delay. Charge sharing and the replica level
each roughly double the least gain and shrink the swing by a third to a
half, but the swing that remains still puts the FIA PMOS in triode at
i-Vcm 0.3 V (fs, and ff and ff_1v32 for the replica level) and the FIA
NMOS at 0.9 V (ss_1v08, and ff and sf for charge sharing). The share level is partly set by the charge that MXP and MXN sink
while the join gate is already on, and the join gate drops up to 145 mV of
FIA current during integration. The replica level moves with the supply
(a slope of about 0.7) while the best level hardly does, and without an
equaliser it carried 17 mV of the last decision into the next at ss_1v08.

3.1 Chosen variant
------------------

The variant to lay out is the reset of the outputs to the inputs
(runs/cm_variants/follow_3.spice). While CLK is low, transmission gates
connect XP to INP and XN to INN (MXP and MXN at 4 um on clkb, with added
PMOS MYP and MYN at 4 um on ckb). Each FIA device then presets its source
node from an output that sits at the input level, so stop and sbot start
around i-Vcm and the domain's move no longer draws on XP and XN. The
outputs start at the centre of the FIA's saturation window at every i-Vcm.
The kick capacitors shrink to 2 um and move to latb, which pulls XP and XN
down at the latch enable edge for the PMOS latch inputs, and the latch
enable comes later (MCK2P and MCK2N at L = 0.55 um).

It is the only variant with gain_int above 5 at all 21 points and above 8
at tt and 0.6 V. Every FIA device is saturated at the latch enable edge
with at least 144 mV to spare, the worst delay on the schematic is 3.07 ns,
the energy at ff_1v32 falls to 0.525 pJ, the offset sigma at sf and 0.9 V
on the same eight samples falls from 6.64 to 4.83 mV, and it frees
19.4 um² of MIM area for 5.4 um² of added gate area. Its costs are a load
on the inputs (a mean of 72 to 331 nA per input at tt, which depends on the
last decision by up to 49 nA) and a kickback of 113 mV at tt against
85 mV, both in runs/cm_follow.md. The kickback stretch row is missed by
both designs.

Both schematics were also run at the 48 crossings of process, supply, MIM
corner and temperature (-40, 27 and 85 C) with ``python3 runs/cm_crossings.py``
(runs/cm_crossings.txt). The committed design makes no decision at four of
them (ss and sf at -40 C and 1.08 V) and takes more than 5 ns at five more,
up to 10.39 ns at sf, 1.32 V, MIM high and -40 C, where the outputs read
9 ns after the edge have not decided yet and the sense reads 0. Its least
gain over the crossings is 0.25.
The chosen variant decides right at every crossing and i-Vcm, with a least
gain of 3.26, a worst delay of 4.70 ns (sf, 1.08 V, MIM low, -40 C) and a
largest energy of 0.826 pJ (fs, 1.32 V, MIM high, 85 C). Those last two come
before the 1.7 ns and 0.19 pJ that the committed layout added, so its
layout must be held against the cold delay and the hot energy.

4 Review of the chosen variant
==============================

The chosen variant was given to a fresh reviewer with the requirements,
section 1 of the plan, its schematic and its figures, and nothing else.
The reviewer ran about forty transients of its own, which were not kept.
The table below gives each finding with the figures of
``python3 runs/cm_review.py`` (runs/cm_review.txt), which reruns its
failing cases on the committed design, the chosen variant (follow_3) and
two trial fixes (follow_4 and follow_5).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 15 10

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
     - State
   * - V1
     - high for the flash slice
     - The kickback at the CLK edge moves the trip point when an input is
       fed through a resistance, as a ladder tap is. With 1 and 2 kOhm in
       series with INN at tt and i-Vcm 0.6 V the trip point moves by -1.25
       and -3.97 mV. The committed design moves by +5.41 and +10.24 mV in
       the same case, so the variant is better, but the tap resistance of
       a ladder that varies along it bows the INL. Most of the kick comes
       from the FIA's own charge when the reservoir connects, not from the
       input switches.
     - The flash slice must drive its taps from a low resistance or
       buffer them, and its bench must carry the tap resistance. The
       offset and kickback benches of the block still drive the inputs
       from ideal sources.
     - runs/cm_review.txt, section 1
     - open (odela:tap_resistance)
   * - V2
     - medium
     - At ss, 1.08 V and -40 C the input gates run near threshold at a
       mid-level input. After two decisions of -175 mV, XP - XN is still
       -9.60 mV at the end of the reset and a +1 mV decision goes the wrong
       way. After a +1 mV history it is right. The committed design makes
       no decision within 7.5 ns at that crossing at all.
     - A clear of XP and XN to VSS while clkd is still high after CLK
       falls (follow_4, series NMOS pairs of 4 um on clkd and clkb) removes
       the history (+0.82 mV, right), but the input gates are on during
       the clear, and the mean input current at tt rises from 80 to 328 nA
       to 1304 to 1725 nA. Its gates also load the latch enable delay, so
       the latch enable came 1.6 ns after the edge at tt instead of 0.7 ns
       (runs/cm_follow.md, section 6). A clear from its own pulse with the
       input gates held off during it (follow_5) decides right after either
       history, but recharging XP and XN from VSS raises the mean input
       current to 0.90 to 2.78 uA and the kickback at tt to 343 mV. No fix
       is taken yet. The history stays open with the slow and cold
       crossing, which the next work item runs on the laid-out variant.
     - runs/cm_review.txt, sections 2 and 3
     - open (odela:reset_history_cold)
   * - V3
     - low
     - While CLK is low, current flows from the signal input to the tap
       through the FIA and the floating domain. At ff, 1.08 V and 85 C,
       with the tap fed through 2 kOhm and the signal 350 mV away, the tap
       is off by up to +2.30 mV at 0.775 V before CLK rises, against
       0.03 mV for the committed design. Fifteen comparators on one ladder
       add their currents.
     - The flash slice is to hold its ladder resistance low enough and to
       run the whole ladder at the fast and hot crossing.
     - runs/cm_review.txt, section 4
     - open (odela:tap_resistance)
   * - V4
     - medium
     - Each period the reset recharges XP and XN from the inputs. The mean
       input current at tt is 80 to 328 nA per input, against 2 to 3 nA for
       the committed design, and INN draws about 40 nA more than INP after
       a positive decision, so the load depends on the last decision.
     - Accepted for the block, because the current is set by the
       integration capacitance at 50 MHz. The flash slice must budget it
       in its ladder current.
     - runs/cm_review.txt, section 3
     - open (odela:tap_resistance)

5 Layout of the chosen variant
==============================

The reset of the outputs to the inputs is laid out with single-finger
reset switches, MYP and MYN above MXP and MXN, and the reservoir switches
moved so that rows 0 and 1 fit within rows 2 and 3 (runs/follow_layout.md).
The cell is 593.38 um² and clean in DRC and LVS. With the studied sizing the
delay at ss_1v08 and i-Vcm 0.9 V was 6.31 ns on the extracted netlist,
against 3.07 ns on the schematic, because the latb kick took the outputs
only from 0.667 to 0.570 V. CXP and CXN were then moved from VSS to latb,
which doubles the kick for the same integration capacitance, and MCK3N was
widened to 2 um. On the extracted netlist every row of the specification is
met at the seven corners (delay 4.75 ns at ss_1v08 and 0.3 V, energy
0.759 pJ at ff_1v32, least gain_int 4.75), and the offset rows at tt are met
in signoff. Of the 30 samples at each corner, offset_sigma_030 misses at
ss_1v08 with 6.087 mV (runs/offset_corners.md).

5.1 Review of the kick on latb
------------------------------

The circuit with CXP and CXN on latb was given to a fresh reviewer with the
requirements, the plan, its schematic, its extracted netlist and the tran
bench figures at the seven corners, and nothing else. The reviewer ran its
own decks on the extracted netlist, with 24 mismatch seeds at tt and
ss_1v08, and compared a copy of the extraction with CXP and CXN on VSS.
Those runs were not kept. Where a finding was rerun by a project script, the
table below names that run, and where it was not, the figure is the
reviewer's and is marked so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 15 10

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
     - State
   * - W1
     - high
     - At ss, 1.08 V, MIM high and -40 C the delay is 6.91 ns, and 6.45,
       6.73 and 6.32 ns at the three other slow and cold crossings
       (runs/crossings_extracted.txt). At i-Vcm 0.3 V latb falls 2.26 ns
       after CLK, XP - XN is 3.4 mV there, and the latch needs 3.3 ns more.
       With CXP and CXN on VSS the comparator made no decision at 0.9 V at
       that crossing (reviewer's run).
     - None yet. MCK3N at 1 or 4 um and MCK2 at L = 0.35 um gave 6.49,
       7.09 and 6.98 ns (reviewer's runs), so timing alone does not mend
       it. The latch regeneration and the FIA current are to be sized at
       this crossing by the sizer. The specification holds its rows at
       27 C.
     - runs/crossings_extracted.txt
     - open (odela:crossings_temperature)
   * - W2
     - medium
     - At fs, 1.32 V, MIM high and 85 C the energy is 1.094 pJ
       (runs/crossings_extracted.txt), over 1 pJ. About 0.25 pJ of it is
       leakage drawn late in each phase, and the two capacitors added on
       latb cost 2 x 10.3 fF x 1.32² V² = 36 fJ (reviewer's hand
       calculation, 1.056 pJ with CXP and CXN on VSS in its run).
     - None yet. Listed with the crossings.
     - runs/crossings_extracted.txt
     - open (odela:crossings_temperature)
   * - W3
     - medium
     - A resistance in series with one input moves the trip point. On the
       extracted netlist at tt and i-Vcm 0.6 V, 1 and 2 kOhm on INN move
       it by -0.78 and -2.07 mV (runs/follow_review.txt, section 1). The
       reviewer found +1.95 mV with 2 kOhm on INP against +1.02 mV with
       CXP and CXN on VSS, and +6.02 mV at ff_1v32 and 0.3 V. MSN joins the
       reservoir on CLK while the reset gates open 128 and 255 ps later, so
       about 100 uA flows through them at the sampling instant, and the
       larger latb step pulls the input further through the FIA gate-drain
       capacitance. With 10 kOhm on both inputs the move is below 0.5 mV.
     - None for the block, whose benches drive the inputs from ideal
       sources. Gating MSN from ckb cut the ff_1v32 case from 6.0 to
       4.4 mV only (reviewer's run). The flash slice must bound its tap
       resistance and its mismatch, and carry them in its bench.
     - runs/follow_review.txt, section 1
     - open (odela:tap_resistance)
   * - W4
     - medium
     - The mean offset shift from i-Vcm 0.3 to 0.9 V at ss_1v08 was
       -1.46 mV on 24 seeds with a standard error of 0.69 mV (reviewer's
       run), near the 1.5 mV limit, while the shift without mismatch is
       below 0.16 mV at every corner. On seeds 1 to 12 the sample-to-sample
       spread of the shift was 3.20 mV against 2.58 mV with CXP and CXN on
       VSS, and the sigma at 0.3 V 4.59 against 4.04 mV.
     - The 30 samples of the specification at the seven corners give
       shifts within 0.500 mV (-0.500 ± 0.749 mV at ss_1v08), but the
       sigma at 0.3 V at ss_1v08 is 6.087 mV, over 6 mV. The dependence of
       the offset on i-Vcm is to be reduced by the sizer (gain at low
       i-Vcm, latch input area).
     - runs/offset_corners.md
     - shifts met; offset_sigma_030 at ss_1v08 open
       (odela:offset_all_corners)
   * - W5
     - low
     - After a 100 ns supply ramp at ss, 1.08 V, MIM high and -40 C, the
       first decision at full supply is wrong, because MRP recharges Cres
       only to 0.967 V against 1.069 V in steady state (reviewer's run).
     - A start-up cycle count is to be given in the datasheet, or MRP
       widened.
     - none yet
     - open (odela:startup)
   * - W6
     - low
     - With 0.775 V against 0.425 V at the inputs each decision moves 31
       to 33 fC through each input, 1.6 uA at 50 MHz, against 0.3 to
       0.4 uA at 1 mV (reviewer's run). A decoupled ladder tap carries it
       as a DC load.
     - The flash slice sizes its ladder and decoupling against this
       charge, not against the kickback row.
     - none yet
     - open (odela:tap_resistance)
   * - W7
     - low
     - XP - XN already equals dVin when the reset ends, so the gain at the
       latch enable carries a unity path that the hand model's A_V lacked,
       14% of the figure at tt and 0.3 V.
     - The hand model now starts XP - XN at +dVin, and holds the bench
       within 25% at the 21 points on the schematic (0.83 to 1.07).
     - runs/model_corners.txt; tests/test_model_gain.py
     - fixed

The reviewer also checked, without finding a fault, the trip point without
mismatch at the seven corners and five i-Vcm (-0.27 to -0.12 mV), the
mismatch of the capacitors on latb (0.07 mV rms through the latb step), the
history after two decisions of +-50 or +-350 mV at tt, ss_1v08 and ff_1v32
(within 0.08 mV), the reset kT/C noise (53 uV at the input at ss_1v08), the
sense at 15 crossings, sbot and rbot below VSS up to 85 C, and the current
between the inputs during the reset at 350 mV (150 nA). It did not run the
noise bench, mismatch at other corners or at the crossings, or a flash
ladder.
